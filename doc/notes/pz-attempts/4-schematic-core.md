# .pz attempt 4: the schematic core

The schematic core has no extracted wiring capacitors, so the netlist is smaller. Run on
2026-12-25 at tt with every leaf as a schematic, through `signoff sim ... --schematic` on a
configuration outside `signoff/` that includes `signoff/tia.toml`.

## Deck

The deck of attempt 1.

## Roots returned below 3 GBW (3680 MHz)

- Poles, 13 returned, all below 3 GBW: 0.2776, 0.7513, 3.529, 9.223, 17.09 and 473.7 MHz real, a pair at 264.6 MHz
  (damping 0.64), two coincident pairs at 896.7 and 896.8 MHz with damping 1.00, and 1494 MHz.
- Zeros, 20 returned, 12 below 3 GBW: 0.2777, 0.7616, 3.529, 9.22, 17.09, 474.2, 893.3, 897.2, 1256, 1494,
  1776 and 2051 MHz, all real and left.

## Warning

`Warning: Pole-zero iteration limit reached; giving up after 511 trials` for the poles, and after
453 trials for the zeros.

## Against the model

This netlist finds the dominant pair (264.6 MHz on the schematic), but returns the real poles near
897 MHz as two coincident "pairs", and it still misses the inner-loop pair near 1.4 GHz and every
pole above 1.5 GHz. The schematic is also not the netlist that the row judges.
