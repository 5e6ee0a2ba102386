# A twin shares every schematic fault

Seen while planting "ready stuck low" (`ready` held at its not-ready level in `tia_bias`).
The wake-up deck's twin, with `en` tied high, is the same `tia`, so it was held too. Both
outputs sat at 0 V with no step, agreed within the 5 mV and 10 % bounds, and the wake-up read
0 us.

## Cause

A comparison with the twin only shows that the IP ends where an IP that never powered down
ends. A fault in the schematic moves both alike.

## Fix

The twin must also answer the light pulse with at least the specification's transimpedance
(71 dBohm, read from the locked zt row). An output that fails either check gives `wakeup_on =
0` and no wake-up time or excursion, so the time and excursion rows have no value and the
`wakeup_light_on` row fails. That row exists because the sign-off counts a planted fault as
caught only when a row goes from met to missed, and a row with no value does not. With the
fault planted, the twin steps by under 1 uV for 10 uA against the 35.5 mV that 71 dBohm gives.
