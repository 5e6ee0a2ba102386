# Outer compensation loop margin after the core resize

Seen with `python3 scripts/compensation_loop.py outer --corner ss_lowrc_cold` (schematic, 100 fF)
once the pair was widened, the tail raised to 400 uA, Cc1 raised to 300 fF and stage 2 to
100 uA. The Cc1 branch loop, broken at its return to `fbl` inside the closed TIA, crossed unity
at 1.47 GHz with 14.8 degrees of margin, and with 29 degrees at tt. The TIA's own loop still
showed 53 degrees, so the sign-off rows did not see it.

## Cause

The Cc1 branch closes through the split node, the mirror, stage 2 and stage 3. With three times
the old Cc1 its gain reaches unity above 1 GHz, where the mirror pole and the `o2` pole have
taken most of the phase. A larger Rc1 made it worse (12.7 degrees with 1.5 squares, 9.6 degrees
with 3 squares, where the step check also failed), because the branch then stops being
capacitive before the crossover.

## Fix

Cc2 was raised from 205 to 345 fF (13 um square). The inner loop slows `o2`, and the Cc1 branch
now crosses at 0.7 to 1.5 GHz with 46 degrees or more at every corner and crossing, 100 and
300 fF (inner loop 70 degrees or more). The TIA loop lost about 3 degrees, and every row still
holds on the extracted core.
