# Slew bench cannot run on the extracted core

Seen in `make crossings` on the extracted core: every run of the slew bench stopped with
"no such device or model name m.x1.xopen.xcore.xtail...".

## Cause

The slew bench reads the tail and stage-3 currents from the core's devices by name. The
extraction renumbers the devices, so those names exist only in the schematic.

## Fix

`make crossings` runs the slew and noise-breakdown benches on the schematic only, and the table
marks them "not run" on the extracted core. The tail margin and the slew rates are device
figures, and the extraction adds only wiring capacitance around them.
