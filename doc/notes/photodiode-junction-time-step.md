# Overload bench stopped on the photodiode junction's sidewall

Seen in the first `make characterise` run (overload bench at 400 uA, ff_cold and ff_hot, four
extracted leaves). ngspice stopped with "Timestep too small ... trouble with node x1.xopen.pd"
at 380 ns and 639 ns, each time on a bit boundary where the light went off and `in` was rising
back through -0.100 V. The same deck with Gear integration, or with a 10 ps step limit, stopped
in the same way. Without the junction diode the run finished.

## Cause

The junction was written with its perimeter (12 um of sidewall). In every failed run `in`
stood at exactly -0.1000 V, which is the forward voltage where the sidewall's depletion charge
changes to its forward-bias form (0.5 times the kit's sidewall potential of 0.2 V). The node
named in the message is only the one with the largest error at that step.

## Fix

The junction is given by its area alone (`perim=0` in `benches/photodiode_junction.inc`), and
every run at the five corners finishes. The sidewall would have added 0.4 fF and about a
quarter more saturation current, which moves the forward drop by less than 10 mV.
