# Receive TIA for SKY130

This IP is the receive transimpedance amplifier of the SKY130 optical-link chip. A photodiode
current enters `in`, and a single-ended voltage leaves `out` for the limiting stage (150 fF).
It gives at least 71 dBohm and 150 MHz at every corner from 1.62 to 1.98 V and -40 to 125 C.
The core is a three-stage amplifier with reversed nested indirect compensation (RNIC) on
split-length NMOS input devices, with a `res_high_po` feedback resistor and a `cap_mim_m3_1`
shunt. A beta-multiplier bias, a replica reference and a source-follower buffer complete it.

```
                   Cf 120 fF (cap_mim_m3_1)
               +---------||---------+
               |  Rf 5.7 kohm (res_high_po)
               +-------/\/\/\-------+
               |                    |
 photodiode    |   +------------+   |   +------------+
 cathode ---->-+---| inn        |   +---| in         |
   (in)            |  tia_core  |-------| tia_buffer |---> out (150 fF)
        vref ----->| inp   cout |       +------------+
                   +------------+             ^
   +-----------+     ^     ^ nbias, pbias     | nbias
   | tia_bias  |-----+-----+------------------+
   | beta mult.|---> tia_ref ---> vref (RC filtered)
   +-----------+
```

The photodiode's anode goes to `vss`, so photocurrent leaves `in` and the output rises with
light from a dark level near 0.21 V.

## Results

Every figure below is from `signoff run signoff/tia.toml` of 2026-12-25 on the schematic
netlists (no block is drawn yet, so nothing is extracted). The tt column is the typical corner
(1.8 V, 27 C). The worst column is the worst of the five corners of the specification.

| Row | Limit | tt | Worst corner | Netlist |
|---|---|---|---|---|
| eye_typical, eye (PRBS7, 20 and 60 uA) | at least 70 % | 98.6 % | 97.7 % (ss_hot, 60 uA) | schematic |
| zt (200 fF) | at least 71 dBohm | 73.5 dBohm | 72.0 dBohm (ff_cold) | schematic |
| bw (200 fF) | at least 150 MHz | 250 MHz | 182 MHz (ss_hot) | schematic |
| peaking (100 to 300 fF) | at most 2 dB | 0.13 dB | 0.45 dB (ff_hot, 300 fF) | schematic |
| noise (1 to 200 MHz, 200 fF) | at most 90 nA | 69.7 nA | 84.2 nA (ff_hot) | schematic |
| compression (60 uA, ss_cold) | at most 1 dB | | -0.24 dB (ss_cold) | schematic |
| compression_mismatch (16 samples) | at most 1 dB | | -0.19 dB (ss_cold) | schematic |
| power (tt) | at most 10 mW | 2.20 mW | | schematic |
| startup | at most 2 us | 0 us | 0 us | schematic |
| stability (100 to 300 fF) | at least 45 deg | 65.3 deg | 63.9 deg (ss_cold, 300 fF) | schematic |
| gbw (ss_cold, ss_hot) | at least 250 MHz | | 860 MHz (ss_hot) | schematic |
| model_bw, pz | at most 15 % | not built | | |
| bw_stretch | at least 250 MHz | 250 MHz | 182 MHz (ss_hot), missed | schematic |
| noise_stretch | at most 60 nA | 69.7 nA, missed | 84.2 nA (ff_hot), missed | schematic |
| offset (30 samples, reported) | none | 13.7 mV mean, 25.0 mV 3 sigma | | schematic |

A start-up figure of 0 us means the bias was up before the supply reached 1.62 V. The
verdict of that run is SIGNOFF OPEN: the rows of the small-signal model are not built, and the
open items are listed in `signoff/pending`.

![Eye at tt](doc/plots/eye_tt.png)

![Transimpedance at tt](doc/plots/zt_tt.png)

The eye and the response were drawn by `make plots` from `signoff sim` runs at tt (schematic).

## Blocks

| Cell | Ports | Contents |
|---|---|---|
| `tia` | `in out vdd vss` | `tia_open` with `fb` and `inn` joined at `in` |
| `tia_open` | `fb inn out vdd vss` | the four leaves and the inter-block wire loads |
| `tia_core` | `inn inp fb cout nbias pbias vdd vss` | amplifier, Cc1 with Rc1, Cc2 with Rc2, Rf, Cf |
| `tia_bias` | `nbias pbias vdd vss` | beta multiplier with start-up |
| `tia_ref` | `vref nbias pbias vdd vss` | follower replica on a headroom resistor, RC filter |
| `tia_buffer` | `in out nbias vdd vss` | NMOS source follower with a 50-unit sink |

Every current source mirrors one of two gate lines. An NMOS of w=2 l=0.5 on `nbias`, or a
PMOS of w=8 l=0.5 on `pbias`, carries 10 uA at tt. The cells are in `cells/`, the benches in
`benches/`, and the block benches (one per leaf, with ideal gate lines) in `benches/blocks/`.
The error budget is in `doc/error_budget.rst` and the review table in `doc/design_review.rst`.

## Getting started

The machine needs ngspice, the SKY130 kit under `$PDK_ROOT` (sky130A) and the `signoff`
command. Then two commands set up and run everything from a fresh clone:

```
make setup eye     # install the Python packages, run the PRBS7 eye at tt, draw build/plots/eye_tt.png
make setup test    # install the Python packages and run the measurement tests
```

Other targets:

| Target | What it runs |
|---|---|
| `make ac CORNER=ss_hot` | one bench (`prbs`, `ac`, `noise`, `compression`, `dc`, `startup`, `loop`) at one corner |
| `make blocks CORNER=tt` | every block bench at one corner, through `scripts/run_block.py` |
| `make signoff` | the whole sign-off, then the open items |
| `make plots` | the committed plots in `doc/plots/` |
| `make prbs-stimulus` | `benches/prbs7.inc`, generated by `python3 -m measure.prbs` |

The Python packages are numpy, scipy, pytest and matplotlib (for the plots only). The small-signal
model, which will use `control`, is not built yet, so `control` is not installed.

## Sign-off

The project needs the `signoff` command, which is the project's sign-off. `signoff run
signoff/tia.toml` runs every bench at the five corners and the mismatch samples, holds each
figure to the specification's locked limits, and plants the faults listed in the configuration.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the list of open items in `signoff/pending`, which CI prints after every run.

CI runs `bash .ci/run`: it checks for ngspice, `signoff` and the kit, installs the Python
packages in a fresh environment, runs `make test`, runs `signoff run` on every configuration in
`signoff/`, and prints `signoff/pending`.
