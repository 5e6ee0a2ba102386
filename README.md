# Receive TIA for SKY130

This IP is the receive transimpedance amplifier of the SKY130 optical-link chip. A photodiode
current enters `in`, and a single-ended voltage leaves `out` for the limiting stage (150 fF).
It gives at least 71 dBohm and 150 MHz at every corner from 1.62 to 1.98 V and -40 to 125 C.
The core is a three-stage amplifier with reversed nested indirect compensation (RNIC) on
split-length NMOS input devices, with a `res_high_po` feedback resistor and a `cap_mim_m3_1`
shunt. A beta-multiplier bias, a replica reference and a source-follower buffer complete it.
All four leaves are drawn, and every figure below is simulated on their extracted netlists.
An enable pin, `en`, powers the IP down when it is driven low, and an `en` left open runs it.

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

Every figure below is from `signoff run signoff/tia.toml` of 2026-12-25, in which all four
leaves are the netlists that Magic extracted from their layouts. The tt column is the typical
corner (1.8 V, 27 C). The worst column is the worst of the five corners of the specification.

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| eye_typical, eye (PRBS7, 20 and 60 uA) | at least 70 % | 99.8 % | 99.45 % (ss_hot, 60 uA) |
| zt (200 fF) | at least 71 dBohm | 73.5 dBohm | 72.0 dBohm (ff_cold) |
| bw (200 fF) | at least 150 MHz | 292 MHz | 213 MHz (ss_hot) |
| peaking (100 to 300 fF) | at most 2 dB | 0.57 dB | 0.93 dB (ff_hot, 300 fF) |
| noise (1 to 200 MHz, 200 fF) | at most 90 nA | 44.6 nA | 53.8 nA (ff_hot) |
| compression (60 uA, ss_cold) | at most 1 dB | | -0.22 dB (ss_cold) |
| compression_mismatch (16 samples) | at most 1 dB | | -0.18 dB (ss_cold) |
| power (tt) | at most 10 mW | 2.65 mW | |
| startup | at most 2 us | 0 us | 0.25 us (ff_cold) |
| stability (100 to 300 fF) | at least 45 deg | 59.0 deg | 56.0 deg (ff_hot, 300 fF) |
| gbw (ss_cold, ss_hot) | at least 250 MHz | | 959 MHz (ss_hot) |
| model_bw (model against transistors) | at most 15 % | 0.07 % | 0.11 % (ss_cold) |
| pz (tt) | at most 15 % | 100 %, missed: ngspice `.pz` leaves 44 roots unpaired | |
| bw_stretch | at least 250 MHz | 292 MHz | 213 MHz (ss_hot), missed |
| noise_stretch | at most 60 nA | 44.6 nA | 53.8 nA (ff_hot) |
| offset (30 samples, reported) | none | 30.7 mV mean, 21.5 mV 3 sigma | |
| area of `tia_core` (reported) | none | 3593 um2 (68.8 by 52.2 um) | |
| pd_current_typical, pd_current (`en` low) | at most 1 uA at tt, 25 uA everywhere | 0.18 uA | 0.44 uA (ff_hot) |
| pd_out (`en` low) | at most 50 mV | 0.0001 mV | 0.05 mV (ff_hot) |
| wakeup (1 ns and 1 us `en` edges) | at most 5 us | 3.33 us | 4.29 us (ss_hot, 1 us) |
| wakeup_pulse (`en` low for 20 ns, 200 ns, 2 us) | at most 5 us | 2.86 us | 3.74 us (ss_hot, 2 us) |
| wakeup_ramp (`en` low through the supply ramp) | at most 5 us | 3.23 us | 4.20 us (ss_hot) |
| wakeup_excursion, wakeup_pulse_excursion (reported) | none | 588 mV, 773 mV | 706 mV (ff_cold, 1 us), 1100 mV (ss_hot, 200 ns) |
| startup_open (`en` left open) | at most 2 us | 0 us | 0.12 us (ff_cold) |

A start-up figure of 0 us means the bias was up before the supply reached 1.62 V. The verdict
of that run is SIGNOFF OPEN, because the pz row is missed (see below). The open items are
listed in `signoff/pending`. The offset is almost all systematic: the follower runs at twice
the drain-source voltage of its diode-connected replica, and drain-induced barrier lowering of
the 0.15 um devices puts the dark output about 32 mV above the replica's level.

The rows from pd_current down are the project's own, for the power-down mode, which the
specification does not ask for. Every bench of the specification's rows ties `en` to `vdd`.
Wake-up is timed from `en` crossing half of `vdd` to the last entry of `out` into 5 mV of its
dark level. The excursion is how far `out` rises above its dark level on the way, a pulse of
up to 0.82 us that the limiting stage must ignore for the wake-up time.

The three planted circuit faults are caught: Cc1 returned to `fbr` fails the stability row at
every corner, Rf sized at l=13.55 fails the zt row at every corner (67.5 to 70.4 dBohm), and
the start-up branch left ungated draws 1713 uA in power-down at tt against the 1 uA of the
pd_current_typical row. The last two patch the schematic, which the drawings read, so LVS
still matches and the simulation sees the slip.

Each leaf also has its own analog configuration, which checks DRC in the KLayout deck and in
Magic, LVS in netgen, and one row on that leaf alone on its extracted netlist. All four end
SIGNOFF PASS in runs of the same day:

| Configuration | Row | Limit | Worst corner | Area |
|---|---|---|---|---|
| `signoff/tia_core.toml` | gbw_core | at least 250 MHz | 971 MHz (ss_hot) | 3593 um2 |
| `signoff/tia_bias.toml` | bias_startup | at most 2 us | 0.22 us (ff_cold) | 1851 um2 |
| `signoff/tia_ref.toml` | ref_sink_margin | at least 50 mV | 88.8 mV (ff_hot) | 1757 um2 |
| `signoff/tia_buffer.toml` | buffer_bw | at least 2 GHz | 3.24 GHz (ss_hot) | 289 um2 |

The core's planted fault (one input finger on the wrong drain) and the bias cell's (one `xmk`
finger with its source on `vss`) are both caught by LVS.

`make modes` runs a 60 uA PRBS7 stream through `en` falling at 1 us and rising at 2 us, and
measures the eye on the first whole pattern 5 us after `en` rises (`signoff sim
benches/modes.toml prbs_toggle` at the five corners, 2026-12-25, four extracted leaves). The
results are in the datasheet's power-down section.

The [datasheet](doc/datasheet.rst) gives the IP's pins, operating conditions and
characteristics over the corners, with plots.

## Model

`python3 -m model.bench` is the `model` bench of the sign-off. At each corner it runs an
operating point of the same netlists, reads every transistor's gm, gds, gmbs and charge
derivatives, every resistor and capacitor (the extracted wiring included), and builds the
nodal equations of the whole TIA (`model/tia.py`, `model/smallsignal.py`). It compares the
model's bandwidth with the transistors' `.ac` in the same run (0.03 to 0.11 % over the five
corners, four extracted leaves), and gives the loop gain by Tian's method, the phase margin, the GBW and a white-noise
estimate. At tt it also runs ngspice `.pz` on two netlists of the same operating point, the
transistors and a linear netlist that the model writes from its own equations
(`model/linear.py`, 81 unknowns), and pairs the roots below 3 GBW. A root without a partner
counts as 100 %. ngspice's root search gives up on both and returns spurious complex pairs. On
the transistors it leaves 44 roots below 3 GBW without a partner, the inner-loop pair at
1358 MHz and every model pole above 1.1 GHz among them, and on the linear netlist 21. The pz
row therefore reads 100 % and stays open as out of reach after seven recorded attempts (design
note "ngspice .pz misses roots of the whole TIA"). The real roots that `.pz` returns on the
transistors up to 1.1 GHz lie within 2.1 % of the model's.

The [pole-zero table](doc/pole_zero.rst) lists each root below 3 GBW at tt with the nodes that
hold its energy, the parts it is most sensitive to and the nearest root of the other kind. The
[model sweeps](doc/sweeps.rst) cover photodiode capacitance (50 to 500 fF), supply (1.62 to
1.98 V) and temperature (-40 to 125 C) at each corner, with transistor spot checks. Both are
generated, by `make pole-zero` and `make sweeps`.

The same rows at the ten crossings outside CI (slow devices with low passives, fast devices
with high passives, fast devices at 1.62 V and 125 C, and the skewed corners), on the schematic
and on the four extracted leaves, are in [the corner and crossing table](doc/crossings.rst).
The worst figures on the four extracted leaves there are 71.65 dBohm, 206 MHz, 1.15 dB,
56.2 nA and 51.9 degrees, and for power-down 0.44 uA, a wake-up of 4.47 us (ff at 1.62 V and
125 C, passives high) and a start-up with `en` open of 0.51 us.

![Eye at tt](doc/plots/eye_tt.png)

![Transimpedance at tt](doc/plots/zt_tt.png)

The eye and the response were drawn by `make plots` from `signoff sim` runs at tt on the
four extracted leaves.

## Layout

`layout/tia_core.py` draws the core with `klayout.db` into `build/gds/tia_core.gds`, reading
every size from `cells/tia_core.spice`. The NMOS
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

The other three leaves are drawn the same way, each by its own script that reads its sizes
from its cell's SPICE file, with the substrate tapped by `vss` alone and every port labelled
in the top cell. Resistors that must fold are drawn as straight segments in series, and the
schematics write the same segments, shortened so that the extra contact heads leave each
total as it was.

| Leaf | Size | Drawn as |
|---|---|---|
| `tia_bias` | 51.3 by 36.1 um | `xmref` in the middle of the eight `xmk` fingers between dummies; `xmpdiode` and `xmpmirror` one 8 um finger each, side by side between dummies on `vdd`; `xr` one straight piece; `xrfn` six segments over the 1 pF MIM; start-up, inverters, pull-up stack and clamps in small rows at the edge |
| `tia_ref` | 55.3 by 31.8 um | `xmsource` five 8 um fingers between dummies; `xmreplica` one 5 um finger between dummies, drawn as the follower's fingers are; `xrhead` one straight piece; `xrfilter` ten segments beside the 2 pF MIM |
| `tia_buffer` | 35.7 by 8.1 um | `xmsink` two rows of 25 gate-line units facing each other on one `nbias` line, dummies at the ends; `xmfollow` ten fingers in one row; the two `pd` switches beside `in` and `out` |

![Layout of tia_bias](doc/plots/tia_bias_layout.png)

![Layout of tia_ref](doc/plots/tia_ref_layout.png)

![Layout of tia_buffer](doc/plots/tia_buffer_layout.png)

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
| `make layout` | `build/gds/CELL.gds` for every leaf with a script `layout/CELL.py`, which every sign-off run needs |
| `make ac CORNER=ss_hot` | one bench (`prbs`, `ac`, `noise`, `compression`, `dc`, `startup`, `loop`, `powerdown`, `wakeup`) at one corner, on the four extracted leaves |
| `make blocks CORNER=tt` | every block bench at one corner on the schematic, through `signoff sim benches/crossings.toml` |
| `make crossings` | every bench at the five corners and the ten crossings, on the schematic and on the four extracted leaves, then `doc/crossings.rst` (about 10 minutes on 8 cores) |
| `make modes` | the PRBS7 stream through a power-down at the five corners (about 4 minutes on 5 cores) |
| `make signoff` | the whole sign-off of the TIA, then the open items |
| `make plots` | the layout picture of every leaf and the tt eye and response in `doc/plots/` |
| `make datasheet-plots` | the datasheet's plots at the five corners on the four extracted leaves (about 3 minutes) |
| `make pole-zero` | the model bench at tt, then `doc/pole_zero.rst` and its map |
| `make sweeps` | the model over photodiode, supply and temperature with spot checks, then `doc/sweeps.rst` (about 1 minute) |
| `make prbs-stimulus` | `benches/prbs7.inc` and `benches/prbs7_long.inc`, generated by `python3 -m measure.prbs` |

`python3 scripts/parasitics.py` sets the wiring capacitance of `build/extracted/tia_core.spice`
(from `signoff extract signoff/tia_core.toml tia_core`) against the budgets of the error budget,
and with `--nets` totals the wiring of any nets of another extracted leaf.
`python3 scripts/compensation_loop.py inner|outer --corner CORNER` gives the margin of one
compensation loop inside the closed TIA on the schematic.

The Python packages are numpy, scipy, control (the model's state-space form), pytest and
matplotlib (for the plots only). The layout scripts and the layout pictures run under the
machine's `$PYTHON_EXE`, which has the `klayout` module (`make klayout-python` prints the one
the Makefile and CI use).

## Sign-off

The project needs the `signoff` command, which is the project's sign-off. `signoff run
signoff/tia.toml` runs every bench at the five corners and the mismatch samples on the four
extracted leaves, holds each figure to the specification's locked limits and to the project's
own power-down rows, and plants the faults listed in the configuration. `signoff run
signoff/tia_core.toml`, `signoff/tia_bias.toml`, `signoff/tia_ref.toml` and
`signoff/tia_buffer.toml` each check one drawn leaf alone: DRC, LVS, extraction and its own row. Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`,
which CI prints after every run.

CI runs `bash .ci/run`: it checks for the tools and the kit, installs the Python packages in a
fresh environment, runs `make test`, draws the leaves with `make layout`, runs `signoff run` on
every configuration in `signoff/`, and prints `signoff/pending`.
