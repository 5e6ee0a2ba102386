# Stage-3 gate line copied from nbias rings at 300 kHz

Seen in the `loop` bench at tt on the schematic (`signoff sim signoff/tia.toml loop --corner tt
--schematic`, 2026-12-25). The stage-3 source had been given its own gate line, a PMOS diode of
eight units fed by eight NMOS units on `nbias`, so that it could rise with the other stage
currents. The stability row gave no margin: |T| climbed to 88 dB near 300 kHz and its phase
rose to 296 degrees before crossover. Fed from `ncore` instead, the phase still rose to 53
degrees.

## Cause

`cout` reaches `nbias` through the drain-gate capacitance of the sinks on that line (the
buffer's 50 units follow `cout`). On a copied line, `nbias` then sets the stage-3 current, so
`cout` rising lifts `nbias`, which raises the stage-3 current and lifts `cout` further. Above
the filter corner `nbias` is a high-impedance node, and this local loop comes close to unity.

## Fix

The stage-3 source stays on `pbias`, whose coupling from `cout` through the same capacitance
only lowers the stage-3 current. The stability row holds again (56.8 degrees at ff_hot, 300 fF,
schematic).
