# Parasitic budgets of the drawn core

Seen with `python3 scripts/parasitics.py` after `signoff extract signoff/tia_core.toml tia_core`.
The extracted wiring capacitance misses the architecture's budgets on every node but one. The
budgets were set for the first core, whose noise and bandwidth margins were thin.

| Node | Budget (fF) | First drawing | Cf plates swapped, narrow inn route | Signal straps 0.32 um |
|---|---|---|---|---|
| inn and fb | 10 | 19.4 | 18.4 | 18.4 |
| cout to fb | 5 | 4.6 | 5.1 | 5.1 |
| o1 | 10 | 12.9 | 12.9 | 12.7 |
| o2 | 10 | 29.5 | 29.4 | 29.2 |
| fbl | 10 | 17.3 | 17.3 | 16.9 |
| fbr | 10 | 16.5 | 16.5 | 16.2 |

The third attempt failed DRC (metal3 enclosure of via2 on the narrow straps) and was not kept.

## Cause

The saturated and triode rows of the input pair are interdigitated and carry their source and
drain straps on metal2 over the diffusion, so `fbl`, `fbr`, `o1`, `dio` and `inn` couple to each
other by 1 to 5 fF per pair of nets. The pair of this core is 1.5 times wider than the one the
budgets were written for. `inn` also runs 16 um down to the edge that faces the input pad, next
to `fb`. `o2` joins the stage-2 sink at the bottom of the NMOS block to the stage-2 PMOS at the
top, and 14.5 fF of its total is Magic's fringe between Cc2's own plates, which acts in
parallel with Cc2 rather than as a load on `o2`. Cf's plate fringe alone is 4.4 fF from `cout`
to `fb`.

## Fix

None beyond the second attempt, which is the drawing in use. The budgets protected margins that
the resized core no longer lacks. On the extracted core, every row holds at the five corners and
the ten crossings with the margins of the schematic: noise 56.5 nA worst (75 nA target),
bandwidth 204.9 MHz (175 MHz), peaking 1.15 dB (1.5 dB), phase margin 52.6 degrees (50 degrees),
from `make crossings`. The misses stay listed as open items with these figures.
