# Filter resistance grew with its segments

Seen in a scratch run at tt (`signoff sim` of a resistor deck through a configuration that
includes `signoff/tia_ref.toml`): ten straight 27 um segments of `xrfilter` in series gave
278.3 kohm, against 269.6 kohm for the single 270 um piece that the schematic held before.

## Cause

Every joint between segments adds two contact heads, about 0.96 kohm at tt. Nine joints
raised the filter's time constant by 3.2 %, which would slow the wake-up of `vref`.

## Fix

Each segment is 26.1 um long, in the schematic and the drawing alike, so the ten segments
together match the former single piece.

| Corner | Single 270 um piece (kohm) | Ten 26.1 um segments (kohm) |
|---|---|---|
| tt | 269.6 | 269.3 |
| ss_hot | 315.1 | 314.3 |
| ff_cold | 231.1 | 231.1 |
