# Reference noise bench aborted

Seen in the block reference bench of `tia_ref` at tt, schematic.
ngspice stopped the `.noise` analysis with "ac input not found".

## Cause

The input source named in the `.noise` line had no ac value, so ngspice had no input to refer
the noise to.

## Fix

The supply source of the bench was given `ac 1`. Only the output noise density is used, so the
input reference does not enter the figure.
