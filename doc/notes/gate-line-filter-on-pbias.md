# Gate-line filter on pbias lifts the loop gain

Seen in the loop bench at tt (schematic, `signoff sim signoff/tia.toml loop --corner tt`) after
both gate lines were given a 100 kohm, 1 pF filter in `tia_bias`. The stability row gave no
margin, because the phase of T rose to 44 degrees before crossover. |T| climbed from 38 dB at
300 kHz to 54 dB at 3 MHz.

## Cause

The stage-3 source (400 um of PMOS) couples `cout` into `pbias` through its gate-drain
capacitance. With a filter in the line, `pbias` is a high-impedance node between about 1 MHz and
the filter corner, so it follows `cout` and modulates the stage-3 current and the reference's
source. That adds a loop around the amplifier's output in the band where the main loop still has
50 dB of gain.

## Fix

Only `nbias` is filtered. The bias core's reference device reached the output through the NMOS
sources on that line. Its share of the output noise fell from 9.3 % to under 1 %, and the noise
at the worst crossing (ff, 1.62 V, 125 C, passives low) from 88.4 to 83.1 nA, before the core was
resized. `pbias` keeps the diode's low impedance, and the loop gain is flat again below 100 kHz
and falls monotonically through crossover.
