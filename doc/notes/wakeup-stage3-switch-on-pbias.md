# Stage-3 gate line switched onto pbias collapses the bias

Seen on the schematic at ss_hot with `en` low for 200 ns (the `wakeup` deck with the inner nets
saved, 2026-12-25). The stage-3 source had its own gate line, clamped to `vdd` and joined to
`pbias` by a transmission gate once `ready` rose. At that moment `pbias` jumped from 0.67 to
1.35 V and took 150 ns to come back. `ncore` sagged, the filtered `nbias` fell with it, `ready`
dropped again, and the hold and release repeated every 0.45 us to the end of the run.

## Cause

The 400 um stage-3 source moves about 0.5 pC of gate charge between off and on. The bias
core's diode carries 10 uA, so it needs about 50 ns to absorb that charge, and while it does,
`pbias` turns off every PMOS source on the line, the reference and the detector included.

## Fix

The stage-3 source stays on `pbias` as first built, and nothing switches the line. What the
hold on the source was meant to protect, `out`, is instead kept apart from the follower until
`ready` (see the note on the output switch).
