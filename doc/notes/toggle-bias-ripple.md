# Bias current after a power-down read low

Seen in the first `prbs_toggle` run at tt (60 uA PRBS7, `en` low from 1 to 2 us). The bias
current at the end of the run read 96.7 % of its value just before `en` fell, which looked like
a bias that did not fully recover.

## Cause

The signal ripples the reference device's current by a few percent through the gate lines, so
two single samples of it taken at different bits differ by that much.

## Fix

The bench compares the mean bias current over the first pattern with its mean over the pattern
whose eye is measured after wake-up. At tt they agree within 0.15 %.
