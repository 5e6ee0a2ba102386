# ngspice .pz misses roots of the whole TIA

Seen in the model bench at tt (`signoff sim signoff/tia.toml model --corner tt`, and the model
bench of `signoff run signoff/tia.toml`). `.pz` of the closed loop, photodiode current in and
`out` out, prints "Pole-zero iteration limit reached; giving up" for both poles and zeros, and
some roots below 3 GBW never appear in its list, so `pz_error_pct` cannot pass.

## Cause

The roots that ngspice leaves out are complex pairs and right-half-plane zeros near the top of
the band. With the drawn core and the other leaves as schematics it missed the closed loop's
dominant pair (253.6 MHz, damping 0.64), the inner-loop pair (1367 MHz, damping 0.35), the pair
at 3670 MHz, the right-half-plane zero at 2883 MHz and the zero pair at 3028 MHz. With all four
leaves extracted it finds the dominant pair 3.1 % off (261.8 against 254.0 MHz), returns
spurious complex pairs between 350 and 2950 MHz, and still leaves every model pole above
1.1 GHz, the inner-loop pair at 1358 MHz among them, without a partner. The model holds these
roots, and its bandwidth agrees with the transistors' `.ac` within 0.07 % in the same run.
ngspice's root search (Muller's method with deflation, a fixed trial limit) loses its way near
complex pairs once many nearby roots have been divided out.

The extracted netlist has several hundred unknowns, most of them the kit's internal device
nodes, which was first taken as the cause. A linear netlist of the same operating point, with
67 unknowns (81 with four extracted leaves), does better on the real roots but still gives up,
misses the inner-loop pair and returns spurious pairs of its own. So the search itself, not the
netlist size, loses them.

## Attempts

Seven attempts are recorded, one file each, beside this note under `pz-attempts`: the closed loop,
poles and zeros in separate runs, poles through other ports, the schematic core, ideal gate lines
and reference, the open-loop amplifier, and the linear netlist. They were run with the drawn core
and the other leaves as schematics.

## Status

The pz row stays open as out of reach. The model bench prints `pz_error_pct` from the transistor
`.pz` with every unpaired root counted as 100 %, so the row reads 100 % and is missed. It also
runs the linear netlist each time, and takes the figure from it instead should it ever return
every root. On four extracted leaves, the real roots that `.pz` returns on the transistors up to
1.1 GHz (8 poles and 9 zeros) lie within 2.1 % of the model's. `doc/pole_zero.rst` lists every
root with the ngspice partner it has or "not found", and names the netlist.
