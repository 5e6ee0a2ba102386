# Enable pull-up longer than the kit's PMOS

Seen in the first `dc` run with the power-down devices (`signoff sim signoff/tia.toml dc --corner
tt`). ngspice stopped with "could not find a valid modelname" on `xmenpull`.

## Cause

The pull-up on `en` was one PMOS of w=0.42 l=60, sized for about 0.15 uA into an `en` driven
low. The kit's continuous PMOS model that signoff includes stops at l=20.2 um, so no model covers
a 60 um channel.

## Fix

The pull-up is three PMOS of w=0.42 l=20 in series, each with its gate on `vss`. A separate bench
run outside CI gave 0.18 uA at tt for the stack against 0.54 uA for one device, and 0.10 to
0.32 uA over ss_cold, ff_hot and ff_cold. The power-down current at tt is this pull-up's
current (0.18 uA, `powerdown` bench).
