# Overload closes the eye at the slow corners

Seen in `make characterise` of 2026-12-25 (`signoff sim benches/characterise.toml` at the five
corners, four extracted leaves). With the photodiode junction beside the current, the PRBS7
eye stays at 97.5 % or more at 100 uA at every corner, but at 200 uA it is 62.5 % at ss_cold
and closed (-3.7 %) at ss_hot, and at 400 uA it is 10.3 % at tt and closed at both slow
corners. A copy of the overload deck that also saved the core's nodes, run the same way at
ss_cold and ss_hot, shows the mechanism.

## Cause

The core output has a ceiling near 1.61 V. At the slow corners its dark level is 0.98 to
1.05 V, so a photocurrent above 80 to 100 uA puts `cout` on that ceiling. The loop then lets
go, and the rest of the photocurrent discharges `in`. At 200 uA and ss_hot `in` falls from
1.05 to 0.21 V during the longest run of ones. When the light stops, `in` is recharged through
Rf and comes back within 50 mV of its dark level only 3 ns later, and `out` does not fall
before that. An isolated zero after a short run of ones therefore pulls `out` from 0.72 V
down to only 0.50 to 0.53 V, one bit late, against a dark level of 0.27 V. After a longer run
it does not move `out` at all.

Above what the stage-3 source can return through Rf (about 0.33 mA at ss_cold, from `cout` at
1.25 V and `in` at -0.82 V), `in` sits on the junction and `cout` falls back to `in` plus that
current times Rf. During a long run of ones at 400 uA and ss_cold, `out` sags from 0.70 to
about 0.40 V, so the settled swing of the eye measurement is only 139 mV and the eye reads
-189.5 %. When the light stops, `cout` first returns to its ceiling before `in` has recovered,
so `out` rises further after the light has gone. After the 1 mA, 100 ns burst, `out` stands
0.14 V above dark during the burst at ss_cold and peaks 0.52 V above dark 5.6 ns after it
ends (0.45 and 0.89 V above dark at ff_cold). The limiting stage sees a weak one during a
strong burst and a pulse just after it.

While `in` is held below `vss`, `o2` is at `vss` and Cc2 pulls the cut-off split node `fbr` to
-0.52 V at ss_cold (-0.28 V at ss_hot), so the input device's diffusion there is forward
biased to the substrate. By the kit's diode model that junction carries about 1 nA at
-40 C, so no harm was seen in these runs.

Under the 1 mA burst `in` goes 0.72 to 0.89 V below `vss`. A junction of the same kind
with the photodiode's whole 200 fF (about 15 by 15 um) would sit about 0.1 V higher at tt, so
the small junction errs toward a deeper overload.

## Fix

None in this release. The specification asks for 60 uA, and the recovery from the 1 mA burst
is 7.3 to 12.2 ns at every corner. A higher ceiling for `cout` or more stage-3 current would
move both limits, and neither was tried.
