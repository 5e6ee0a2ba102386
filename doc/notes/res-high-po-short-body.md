# Short res_high_po fails Magic's DRC

Seen in Magic's DRC of the passives (`signoff run ... --only drc,lvs`): Rc1 and Rc2, drawn at
the schematic's l=0.5, gave one P+ poly.1a error each ("xhrpoly resistor width < 0.35um"). The
KLayout deck passed them.

## Cause

Magic reads the body of a drawn `res_high_po` as 0.16 um shorter than its marker (66/13), and
then applies the 0.35 um minimum to that body, so any length under 0.51 um fails.

## Fix

Rc1 and Rc2 are 0.51 um long in the schematic and in the drawing. The resistance rises by 0.6 %
(96.9 against 96.3 ohm at tt), which moves no figure. LVS does not compare resistor bodies, so
the two views were changed together by hand.
