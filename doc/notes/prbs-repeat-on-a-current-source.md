# PRBS7 stream for the power-down bench

Seen while writing the `prbs_toggle` bench, which needs a PRBS7 stream about 8 us long. A PWL
current source with `r=200n` to repeat the pattern stopped ngspice with "unknown parameter (r)".
The same PWL on a voltage source was accepted.

## Cause

ngspice-45 reads the repeat keyword of a PWL on voltage sources only, not on current sources.

## Fix

The stimulus generator writes the pattern out as many times as asked
(`python3 -m measure.prbs --repeats 16 > benches/prbs7_long.inc`), back to back with no gap, so
the stream is a true PRBS7 and the photodiode stays a plain current source. The eye
measurement takes the start of any pattern in the stream.
