# Bias start-up block bench blind on the extracted leaf

Seen in the block start-up bench (`benches/blocks/startup.sp`) on the extracted `tia_bias` at tt,
run through `signoff sim` on a scratch configuration. ngspice stopped with "no such vector as
ibias" and "no such vector as istart".

## Cause

The block bench still read `xmref` and `xmstart` by name, which the extracted netlist no longer
has (see the design note "Bias current unreadable on an extracted bias cell", which moved the
benches of the whole TIA to probes on nets).

## Fix

The block bench uses the same two probes: a 2 um unit on `nbias` for the bias current, and a
2 um unit on `xbias.start`, which carries at least what the 1 um `xmstart` does. The `nbias` unit
sits behind the filter, so on the schematic the bias reads as settled 0.3 to 0.4 us later than
`xmref` did at every corner, and the start-up figure at ff_cold moves from 0 to 0.26 us against
the 2 us limit.

`benches/blocks/bias.sp` reads its bias and start-up currents through units on the same nets,
so it runs on the extracted leaf as well.
