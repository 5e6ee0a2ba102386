# Receive TIA for SKY130

This IP is the receive transimpedance amplifier of the SKY130 optical-link chip. A photodiode
current enters `in`, and a single-ended voltage leaves `out` for the limiting stage (150 fF).
It gives at least 71 dBohm and 150 MHz at every corner from 1.62 to 1.98 V and -40 to 125 C.
The core is a three-stage amplifier with reversed nested indirect compensation (RNIC) on
split-length NMOS input devices, with a `res_high_po` feedback resistor and a `cap_mim_m3_1`
shunt. A beta-multiplier bias, a replica reference and a source-follower buffer complete it.
The core is drawn, and every figure below is simulated on its extracted netlist. An enable pin,
`en`, powers the IP down when it is driven low, and an `en` left open runs it.

```
                   Cf 108 fF (cap_mim_m3_1)
               +---------||---------+
               |  Rf 5.7 kohm (res_high_po)
               +-------/\/\/\-------+
               |                    |
 photodiode    |   +------------+   |   +------------+
 cathode ---->-+---| inn        |   +---| in         |
   (in)            |  tia_core  |-------| tia_buffer |---> out (150 fF)
        vref ----->| inp   cout |       +------------+
                   +------------+             ^
   +-----------+     ^     ^ nbias, pbias     | nbias, pd
   | tia_bias  |-----+-----+------------------+
   | beta mult.|---> tia_ref ---> vref (RC filtered)
   +-----------+
         ^
        en (weak pull-up inside)
```

The photodiode's anode goes to `vss`, so photocurrent leaves `in` and the output rises with
light from a dark level near 0.24 V.

With `en` low, `tia_bias` holds `pbias` at `vdd` and its own loop and `nbias` at `vss`, so
every current source is off, and its start-up branch is switched off and held. Two switches in
`tia_buffer` hold the core output and `out` at `vss`. When `en` rises, the bias starts as on a
supply ramp, and the reference filter sets how long the dark level takes to settle.

## Results

Every figure below is from `signoff run signoff/tia.toml` of 2026-12-25. `tia_core` is the
netlist that Magic extracted from its layout, and the other three blocks are schematics. The tt
column is the typical corner (1.8 V, 27 C). The worst column is the worst of the five corners
of the specification.

| Row | Limit | tt | Worst corner | Netlist |
|---|---|---|---|---|
| eye_typical, eye (PRBS7, 20 and 60 uA) | at least 70 % | 99.8 % | 99.3 % (ss_hot, 60 uA) | core extracted |
| zt (200 fF) | at least 71 dBohm | 73.5 dBohm | 72.0 dBohm (ff_cold) | core extracted |
| bw (200 fF) | at least 150 MHz | 291 MHz | 213 MHz (ss_hot) | core extracted |
| peaking (100 to 300 fF) | at most 2 dB | 0.56 dB | 0.93 dB (ff_hot, 300 fF) | core extracted |
| noise (1 to 200 MHz, 200 fF) | at most 90 nA | 44.6 nA | 54.1 nA (ff_hot) | core extracted |
| compression (60 uA, ss_cold) | at most 1 dB | | -0.21 dB (ss_cold) | core extracted |
| compression_mismatch (16 samples) | at most 1 dB | | -0.17 dB (ss_cold) | core extracted |
| power (tt) | at most 10 mW | 2.64 mW | | core extracted |
| startup | at most 2 us | 0 us | 0 us | core extracted |
| stability (100 to 300 fF) | at least 45 deg | 59.2 deg | 56.1 deg (ff_hot, 300 fF) | core extracted |
| gbw (ss_cold, ss_hot) | at least 250 MHz | | 971 MHz (ss_hot) | core extracted |
| gbw_core (`signoff/tia_core.toml`) | at least 250 MHz | | 971 MHz (ss_hot) | core extracted |
| model_bw (model against transistors) | at most 15 % | 0.06 % | 0.11 % (ss_cold) | model, core extracted |
| pz (tt) | at most 15 % | 100 %, missed: ngspice `.pz` leaves out 14 roots; 2.04 % on the 19 it returns | | model, core extracted |
| bw_stretch | at least 250 MHz | 291 MHz | 213 MHz (ss_hot), missed | core extracted |
| noise_stretch | at most 60 nA | 44.6 nA | 54.1 nA (ff_hot) | core extracted |
| offset (30 samples, reported) | none | 7.0 mV mean, 22.3 mV 3 sigma | | core extracted |
| area of `tia_core` | reported | 3593 um2 (68.8 by 52.2 um) | | layout |
| pd_current_typical, pd_current (`en` low) | at most 1 uA at tt, 25 uA everywhere | 0.18 uA | 0.44 uA (ff_hot) | core extracted |
| pd_out (`en` low) | at most 50 mV | 0.0001 mV | 0.05 mV (ff_hot) | core extracted |
| wakeup (1 ns and 1 us `en` edges) | at most 5 us | 3.11 us | 4.07 us (ss_hot, 1 us) | core extracted |
| wakeup_pulse (`en` low for 20 ns, 200 ns, 2 us) | at most 5 us | 2.71 us | 3.58 us (ss_hot, 2 us) | core extracted |
| wakeup_ramp (`en` low through the supply ramp) | at most 5 us | 3.07 us | 4.01 us (ss_hot) | core extracted |
| wakeup_excursion, wakeup_pulse_excursion (reported) | none | 603 mV, 878 mV | 643 mV (ff_cold), 1401 mV (ff_hot, 20 ns pulse) | core extracted |
| startup_open (`en` left open) | at most 2 us | 0 us | 0 us | core extracted |

A start-up figure of 0 us means the bias was up before the supply reached 1.62 V. signoff's own
table words these rows "on the schematic", because three of the four blocks have no layout. The
`cells.spice` of every run shows the extracted core. The verdict of that run is SIGNOFF OPEN,
because the pz row is missed (see below). The open items are listed in `signoff/pending`.
The rows from pd_current down are the project's own, for the power-down mode, which the
specification does not ask for. Every bench of the specification's rows ties `en` to `vdd`.
Wake-up is timed from `en` crossing half of `vdd` to the last entry of `out` into 5 mV of its
dark level. The excursion is how far `out` rises above its dark level on the way, a pulse
that the limiting stage must ignore for the wake-up time.

The three planted circuit faults are caught: Cc1 returned to `fbr` fails the stability row at
every corner, Rf sized at l=13.55 in schematic and drawing fails the zt row at every corner
(67.5 to 70.4 dBohm), and the start-up branch left ungated draws 1713 uA in power-down at tt
against the 1 uA of the pd_current_typical row.

`make modes` runs a 60 uA PRBS7 stream through `en` falling at 1 us and rising at 2 us, and
measures the eye on the first whole pattern 5 us after `en` rises (`signoff sim
benches/modes.toml prbs_toggle` at the five corners, 2026-12-25, core extracted). The eye
reads 99.52 to 99.94 % after wake-up against 99.33 to 99.84 % before, the settled swing
returns within 0.2 mV, and the mean bias current within 0.4 %.

The [datasheet](doc/datasheet.rst) gives the IP's pins, operating conditions and
characteristics over the corners, with plots.

## Model

`python3 -m model.bench` is the `model` bench of the sign-off. At each corner it runs an
operating point of the same netlists, reads every transistor's gm, gds, gmbs and charge
derivatives, every resistor and capacitor (the extracted wiring included), and builds the
nodal equations of the whole TIA (`model/tia.py`, `model/smallsignal.py`). It compares the
model's bandwidth with the transistors' `.ac` in the same run (0.03 to 0.11 % over the five
corners), and gives the loop gain by Tian's method, the phase margin, the GBW and a white-noise
estimate. At tt it also runs ngspice `.pz` on two netlists of the same operating point, the
transistors and a linear netlist that the model writes from its own equations
(`model/linear.py`, 67 unknowns), and pairs the roots below 3 GBW. A root without a partner
counts as 100 %. ngspice's root search gives up on both. On the transistors it leaves out 14
roots, among them the closed loop's dominant pair at 253.6 MHz and the inner-loop pair at
1367 MHz. On the linear netlist it still misses the 1367 and 3670 MHz pairs and three zeros.
The pz row therefore reads 100 % and stays open as out of reach after seven recorded attempts
(design note "ngspice .pz misses roots of the whole TIA"). On the 19 roots that `.pz` returns
on the transistors, the model agrees within 2.04 %.

The [pole-zero table](doc/pole_zero.rst) lists each root below 3 GBW at tt with the nodes that
hold its energy, the parts it is most sensitive to and the nearest root of the other kind. The
[model sweeps](doc/sweeps.rst) cover photodiode capacitance (50 to 500 fF), supply (1.62 to
1.98 V) and temperature (-40 to 125 C) at each corner, with transistor spot checks. Both are
generated, by `make pole-zero` and `make sweeps`.

`signoff run signoff/tia_core.toml` of the same day ends SIGNOFF PASS: zero DRC errors in the
KLayout deck and in Magic, an LVS match in netgen, the `gbw_core` row met on the extracted core
at ss_cold (1192 MHz) and ss_hot (971 MHz), and the planted miswired input finger caught by LVS.

The same rows at the ten crossings outside CI (slow devices with low passives, fast devices
with high passives, fast devices at 1.62 V and 125 C, and the skewed corners), on the schematic
and on the extracted core, are in [the corner and crossing table](doc/crossings.rst). The
worst extracted figures there are 71.66 dBohm, 205 MHz, 1.15 dB, 56.5 nA and 52.6 degrees, and
for power-down 0.44 uA and a wake-up of 4.22 us (ff at 1.62 V and 125 C, passives high).

![Eye at tt](doc/plots/eye_tt.png)

![Transimpedance at tt](doc/plots/zt_tt.png)

The eye and the response were drawn by `make plots` from `signoff sim` runs at tt on the
extracted core.

## Layout

`layout/tia_core.py` draws the core with `klayout.db` into `build/gds/tia_core.gds`. The NMOS
block sits in a p-tap ring with the input pair in a ring of its own over the tail fingers, and
the PMOS rows sit in an n-well above it. The passives form a column on the right, with Rf and
Cf at the bottom so that `fb` and `inn` reach the bottom edge, which faces the input pad.

| Part | Drawn as |
|---|---|
| Saturated input halves | islands A B B A of three fingers each, dummies at both ends |
| Triode input halves | one diffusion, `tail A fbl A tail B fbr B tail B fbr B tail A fbl A tail`, dummies at both ends |
| Tail and stage-2 sink | one row of 2 um fingers (the gate-line unit) on one `nbias` line |
| Mirror load | `dio A vdd B o1 B vdd A dio`, with dummies on `vdd` |
| Cc1, Cc2, Cf | MIM squares, top plate on the first node of the schematic |
| Rf, Rc1, Rc2 | straight `res_high_po` of the schematic's width and length |

![Layout of tia_core](doc/plots/tia_core_layout.png)

## Blocks

| Cell | Ports | Contents |
|---|---|---|
| `tia` | `in out en vdd vss` | `tia_open` with `fb` and `inn` joined at `in` |
| `tia_open` | `fb inn out en vdd vss` | the four leaves and the inter-block wire loads |
| `tia_core` | `inn inp fb cout nbias pbias vdd vss` | amplifier, Cc1 with Rc1, Cc2 with Rc2, Rf, Cf (drawn) |
| `tia_bias` | `en nbias pbias pd vdd vss` | beta multiplier with start-up, RC filter on `nbias`, `en` pull-up, inverters and power-down clamps |
| `tia_ref` | `vref nbias pbias vdd vss` | follower replica on a headroom resistor, RC filter |
| `tia_buffer` | `in out nbias pd vdd vss` | NMOS source follower with a 50-unit sink, power-down switches on `in` and `out` |

Every current source mirrors one of two gate lines. An NMOS of w=2 l=0.5 on `nbias`, or a
PMOS of w=8 l=0.5 on `pbias`, carries 10 uA at tt. The cells are in `cells/`, the benches in
`benches/`, and the block benches (one per leaf, with ideal gate lines) in `benches/blocks/`.
The error budget is in `doc/error_budget.rst`, the review table in `doc/design_review.rst` and
the design notes in `doc/notes/`.

## Getting started

The machine needs ngspice, Magic, netgen, KLayout with its Python module, the SKY130 kit under
`$PDK_ROOT` (sky130A) and the `signoff` command. Then two commands set up and run everything
from a fresh clone:

```
make setup eye     # install the Python packages, run the PRBS7 eye at tt, draw build/plots/eye_tt.png
make setup test    # install the Python packages and run the measurement tests
```

Other targets:

| Target | What it runs |
|---|---|
| `make layout` | `build/gds/tia_core.gds` from `layout/tia_core.py`, which every sign-off run needs |
| `make ac CORNER=ss_hot` | one bench (`prbs`, `ac`, `noise`, `compression`, `dc`, `startup`, `loop`, `powerdown`, `wakeup`) at one corner, on the extracted core |
| `make blocks CORNER=tt` | every block bench at one corner on the schematic, through `signoff sim benches/crossings.toml` |
| `make crossings` | every bench at the five corners and the ten crossings, on the schematic and on the extracted core, then `doc/crossings.rst` (about 8 minutes on 8 cores) |
| `make modes` | the PRBS7 stream through a power-down at the five corners (about 4 minutes on 5 cores) |
| `make signoff` | the whole sign-off of the TIA, then the open items |
| `make plots` | the layout picture and the tt eye and response in `doc/plots/` |
| `make datasheet-plots` | the datasheet's plots at the five corners on the extracted core (about 3 minutes) |
| `make pole-zero` | the model bench at tt, then `doc/pole_zero.rst` and its map |
| `make sweeps` | the model over photodiode, supply and temperature with spot checks, then `doc/sweeps.rst` (about 1 minute) |
| `make prbs-stimulus` | `benches/prbs7.inc` and `benches/prbs7_long.inc`, generated by `python3 -m measure.prbs` |

`python3 scripts/parasitics.py` sets the wiring capacitance of `build/extracted/tia_core.spice`
(from `signoff extract signoff/tia_core.toml tia_core`) against the budgets of the error budget,
and `python3 scripts/compensation_loop.py inner|outer --corner CORNER` gives the margin of one
compensation loop inside the closed TIA on the schematic.

The Python packages are numpy, scipy, control (the model's state-space form), pytest and
matplotlib (for the plots only). The layout script and the layout picture run under the
machine's `$PYTHON_EXE`, which has the `klayout` module.

## Sign-off

The project needs the `signoff` command, which is the project's sign-off. `signoff run
signoff/tia.toml` runs every bench at the five corners and the mismatch samples on the extracted
core, holds each figure to the specification's locked limits, and plants the faults listed in
the configuration. `signoff run signoff/tia_core.toml` checks the drawn core alone: DRC, LVS,
extraction and its own GBW row. Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`,
which CI prints after every run.

CI runs `bash .ci/run`: it checks for the tools and the kit, installs the Python packages in a
fresh environment, runs `make test`, draws the core with `make layout`, runs `signoff run` on
every configuration in `signoff/`, and prints `signoff/pending`.
