# Core inner loop resonance

Seen in the loop bench at tt (schematic, `signoff sim signoff/tia.toml loop --corner tt`) on the
first cut of `tia_core`. |T| crossed 0 dB a second time near 1.75 GHz, with 10 degrees of margin
at 100 fF and 34 degrees at 200 fF, while the first crossing read 97 and 85 degrees.

## Cause

The inner compensation loop (`o1`, stage 2, `o2`, Cc2 with Rc2, `fbr`, back to `o1`) crossed
unity at 2.1 GHz with 12 degrees of margin at tt and 7 degrees at ss_hot, and the outer loop at
1.7 GHz with 34 degrees. Both were read by Tian's method at the branch's return to the split
node inside the closed TIA, with 100 fF (`python3 scripts/compensation_loop.py inner --corner tt`,
and `outer`). Its crossover is set by gm2 over the `o1` capacitance, and its
extra poles are `o2` (loaded by Rc2 plus the 570 ohm split node) and `fbr`, both near 3 to 4 GHz.
Stage 2 carried 250 uA in a 50 um PMOS, so gm2 was large. The outer loop's Rc1 of 800 ohm also
put its zero below the outer crossover.

## Fix

Stage 2 now runs 60 uA in a 6 um PMOS at the mirror's current density, stage 3 is 30 um wide,
Cc2 is 460 fF, Cc1 is 102 fF and Rc1 is 100 ohm. The inner loop now crosses with 105 degrees
at tt, 95 at ss_cold and 81 at ss_hot, and does not reach unity at the fast corners. The outer
loop's gain stays below unity at every corner. The TIA's |T| stays at least 4 dB below unity
above 800 MHz at every corner, and the TIA margin is 64 to 85 degrees (schematic, `signoff run signoff/tia.toml`).
The loop measurement now also reports the worst of all unity crossings, so a late resonance
can no longer hide behind a healthy first crossing.
