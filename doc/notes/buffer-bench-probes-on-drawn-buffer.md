# Buffer bench unreadable on the drawn buffer

Seen in the first full run of `signoff run signoff/tia_buffer.toml`, after DRC and LVS had
passed: every corner of the `buffer` bench gave no value, with ngspice reporting
`RHS "1e3 * (@m.xbuffer.xmsink...[vds] - ...[vdsat])" invalid`.

## Cause

The bench read the sink's Vds, Vdsat and drain current and the follower's Vgs from the devices
by name. The rows simulate the extracted buffer, in which Magic numbers the devices, so those
names exist only in the schematic. One invalid line voids the whole run, so the bandwidth was
lost with them.

## Fix

The bench reads nets and its own devices, which keep their names after extraction:

| Figure | Read as |
|---|---|
| `sink_ua` | current of a 0 V source in the buffer's `vdd` pin (the follower's drain) |
| `follower_vgs` | `v(in) - v(out)` |
| `sink_margin_mv` | `v(out)` less the Vdsat of the bench's `nbias` unit, which has the sink finger's w, l and Vgs |

The unit sits at Vds = Vgs and the sink near 0.2 V, so the two Vdsat values differ slightly. On
the schematic at the five corners the margin read this way is within 2.5 mV of the sink's own
figure (53.1 against 54.7 mV at ss_hot), and the current and bandwidth are unchanged.

`benches/blocks/ref.sp` takes its two sink margins the same way, so it runs with the drawn
buffer too.
