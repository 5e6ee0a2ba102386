# Narrow filter segments

Seen on the first run of `layout/tia_ref.py`: the shared `passives.res_high_po()` stopped
with "no room for a 0.17 um cut" on the first 0.35 um segment of `xrfilter`.

## Cause

The helper covers each head with li and metal1 through `via_stack()`, which keeps 0.1 um of
metal around every mcon, so a head needs at least 0.37 um of width. The kit allows 0.35 um.
A lone 0.35 um segment would also fail the KLayout deck's rpm.1a, because its RPM outline
(0.75 um) is narrower than the 1.27 um minimum.

## Fix

The segments are drawn with `passives.narrow_res_high_po()`: one slotted licon
per head, li and metal1 of the poly's width and one column of mcons, whose 0.09 um of
enclosure meets the li and metal1 rules. The ten segments stand 0.5 um apart under a single
RPM and PSDM box. Both the KLayout deck and Magic pass, and Magic extracts each segment as
`sky130_fd_pr__res_high_po_0p35`, which simulates to the same value as the generic model at
w=0.35.
