# ngspice .pz misses roots of the whole TIA

Seen in the model bench at tt, extracted core (`signoff sim signoff/tia.toml model --corner tt`).
`.pz` of the closed loop, photodiode current in and `out` out, prints "Pole-zero iteration
limit reached; giving up" for both poles and zeros. Since the power-down devices joined the bias,
it returns 9 of the model's 17 poles below 3 GBW (3680 MHz) and 10 of its 16 zeros.

## Cause

The roots that ngspice leaves out are complex pairs and right-half-plane zeros: the closed loop's
dominant pair at 253.6 MHz (damping 0.64), the inner-loop pair at 1367 MHz (damping 0.35), the
pair at 3670 MHz, the right-half-plane zero at 2883 MHz and the zero pair at 3028 MHz. The
model holds them, and its bandwidth agrees with the transistors' `.ac` within 0.06 % in the
same run. ngspice's root search
(Muller's method with deflation, a fixed trial limit) loses its way near a complex pair once many
nearby roots have been divided out.

The extracted netlist has about 500 unknowns, most of them the kit's internal device nodes, which
was first taken as the cause. A linear netlist of the same operating point, with 67 unknowns,
finds the dominant pair and the poles at 1831 and 2621 MHz, but it still misses the inner pair,
the 3670 MHz pair and the two highest zeros. So the search itself, not the netlist size, loses
them.

## Attempts

Seven attempts are recorded, one file each, beside this note under `pz-attempts`: the closed loop,
poles and zeros in separate runs, poles through other ports, the schematic core, ideal gate lines
and reference, the open-loop amplifier, and the linear netlist.

## Status

The pz row stays open as out of reach. The model bench prints `pz_error_pct` from the transistor
`.pz` with every unpaired root counted as 100 %, so the row reads 100 % and is missed, and it
prints the agreement on the roots that `.pz` does return as `pz_returned_error_pct` (2.04 %).
It also runs the linear netlist each time, and takes the figure from it instead should it ever
return every root. `doc/pole_zero.rst` lists every root with the ngspice partner it has or
"not found", and names the netlist.
