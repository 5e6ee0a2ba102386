# .pz attempt 3: the poles through other ports

The natural frequencies do not depend on where the current enters, so a port nearer the missing
modes might lead the search to them. Run on 2026-12-25 at tt with the extracted core, through
`signoff sim` on a configuration outside `signoff/` that includes `signoff/tia.toml`.

## Deck

As in attempt 1, with the current injected at the stage-1 output, the stage-2 output and the core
output in turn:

```
op
pz x1.xopen.xcore.o1 0 out 0 cur pol
print all
pz x1.xopen.xcore.o2 0 out 0 cur pol
print all
pz x1.xopen.cout 0 out 0 cur pol
print all
```

## Roots returned below 3 GBW (3680 MHz)

Each of the three runs returns the same 9 poles as attempt 1: 0.2767, 0.7369, 3.529, 8.917,
17.09, 473.1, 885, 889.8 and 1494 MHz.

## Warning

`Warning: Pole-zero iteration limit reached; giving up after 326 trials`, once for each port.

## Against the model

No change: the pairs at 253.6, 1367 and 3670 MHz and the poles at 1831 and 2621 MHz are missing
from every port.
