# Inner-loop resonance crosses unity with a 50 fF photodiode

Seen in `make sweeps` on the extracted macro (2026-12-25): with a 50 fF photodiode at ss_cold
and a 1.89 or 1.98 V supply, the model's least phase margin reads 39.3 and 29.8 degrees, while
the same points at 100 to 500 fF read 59 degrees or more. The loop bench on the transistors
agrees (`signoff sim benches/sweeps.toml loop --corner ss_cold --at vdd=1.98 --at cpd=50f,100f`):
at 50 fF |T| crosses 1 at 668 MHz with 86.7 degrees, then rises again to +0.6 dB at 1.4 GHz and
crosses 1 a second time at 1593 MHz with 32.1 degrees. At 100 fF it peaks at -1.0 dB there and
crosses once, with 81.7 degrees. The transimpedance shows no peaking at either point.

## Cause

The peak is the inner compensation loop's resonance, the pole pair near 1.8 GHz with a damping
of 0.34 in the pole-zero table. Above the main crossover the feedback factor tends to
Cf / (Cf + C_in), so a small photodiode lifts the loop gain there. With four extracted leaves
and the estimates, the input node carried about 15 fF more wiring, and the same 50 fF point read
49.9 degrees. The drawn macro's input node is lighter, which helps noise and bandwidth and
brings the resonance closer to unity.

## Fix

None in this release. The specification's rows set the photodiode at 100 to 300 fF, where every
corner, crossing and sweep point holds, so the datasheet limits the photodiode to at least
100 fF and gives the 50 fF figures. The margin on the resonance at 100 fF is only about 1 dB at
ss_cold and 1.98 V, which a redesign of the inner branch (more damping through Rc1, or Cc1
against the resonance) would widen. It stays open in `signoff/pending`.
