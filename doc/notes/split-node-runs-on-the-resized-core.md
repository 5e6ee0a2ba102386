# Split-node runs on the resized core

Seen when `layout/tia_core.py` first drew the core with minimum-length triode halves, then
`signoff run signoff/tia_core.toml --only drc,lvs`.

## Cause

With four 12 um fingers of l=0.15, the triode row was too short for the metal3 links between
the saturated and triode rows, and the script stopped with "no free x for a link". With eight
6 um fingers it drew, but LVS found `fbl` and `fbr` joined and `o2` open from Cc2. The split-node
links had become short, so the `fbr` run could no longer land on Rc2's head, and its metal4 bar
down to the head passed over Rc1's via stack, which belongs to `fbl`. The taller Cc2 put the `o2`
run above the top of the `o2` link, so its via3 pad landed on nothing. DRC also found the longer
Rc2's implant within 0.84 um of Rf (rpm.2), and the `inn` drop within 0.3 um of the tail link
(m3.2).

## Fix

The script now places the resistor column at the height nearest the old one at which each
split-node run lands on its own head, and fails if there is none. The `o2` run is kept on its
link and the script fails if that misses Cc2's top plate. Rf's column clears the longer of Rc1
and Rc2, and the `inn` drop moves left until it clears every metal3 link. DRC and LVS pass, and
the planted finger fault is still caught.
