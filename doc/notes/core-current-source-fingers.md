# Core current sources off their unit ratio

Seen in the core block bench at tt, schematic. The stage-2 sink drawn as 10 um fingers carried
303 uA where 250 uA was meant.

## Cause

The gate-line unit is 2 um wide. Wide fingers do not scale with the unit because of the
narrow-width effect on threshold, so a source of N units must use N fingers of the unit's width.

## Fix

Every current source in `tia_core` is now drawn with nf equal to its number of units and a
total width of N times 2 um (NMOS) or 8 um (PMOS).
