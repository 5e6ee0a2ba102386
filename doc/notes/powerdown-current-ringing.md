# Power-down supply current rings in the transient

Seen in the first `powerdown` run at tt (schematic leaves, extracted core). From 1 us after `en`
fell, i(vdd) alternated between about -1 and +1.4 uA from one time step to the next, and the
swing grew along the run, while its time average held at 0.18 uA.

## Cause

Trapezoidal integration rings on the current of an ideal voltage source once the circuit is
almost still. With the IP drawing a fifth of a microampere, the ringing was five times the
current being measured.

## Fix

The `powerdown` deck runs its transient with `method=gear`. The current then stays within
0.18 to 0.19 uA over the held window at tt, and the figure is the time-weighted mean over that
window from 5 us after `en` falls.
