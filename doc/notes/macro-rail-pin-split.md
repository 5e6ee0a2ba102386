# Abstract's vss pin only a piece of the rail

Seen in the first `make lef`: the `vss` pin of `build/lef/tia.lef` was a 26 um piece of the
108 um rail, and the rest of the rail went under the obstructions.

## Cause

The taps into the leaves were via stacks placed inside the metal4 rail. Magic wrote the pin as
the metal4 around the label up to the via3 cuts of the nearest stack above and below it. The
`vdd` rail had no cuts inside it and came out whole.

## Fix

The `vss` taps stand beside the rail on short metal4 tabs, so the rail holds no cut and its
pin is the whole rail. The `vdd` strap of the left channel moved to the left edge, outside the
`vss` rail, and its taps reach the leaves on metal1 under the rail.
