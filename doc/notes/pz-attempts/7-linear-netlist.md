# .pz attempt 7: the linear small-signal netlist

The cause found in the earlier attempts is the size of the transistor netlist, about 500
unknowns, most of them the kit's internal device nodes. This attempt removes them all. The model
bench writes its closed-loop network at the tt operating point as a linear netlist: every
transistor's gm, gmbs and gds as conductances and G sources, its charge derivatives, overlaps and
junctions as capacitors or as G sources driven by a differentiator (a node fed v(c) - v(d) into
1 nH), every resistor, MIM and extracted wiring capacitor as it stands. The netlist has 23 nodes
and 67 unknowns. Run on 2026-12-25 at tt with the extracted core, by the model bench
(`signoff sim signoff/tia.toml model --corner tt`, deck `pole_zero_linear.sp` in its run folder).

## Deck

Resistors, capacitors, G sources and inductors only, then:

```
pz n1 0 n2 0 cur pz
print all
```

with `n1` the input node and `n2` the output.

## Roots returned below 3 GBW (3680 MHz)

- Poles, 14 returned, 13 below 3 GBW: 0.2768, 0.7372, 3.538, 8.961, 17.13, 475.2, 875, 897.1, 1495, 1831 and
  2621 MHz real, and the dominant pair at 253.6 MHz (damping 0.64).
- Zeros, 14 returned, 13 below 3 GBW: 0.2773, 0.7461, 3.538, 8.956, 17.13, 475.9, 889.4, 902.5, 1123, 1495,
  1831, 2622 and 3321 MHz, all real and left.

## Warning

`Warning: Pole-zero iteration limit reached; giving up after 430 trials` for the poles, and after
372 trials for the zeros.

## Against the model

Every root below 3 GBW that this netlist returns lies on a model root within 1e-7 %, as it
must, since both come from the same equations. It still misses the inner-loop pair at 1367 MHz and the pair at
3670 MHz, the right-half-plane zero at 2883 MHz and the zero pair at 3028 MHz, which are the
complex and right-half-plane roots at the top of the band. With 1 pH in the differentiators
instead of 1 nH, `.pz` gave no warning but returned spurious roots from 1 kHz to 100 MHz; with
1 H it returned the same roots as with 1 nH. The root search, not the netlist size, loses these
roots, so the row stays open as out of reach.
