# Core block bench with shared gate lines

Seen in the core block bench at tt, schematic (the bench now runs as `signoff sim benches/crossings.toml block_core --corner tt`).
The closed loop looked stable in the ac runs while its transient oscillated.

## Cause

The bench placed several copies of `tia_core` (closed loop, two Tian injections, open loop) on
one pair of `nbias` and `pbias` lines. The stage-3 PMOS source (400 um) couples each copy into
`pbias` through its gate-drain capacitance, so the ac sources of one copy reached the others.

## Fix

Each copy now has its own gate-line units. The top-level loop bench has one circuit only, so it
was never affected.
