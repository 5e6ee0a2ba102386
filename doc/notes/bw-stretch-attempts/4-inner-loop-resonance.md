# Attempt 4: more Rc2 and stage 2

Attempt 3 with Rc2 at l=2.24 (200 ohm), stage 2 at 250 uA (xdrive2 w=25 nf=5, 25 sink units),
Cc1 13.3 um (360 fF) and Cc2 13.6 um (380 fF).

| Corner | Bandwidth, 200 fF (MHz) | Peaking, worst (dB) | Phase margin, worst (deg) |
|---|---|---|---|
| tt | 348.9 | 0.60 | 59.0 |
| ss_cold | 293.8 | 0.23 | 62.1 |
| ss_hot | 266.5 | 0.13 | 65.0 |
| ff_cold | 434.8 | 1.02 | 57.5 |
| ff_hot | 433.7 | 0.94 | 55.0 |

At ff with high passives, -40 C, 100 fF, the loop bench gave no margin: its loop crossed unity
last at 2013 MHz, and the closed-loop step rang with a peak of 5.7 % that came back at 2.7 %
one period later. The transimpedance peaked by 1.41 dB there.

## Cause

The inner branch (stage 2, Cc2 and Rc2 into `fbr`) rings near 2 GHz when its crossover,
k gm2 / (2 pi C_o1), rises towards the `o2` pole at 1 / ((Rc2 + R_split) C_o2). More Rc2
lowers that pole and more stage-2 current raises the crossover, and fast devices with the
MIMs at their high corner are the worst case. The small-signal model shows the edge: from
attempt 3's sizes, 200 ohm of Rc2 alone takes the worst margin from 51.6 to 12 degrees.
