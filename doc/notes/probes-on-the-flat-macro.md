# Bias probes detach from the flat macro

Seen on the extracted macro (`tia_open` listed with its layout in `signoff/tia.toml`) with the
benches as they were, which instantiated the `tia` wrapper: the `ac` deck's start-up probe on
`x1.xopen.xbias.start` named no node, and ngspice ran on without a word, with the probe's gate
on a new floating node at 0 V. The start-up check would have read the branch as off whatever it
did, and `v(x1.xopen.xref.vhead)` in the `dc` deck and the model's device lookups through
`x1.xopen.` would have failed outright.

## Cause

The flat extraction names `tia_open`'s inner nets by their schematic paths joined with `_`
(`xbias_start`, `xcore_o1`) and renumbers every device. signoff rewrites a probe path to match
(`x1.xbias.start` to `x1.xbias_start`) only below an extracted cell that the deck itself
instantiates. Through the wrapper, `xopen` is the extracted cell, and the path is left alone.

## Fix

Every deck instantiates `tia_open` directly, with `fb` and `inn` joined in the deck
(`x1 in in out en vdd 0 tia_open`), and probes by `x1.<net>` or `x1.<leaf>.<net>`. The same
deck then runs on the schematic over four extracted leaves and on the flat macro.

The post command (`python3 -m measure.post`) now fails before any figure when a net or source
that the run's deck probes is absent from the netlists that ran. It reads the run's `run.sp`
and `cells.spice`, resolves each `x1....` path through the subcircuits, and names the first
path that does not resolve. The model does the same on its own deck, and
`scripts/compensation_loop.py` on its run. The model finds each element's block and role from
its nets as the flat macro names them (`xbias_ncore`, `xcore_o1`). It gives a hierarchical
netlist the same names, and it gives a net that Magic names by place the prefix of the one leaf
whose devices reach it.

## Check

The old `ac` deck on the flat macro now fails with "probed net x1.xopen.xbias.start is absent
from the netlist: tia_open (cells.spice) has no instance xbias". That run was `signoff sim` of a
copy of the deck in a configuration under `build/`, at tt on 2026-12-25.

On the four extracted leaves, every bench at tt (`signoff sim signoff/tia.toml prbs ac noise
compression dc startup loop powerdown wakeup model --corner tt --samples 0`, 2026-12-25) gives
the same figures with the new decks as with the old ones, to every printed digit.

On the extracted macro, the same command runs every bench, and every run's `cells.spice` holds
the one flat `tia_open`. The start-up probe reads a peak of 39.4 uA at tt (39.4 uA on the four
leaves), so it reads a real current.
