# .pz attempt 1: the closed loop on the transistors

Run on 2026-12-25 at tt with the extracted core, by the model bench
(`signoff sim signoff/tia.toml model --corner tt`, deck `pole_zero.sp` in its run folder).

## Deck

The top `tia` with `en` on `vdd`, a 200 fF photodiode, 150 fF on `out`, and:

```
op
pz in 0 out 0 cur pz
print all
```

## Roots returned below 3 GBW (3680 MHz)

- Poles, 9 returned, all below 3 GBW: 0.2767, 0.7369, 3.529, 8.917, 17.09, 473.1, 885, 889.8 and 1494 MHz, all real and left.
- Zeros, 11 returned, 10 below 3 GBW: 0.2773, 0.7459, 3.529, 8.912, 17.09, 473.8, 894, 908.5, 1100 and 1494 MHz, all real and left.

## Warning

`Warning: Pole-zero iteration limit reached; giving up after 326 trials` for the poles, and after
368 trials for the zeros.

## Against the model

The model has 17 poles and 16 zeros below 3680 MHz. `.pz` leaves out the closed loop's dominant
pair (253.6 MHz, damping 0.64), the inner-loop pair (1367 MHz), the real poles at 1831 and
2621 MHz and the pair at 3670 MHz, and among the zeros the right-half-plane zero at 2883 MHz, the
pair at 3028 MHz and the zeros at 1831, 2622 and 3321 MHz. The 19 roots it returns agree with the
model within 2.04 %.
