# .pz attempt 6: the open-loop amplifier

The amplifier alone has fewer interacting loops than the closed TIA. Run on 2026-12-25 at tt with
the extracted core, through `signoff sim` on a configuration outside `signoff/` that includes
`signoff/tia.toml`.

## Deck

`tia_open` with `fb` and `inn` apart, the loop closed at dc alone through an inductor so that the
operating point stays that of the TIA:

```
x1 fb inn out vdd vdd 0 tia_open
lbreak fb inn 1k
cpd inn 0 200f
cload out 0 150f

op
pz inn 0 out 0 cur pz
print all
```

With `x1.xopen.cout` as the output node, ngspice stopped with "Internal Error: incomplete
CKTunsetup()" before any root, so the buffer output was used.

## Roots returned below 3 GBW (3680 MHz)

- Poles, 5 returned, all below 3 GBW: 0.2045 MHz, and two undamped pairs at 15.92 MHz, the resonance of the 1 kH
  break with the input capacitance.
- Zeros, 19 returned, 15 below 3 GBW: 0.2773, 0.7459, 3.529, 8.912, 17.09, 222.9, 473.8, 878.9, 897.5, 1294,
  1494, 1776, 2051 and 2991 MHz, and one near 1 Hz.

## Warning

`Warning: Pole-zero iteration limit reached; giving up after 295 trials` for the poles, and after
457 trials for the zeros.

## Against the model

The search stops after the break's own resonance and returns none of the amplifier's poles above
1 MHz.
