# ngspice .pz misses roots of the whole TIA

Seen in the model bench at tt, extracted core (`signoff sim signoff/tia.toml model --corner tt`).
`.pz` of the closed loop, photodiode current in and `out` out, prints "Pole-zero iteration
limit reached; giving up" for both poles and zeros. It returns 12 poles below 3 GBW (3680 MHz),
where the model has 14, so `pz_error_pct` is not printed and the pz row is missed.

## Cause

The poles that ngspice leaves out are a complex pair at 1367 MHz with damping 0.35. Most of
its stored energy sits at `cout`, `o1`, `out` and `o2`, so it is the inner-loop mode of the
signal path and not a bias-line doublet. The transistors' own `.ac` shows it: the model's Zt
and ngspice's `.ac` agree within 0.4 dB and 3 degrees from 1 to 2 GHz, where the pair bends
the response. The zero list also lacks the right-half-plane zero at 2883 MHz and the complex
pair at 3028 MHz. ngspice's root search (Muller's method with deflation, 200 iterations at
most) loses its way near a complex pair once many nearby roots have been divided out, and the
extracted netlist gives it about 500 unknowns, most of them the body-resistor nodes of the
kit's transistors.

On the roots that ngspice does return below 3 GBW (12 poles and 10 zeros), the model agrees
within 2.1 %.

## Attempts

1. `pz in 0 out 0 cur pz` on the closed loop, extracted core: 12 of 14 poles, the 1367 MHz pair
   missing.
2. Poles and zeros in separate runs (`cur pol`, `cur zer`): the same roots and the same
   warning.
3. Poles through other ports (current into `o1`, `o2` and `cout`, since the natural
   frequencies do not depend on the port): the same 15 poles each time.
4. The schematic core (fewer devices, so fewer body nodes): only 6 poles, the search gives up
   earlier.

## Status

The pz row stays open, printed as missed, with the figures above. The comparison is left as
the plan defines it (a count mismatch fails), and `doc/pole_zero.rst` lists every root with
the ngspice partner it has or "not found".
