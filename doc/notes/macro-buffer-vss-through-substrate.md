# Buffer ring joined to vss only through the substrate

Seen in the first LVS of the macro (`signoff run signoff/tia_macro.toml --only drc,lvs`):
netgen matched the netlists, but the check failed with "the device at (130.87, 11.24) reaches
the rest of its net only through the well or substrate", the buffer's output hold switch.

## Cause

The metal1 strap under the channel, which carries `vss` from the rail to the bias and the
buffer, stopped at the gap beside the bias. The buffer's drop onto its tap ring sat 30 um
further right, so the ring met the rest of `vss` only through the p-tap and the substrate.
netgen counts the substrate as a connection, so the match hid the gap.

## Fix

The strap runs on to the buffer's drop. A metal-only connectivity check of `build/gds/tia.gds`
then put the ring and the rail on one net, and the LVS check passed.
