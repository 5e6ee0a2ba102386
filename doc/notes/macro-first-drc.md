# Metal1 spacing and metal3 area in the first macro DRC

Seen in the first DRC of the macro: KLayout's m1.2 and m3.6 (one error each) and Magic's met1.2
(4 errors) and met3.6 (3 errors).

## Cause

The 1 um metal1 tap into the reference's `vss` ring was centred on the ring's label and came
0.1 um from a small metal1 pad of the reference, under the 0.14 um spacing. The via stack that
lands `cout` on the buffer's input had a 0.4 um metal3 pad, 0.16 um2 against the 0.24 um2
minimum area.

## Fix

The reference's tap sits 1 um under the top of the ring's side, clear of the pad. The `cout`
stack has 0.5 um pads (0.25 um2).
