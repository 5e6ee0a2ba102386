# Schematic eye runs stop with a time step too small

Seen in `make crossings` on 2026-12-25, on the schematic, once `cells/tia.spice` had lost its
wire-load estimates for the drawn macro. The PRBS7 run at 60 uA stopped at 228 ns at ss_cold
and at ss with low passives at 125 C ("Timestep too small ... trouble with node
vprobe_start#branch"), so the eye rows gave no figure there. The same runs on the extracted
macro, and every other schematic run, finished.

## Cause

A numerical stall of ngspice, not a circuit fault. The run at ss_cold finishes with 99.9 % once
any group of the old estimates is put back: the four control lines alone (`ready`, `hold`,
`pd`, `en`) did not help, but the five signal nets alone (`fb`, `inn`, `vref`, `cout`, `out`)
did, and so did the two gate lines alone. The reported node is the zero-volt source of the
start-up probe, which carries about 1 pA at that moment.

## Fix

None in the design, because the schematic no longer carries the wiring that the extraction
supplies, and the sign-off simulates the extracted macro. `make crossings` goes on past a run
that gives no figure, and the corner table marks those two schematic entries "failed".
