# Attempt 5: more stage-3 current

The triode halves of attempt 2 with stage 3 at 700 uA (xsource3 70 units, w=560 nf=70;
xdrive3 w=63 nf=7) and the previous compensation.

| Corner | Bandwidth, 200 fF (MHz) | Peaking, worst (dB) | Phase margin, worst (deg) |
|---|---|---|---|
| tt | 335.9 | 0.08 | 58.4 |
| ss_cold | 274.8 | 0 | 49.0 (100 fF) |
| ff_cold | 423.8 | 0.40 | 60.0 |

At ss with low passives, at -40 C and at 125 C, the loop bench gave no margin at any
photodiode value: the phase of the loop gain rose 3.5 to 6.1 degrees above zero before
crossover.

## Cause

The stage-3 source's gate-drain capacitance couples `cout` into `pbias`, which is unfiltered
and high in impedance, and lifts the loop gain near a few MHz (design note "Gate-line filter on pbias lifts the loop
gain"). A source 1.4 times wider makes that bump large enough to turn the low-frequency phase
positive. Stage 3 therefore stays at 50 units, and no bias change was made for it.
