# Dark transient ended before the output settled

Seen while checking the `dc` bench at tt (`signoff sim signoff/tia.toml dc --corner tt`,
schematic leaves, extracted core). The offset changed from 5.0 to 4.0 mV when only a bench
probe was added, which no circuit change should do.

## Cause

The bench ramped the supply for 1 us, ran to 4 us and averaged the output over the second half
of the run, from 2 to 4 us. The reference filter (0.5 us) and the bias loop were still
settling there: the output moved from 0.140 V at 2 us to 0.238 V at 4 us, and it reached its
dark level of 0.2415 V only after about 6 us. The offset was the mean of a settling tail, so
every figure of the offset row, and the 5.9 mV mean and 17.4 mV 3 sigma of the earlier
releases, measured the transient and not the offset.

## Fix

The bench runs to 16 us, and its figures still come from the second half, from 8 to 16 us,
where the output stays within 0.02 mV. At tt the offset is then 32.0 mV. Almost all of it is
systematic: the follower runs at a drain-source voltage of 1.56 V and the diode-connected
replica at 0.79 V, and drain-induced barrier lowering of the 0.15 um devices lowers the
follower's Vgs by about 32 mV (0.758 against 0.789 V, operating point at tt, schematic). The
core's own input offset is 0.03 mV. Power moved by 0.5 %.
