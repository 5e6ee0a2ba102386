# Attempt 1: Cf cut alone

Cf 6.6 um square (91 fF at tt) in place of 7.2 um (108 fF), nothing else changed.

| Corner | Bandwidth, 200 fF (MHz) | Peaking, worst of 100 to 300 fF (dB) | Phase margin, worst (deg) |
|---|---|---|---|
| tt | 321.4 | 1.17 | 53.9 |
| ss_cold | 284.0 | 0.74 | 55.5 |
| ss_hot | 239.7 | 0.65 | 60.3 |
| ff_cold | 407.3 | 1.48 | 53.0 |
| ff_hot | 377.0 | 1.59 | 51.1 |

## Cause

At ss_hot the closed loop is overdamped (no peaking at 200 fF), so its bandwidth sits about
1.1 times above the Rf Cf pole, and a smaller Cf lifts it only in proportion. The same cut
lowers the damping at every corner, and with the MIMs at their low corner and 300 fF the fast
corners peak by 1.5 to 1.6 dB, beyond the 1.5 dB target, while ss_hot is still 10 MHz short.
The damping can only be held with the open-loop GBW raised about 1.4 times (error budget,
bandwidth stretch).
