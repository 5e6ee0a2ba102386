# Attempt 2: a wider and shorter triode half

Triode halves w=80 l=0.25 nf=8 in place of w=40 l=0.5 nf=4; Cf and the compensation as before.
The pair bench (`signoff sim benches/stretch.toml block_pair`) gave 4.64 mS of triode-half
conductance at ss_hot against 2.50 mS, a tail margin of 57 mV at ff_cold against 37 mV, and
124 fF on `inn` against 111 fF.

| Corner | Bandwidth, 200 fF (MHz) | Peaking, worst (dB) | Phase margin, worst (deg) | GBW (MHz) |
|---|---|---|---|---|
| tt | 362.6 | 0.14 | 52.2 | 2030 |
| ss_cold | 301.5 | 0 | 43.9 (100 fF) | 1998 |
| ss_hot | 259.6 | 0 | 49.1 (100 fF) | 1881 |
| ff_cold | 445.6 | 0.50 | 55.4 | 2308 |
| ff_hot | 461.6 | 0.49 | 48.8 | 2354 |

At the crossings the model bench on the same netlists (`signoff sim benches/stretch.toml model
-D core=... --at cpd=100f,200f,300f`) gave a GBW of 3.6 GHz and 26 degrees at ss with low
passives, -40 C, 100 fF.

## Cause

GBW is the triode half's conductance (g_lin + gm_lin) over Cc1, and doubling it nearly doubled
the GBW. The first non-dominant pole pair, set by stages 2 and 3 (energy at `cout` and `o1`),
stayed near 1.1 GHz at the slow corners, so the loop's crossover at 100 fF came within 1.3 of
it. With slow devices and low passives the GBW is largest, because it follows 1/(R Cc1) while
the pole pair follows the slow devices alone.
