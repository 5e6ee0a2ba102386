# Rf drawing broke at other lengths

Seen while planting the short-Rf fault. With Rf drawn shorter than about 22 um, the layout
script shorted `cout` to `cm2` (18 to 22 um) or to `cm1` (below 14.5 um), and at 13.55 um it
also broke a metal4 spacing rule near the split-node wiring.

## Cause

The `cout` metal4 track ran at the height of Rf's upper head, and the head's via stack
carried metal3 at whatever height the head landed. A shorter Rf pulled both into the `cm1`
and `cm2` metal3 runs that cross Rf's column and into the `fbl` and `fbr` tracks.

## Fix

The upper via stack is lifted clear of the `cm1` and `cm2` runs onto a metal1 extension of
the head, the `cout` track keeps a floor above Rc2's head, and a metal4 strap joins the two.
Spacing follows the wide-metal rule (0.4 um), because the `cm1` run is over 3 um wide. The
drawn GDS at 23.55 um is unchanged, and DRC and LVS pass at every length tried from 12 to
24 um (`signoff run signoff/tia_core.toml --only drc,lvs`).
