# Trapezoidal ringing reads as wake-up excursion

Seen on the schematic at ff_hot with `en` low for 200 ns, 2026-12-25. The excursion read 33 mV
with trapezoidal integration and a 1 ns step, 37 mV with 0.5 ns and 27 mV with 0.25 ns.

## Cause

When the output switch closes, `out` steps by about 0.3 V within a nanosecond. Trapezoidal
integration rings on that edge when the step is coarse, and the measurement takes the highest
sample.

## Fix

The `wakeup` deck runs Gear integration. On the schematic the excursion then read 16.5 mV at a
1 ns step, 16.3 mV at 0.5 ns and 15.8 mV at 0.25 and 0.1 ns, against 14.5 mV for trapezoidal
integration at 0.1 ns. On the four extracted leaves (ff_hot, 60 uA of light, and `en` low for
20 ns at ss_cold and tt) a 4 ns step reads within 0.6 mV and 3 ns of a 1 ns step and runs three
times faster, so the deck uses 4 ns.
