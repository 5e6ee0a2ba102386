# Bias filter segments too narrow for the shared resistor heads

Seen while drawing the six 0.35 um segments of `xrfn` in `tia_bias`: `passives.res_high_po()`
stopped with "no room for a 0.17 um cut". A drawing with heads of the script's own but each
segment under its own RPM then failed KLayout's rpm.1a six times (0.75 um against 1.27 um).

## Cause

The same as in the reference filter (design note "Narrow filter segments"): the helper's via
stack needs a head at least 0.37 um wide, and one segment's RPM is too narrow.

## Fix

`layout/tia_bias.py` draws the segments along x with `passives.narrow_res_high_po()`, which
the reference's filter uses too: one row of mcons on each head, and metal1 widened to 0.6 um
across the head, so the via stacks to metal4 at the two ends of the chain fit on it. One RPM and one PSDM rectangle cover the six segments. The
KLayout deck and Magic both pass.
