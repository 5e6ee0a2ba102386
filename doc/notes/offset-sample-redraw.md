# Offset figure moved with the power-down devices

Seen in `signoff run signoff/tia.toml` of 2026-12-25 after the power-down devices joined
`tia_bias` and `tia_buffer`. The offset row (30 fixed-seed samples at tt) read 7.0 mV mean and
22.3 mV 3 sigma, against 5.9 mV and 17.4 mV before.

## Cause

Two causes were found, in this order. The kit draws each device's mismatch in netlist order,
and the new devices sit in `tia_bias`, the first block of `tia_open`, so every later device got
a new draw. Runs of 200 samples of both versions then gave the same spread (20.2 and 20.1 mV
3 sigma), which pointed at the draw alone. The larger cause was found next: the `dc` bench took
its figures from an output that was still settling (design note "Dark transient ended before
the output settled"), so every one of these offset figures, the 200-sample ones included,
measured the settling tail.

## Fix

The bench now settles before it measures. The offset row of the sign-off run on four extracted
leaves reads 30.7 mV mean and 21.5 mV 3 sigma, almost all of the mean being the follower's
systematic offset against its replica.
