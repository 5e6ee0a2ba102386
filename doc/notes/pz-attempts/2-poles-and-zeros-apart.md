# .pz attempt 2: poles and zeros in separate runs

Run on 2026-12-25 at tt with the extracted core, through `signoff sim` on a configuration outside
`signoff/` that includes `signoff/tia.toml`.

## Deck

As in attempt 1, with the combined search split in two:

```
op
pz in 0 out 0 cur pol
print all
pz in 0 out 0 cur zer
print all
```

## Roots returned below 3 GBW (3680 MHz)

- Poles: 0.2767, 0.7369, 3.529, 8.917, 17.09, 473.1, 885, 889.8 and 1494 MHz, the same 9 as attempt 1.
- Zeros: 0.2773, 0.7459, 3.529, 8.912, 17.09, 473.8, 894, 908.5, 1100 and 1494 MHz, the same 10 as attempt 1.

## Warning

`Warning: Pole-zero iteration limit reached; giving up after 326 trials` in the pole run, and after
368 trials in the zero run.

## Against the model

No change: the same eight poles and six zeros are missing.
