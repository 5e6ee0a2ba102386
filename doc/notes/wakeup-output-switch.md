# Holding cout at vref cannot give a clean release

Seen on the schematic at the five corners with `en` low for 200 ns (`wakeup` deck with inner
nets saved, 2026-12-25), with the stage-3 source held off until `ready` and `cout` held at
`vref` by a switch in `tia_buffer`.

- A PMOS hold of w=1 um left `cout` near 0.1 V at ss_cold. At 1.62 V and -40 C the PMOS
  threshold is close to the 1 V on its terminals: 191 kohm per um of width at 20 mV across it.
  The NMOS of a transmission gate is off there. At w=10 um, `xdrive3` still pulled `cout` to
  0.35 V against `vref` at 0.93 V.
- With the stage-3 source held off, nothing pulls `cout` up, so the loop drives `o2` to 0 V.
  When the source came on at `ready`, `cout` overshot before `o2` recovered, and `out` rose
  118 to 335 mV above its dark level at the five corners.
- With 60 uA of light, the held loop cannot return the photocurrent, so the hold draws it
  from `vref` and leaves the filter low at release.

## Fix

`out` is kept apart from the follower by an NMOS switch (`xmconnect`) and held at `vss` until
`ready`, while the loop, the stage-3 source and the reference come up behind it. At `ready`
the follower's own node has settled at the dark or lit level, so `out` steps straight to it.
On the four extracted leaves the worst excursion is then 25.3 mV (ff_hot, 60 uA of light) and
the worst wake-up 1.33 us (ss_cold, 1 us `en` edge), from `signoff sim signoff/tia.toml wakeup
--corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` of 2026-12-25. The switch costs the
buffer about a quarter of its bandwidth, 2.33 GHz at ss_hot against 3.24 GHz before (its own
configuration, extracted), still over the 2 GHz of its row.
