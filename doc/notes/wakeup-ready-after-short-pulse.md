# ready came back at once after a 20 ns en pulse

Seen in the `wakeup` rows on the four extracted leaves (`signoff sim signoff/tia.toml wakeup
startup powerdown loop noise --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`,
2026-12-25). After `en` was low for 20 ns, `out` rose 398 to 672 mV above its dark level at
every corner. The schematic had passed the same case.

## Cause

`pd` forced `ready` low only through the NAND, and left the detector as it was. In 20 ns the
clamp takes `nbias` to about 0.1 V and `pbias` to `vdd`, so both detector devices turn off and
`sense` floats where it was, low. When `en` rose, the Schmitt trigger still read "up", `ready`
returned within 2 ns, and `out` joined the follower while the bias was restarting. The weak
pull-up on `sense` needed about 40 ns to lift the 36 fF that the drawn cell then put on it, which is
why the schematic, with less capacitance, was just fast enough.

## Fix

A PMOS on `sense`, gated by `active`, pulls it to `vdd` while `pd` is high (`xmdetreset`), so a
power-down of 20 ns or more clears the detector and `ready` waits for `nbias` again. The 20 ns case
now wakes in 0.95 us at tt with 13 mV of excursion (four extracted leaves).
