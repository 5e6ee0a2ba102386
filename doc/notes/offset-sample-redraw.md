# Offset figure moved with the power-down devices

Seen in `signoff run signoff/tia.toml` of 2026-12-25 after the power-down devices joined
`tia_bias` and `tia_buffer`. The offset row (30 fixed-seed samples at tt) read 7.0 mV mean and
22.3 mV 3 sigma, against 5.9 mV and 17.4 mV before.

## Cause

The kit draws each device's mismatch in netlist order, and the new devices sit in `tia_bias`,
the first block of `tia_open`. Every device after them therefore gets a new draw, and 30
samples estimate a 3-sigma figure only to about 13 %. The power-down devices carry no current
and hold no signal node in normal operation, so they should not move the offset itself.

## Check

The `dc` bench was run with 200 samples at tt on both versions, outside CI
(`signoff sim signoff/tia.toml dc --corner tt --samples 200`, extracted core). Before the
change: 5.04 mV mean, 20.16 mV 3 sigma. After it: 5.61 mV mean, 20.11 mV 3 sigma. The spread is
the same, so the 30-sample row moved by the draw alone. Both 200-sample figures sit above the
error budget's Pelgrom estimate of 16.2 mV.
