# .pz attempt 5: core and buffer with ideal gate lines and reference

The bias and the reference hold most of the low-frequency roots and doublets. Replacing them with
ideal sources removes those roots from the search. Run on 2026-12-25 at tt with the extracted
core, through `signoff sim` on a configuration outside `signoff/` that includes `signoff/tia.toml`.

## Deck

```
inbias vdd nbias 10u
xnunit nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ...
ipbias pbias 0 10u
xpunit pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ...
vref vref 0 1.0
xcore in vref in cout nbias pbias vdd 0 tia_core
xbuffer cout out nbias 0 vdd 0 tia_buffer
ipd in 0 dc 0 ac 1
cpd in 0 200f
cload out 0 150f

op
pz in 0 out 0 cur pz
print all
```

## Roots returned below 3 GBW (3680 MHz)

- Poles, 15 returned, 5 below 3 GBW: 17.83 and 26.78 MHz real, a pair at 254.3 MHz (damping 0.63), 938.1 MHz.
- Zeros, 6 returned, 4 below 3 GBW: 17.83 and 27.75 MHz real, a pair at 1030 MHz (damping 1.00).

## Warning

`Warning: Pole-zero iteration limit reached; giving up after 612 trials` for the poles, and after
425 trials for the zeros.

## Against the model

Fewer roots, not more. The dominant pair is found, the inner-loop pair near 1.4 GHz is not, and
the search ends below 1 GHz. This circuit also differs from the one the row judges.
