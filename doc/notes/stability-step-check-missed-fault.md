# Step check missed the outer-capacitor fault

Seen in `signoff run signoff/tia.toml` with the planted fault "outer capacitor on the wrong node"
(Cc1 with Rc1 returned to `fbr`). The stability row failed at every corner, but only because the
phase of T rose above 0 degrees before crossover. The closed-loop 2 uA step passed its check.

## Cause

With this core the fault leaves the closed TIA loop stable. The open-loop amplifier gains a
right-half-plane pole, and the step rings at about 1 GHz with 12 to 55 % overshoot, but the
ringing dies within 20 ns, so "settles with decaying ringing" held as first written.

## Fix

The step check now holds the ringing to the decay of a second-order loop with the row's own
45 degree margin (damping ratio 0.42): a peak above 2 % of the step may come back one period
later at no more than 5.5 % of itself, or 1 % of the step. Every corner of the design passes,
and the fault fails the step check at every corner. The loop bench reports each failed condition
on its own line, so the log shows both the loop-gain and the step reason.
