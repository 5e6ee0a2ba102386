# Abstract written from a missing drawing

Seen on 2026-12-25 when `scripts/lef.tcl` was run under Magic with no `build/gds/tia.gds`:
Magic reported the missing file, created an empty cell `tia`, wrote "lef: wrote
build/lef/tia.lef" and exited 0. With a drawing whose `en` label was removed it also wrote an
abstract, one pin short, and exited 0.

## Cause

Magic's `gds read` and `lef write` report problems as messages, not as an exit status, so
`make lef` took any run as a success.

## Fix

The script stops with exit status 1 when the drawing is missing, when Magic writes no LEF, and
when the LEF lacks any of the pins `in`, `out`, `en`, `vdd` and `vss`. Both cases above were
run again and now fail `make lef`. The `lef` check of `signoff run signoff/tia_macro.toml` still
judges the abstract against the drawing.
