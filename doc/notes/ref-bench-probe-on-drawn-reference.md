# Reference bench probed a device of the drawn reference

Seen in the first full `signoff run signoff/tia_ref.toml`: the `ref_sink_margin` row gave no
value at any of the five corners, and ngspice stopped with "no such device or model name
m.xref.xmreplica.msky130_fd_pr__nfet_01v8".

## Cause

`benches/blocks/ref.sp` read the replica current `iref_ua` as
`@m.xref.xmreplica...[id]`. The extracted `tia_ref` keeps its ports and net names, but its
devices are renumbered, so no device of that name exists once the reference is drawn. The
failed line voided the whole run, and with it `sink_margin_mv`.

## Fix

The bench feeds the reference through a 0 V source (`vsense`) on its `vdd` pin and prints
`iref_ua` from its current, which is the same current at dc. On the schematic both readings
agree (48.695 uA at tt). The bias cell copy in the same bench reads a unit on its `nbias`
line, and both sink margins are taken against the Vdsat of a unit on the same gate line, as
in the buffer bench, so the bench also runs with the drawn bias cell and buffer.
