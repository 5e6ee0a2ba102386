# Bias start-up stuck at ss_cold

Seen in the block startup bench of `tia_bias` at ss_cold (1.62 V, -40 C), schematic.
The beta multiplier stayed at 0.07 uA while the start-up branch injected 0.2 uA.

## Cause

The first start-up device ran from `pbias` to `nbias`. Its current had to pass a PMOS diode
(Vsg about 1.19 V at ss_cold) and an NMOS diode (Vgs about 0.79 V) in series, and 1.98 V does
not fit in a 1.62 V supply, so the injected current could not flow.

## Fix

The source of `xmstart` was moved to `vss`, so the device only pulls `pbias` down. The bias now
comes up before the supply reaches 1.62 V at all five corners, and the start-up current 2 us
after 1.62 V is below 0.001 % of the bias current (block startup bench, schematic).
