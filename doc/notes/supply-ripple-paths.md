# Supply ripple reaches the output through vref at low frequency

Seen in the supply bench at tt and ff_hot, in a copy of the deck that also wrote the ripple on
`vref`, `cout`, `in`, `nbias` and `pbias` (run the same way as `make characterise`, four
extracted leaves, 2026-12-25).

## Cause

Below about 1 MHz, ripple on `vdd` moves `vref` through the replica reference (-23 dB at
100 kHz at tt), and the loop holds `in` and `cout` on `vref`, so `out` follows it (-24 dB at
100 kHz, 13 nA/mV referred to the input). The reference filter cuts this path to -32 dB at
1 MHz and -40 dB at 100 MHz. Near 100 MHz the loop gain has fallen, and ripple reaches `cout`
directly (-20 dB) through the PMOS sources, whose gate line `pbias` no longer follows `vdd`
there (-22 dB between them), so the gain from `vdd` to `out` rises again to -23 dB.

## Fix

None needed for the datasheet figures at 1, 10 and 100 MHz. A supply that carries ripple below
1 MHz should be filtered before `vdd`, or the reference filter's corner lowered.
