# Attempt 3: stage 2 doubled, GBW brought back with Cc1

The triode halves of attempt 2 (w=80 l=0.25 nf=8), Cc1 13.9 um (395 fF), Cf 6.6 um (91 fF),
stage 2 doubled (xdrive2 w=20 nf=4, sink 20 units, 200 uA) and Rc2 at l=1.5 (158 ohm).

| Corner | Bandwidth, 200 fF (MHz) | Peaking, worst (dB) | Phase margin, worst (deg) | GBW (MHz) |
|---|---|---|---|---|
| tt | 343.0 | 0.69 | 58.7 | 1708 |
| ss_cold | 290.0 | 0.30 | 61.7 | 1682 |
| ss_hot | 263.0 | 0.19 | 64.7 | 1570 |
| ff_cold | 425.2 | 1.10 | 57.1 | 1929 |
| ff_hot | 427.3 | 1.04 | 54.5 | 2036 |

At the ten crossings the worst figures were 51.2 degrees (ff at 1.62 V and 125 C, low
passives), 1.24 dB and 243 MHz (ff with high passives, 125 C).

## Cause

Every row held, but the two compensation branches, each broken at its return to the split
node inside the closed TIA (`python3 scripts/compensation_loop.py inner|outer --corner
ff_highrc_cold --cpd 100f`, schematic), crossed unity near 1.9 and 1.7 GHz with 12.7 and
15.3 degrees (79.5 and 74.7 degrees on the previous core). Twice the stage-2 transconductance
doubles the inner branch's crossover, while the `o2` pole behind Rc2 and the split node does not
move, and the larger Cc1 loads `cout`. Such a branch is a resonance inside the amplifier that
the TIA's own margin does not show, and a small step in Rc2 or stage 2 turns it into one that
does (attempt 4).
