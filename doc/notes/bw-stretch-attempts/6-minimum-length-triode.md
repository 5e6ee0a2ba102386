# Attempt 6, kept: minimum-length triode halves

Triode halves w=48 l=0.15 nf=8, 40 tail units, Cc1 13.5 um (365 fF), Cc2 13.7 um (385 fF),
Cf 6.7 um (94 fF), Rc1 l=0.6 (107 ohm), Rc2 l=0.93 (125 ohm), stage 2 at 180 uA (xdrive2
w=18 nf=3, 18 sink units), stage 3 as before. Drawn by `layout/tia_core.py`, and the figures
below are on the four extracted leaves (final run: `signoff sim signoff/tia.toml prbs ac noise
compression dc startup loop --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 3`;
crossings: `signoff sim benches/crossings.toml ac loop noise block_core` at the ten crossings).

| Corner | Bandwidth, 200 fF (MHz) | Peaking, worst (dB) | Phase margin, worst (deg) | GBW (MHz) | Noise (nA) |
|---|---|---|---|---|---|
| tt | 344.7 | 0.44 | 59.7 | 1597 | 36.6 |
| ss_cold | 269.7 | 0.26 | 63.7 | 1243 | 31.9 |
| ss_hot | 256.6 | 0.08 | 65.5 | 1376 | 38.2 |
| ff_cold | 450.6 | 0.71 | 58.9 | 2077 | 34.6 |
| ff_hot | 444.5 | 0.74 | 54.8 | 2027 | 42.9 |
| worst crossing | 247.8 | 0.94 | 50.8 | | 44.1 |

## Why it works

A long triode half conducts as mu times its overdrive, so the GBW it sets is largest when cold,
while the non-dominant pair, set by minimum-length devices, moves little with temperature. At
l=0.15 the triode conductance with slow devices and low passives at -40 C is 1.28 times its
ss_hot value instead of 1.56 times (pair bench), so the GBW can rise at ss_hot without reaching
the pole pair where the passives run low. The sizes before the last step (stage 2 at 150 uA,
Cf 96 fF) gave 49.6 degrees on the extracted leaves at ff at 1.62 V and 125 C with low
passives, 300 fF. 20 % more stage-2 current and Cf 2 % smaller brought it to 50.8 degrees at
256.6 MHz. It cost margin in the Cc2 branch at ff with high passives, -40 C, 100 fF, which fell
from 47.5 to 37.4 degrees in the sizing estimate and reads 38.7 degrees on the schematic
(`python3 scripts/compensation_loop.py inner`).
