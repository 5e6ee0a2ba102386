# Bias current unreadable on an extracted bias cell

Every bench read the bias current as the drain current of `xmref` in `tia_bias`
(`@m.x1.xopen.xbias.xmref...[id]`), and the start-up bench also read `xmstart`. Once
`tia_bias` is drawn, the rows simulate its extracted netlist, in which Magic numbers the
devices, so those names no longer exist and no bench could tell whether the bias was up.

## Fix

The benches probe nets, which keep their schematic names after extraction. One unit of the
`nbias` gate line (an NMOS of w=2 l=0.5, the unit every NMOS source copies), drain held at half
the supply through a 0 V source, is placed in the bench on `x1.xopen.nbias`, outside the IP, so
the bias current is the current that every NMOS source actually sees. A second unit on the
start-up node `x1.xopen.xbias.start` reads the start-up branch. The start-up device is half a
unit wide, so this reading is at least twice its current and the 1 % check stays on the safe
side. The probes add about 2 fF of gate to each net. The model bench, which reads every
device's values, finds the bias reference device and the bias resistor by their nets
(`ncore` on gate and drain, `nres` to `vss`) instead of their names.

At tt the probe reads 10.16 uA against 10.02 uA in `xmref` before (transistor runs on the
schematic leaves), because the unit's drain sits at half the supply.
