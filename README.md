# Receive TIA for SKY130

This IP is the receive transimpedance amplifier of the SKY130 optical-link chip. A photodiode
current enters `in`, and a single-ended voltage leaves `out` for the limiting stage (150 fF).
It gives at least 71 dBohm and 150 MHz at every corner from 1.62 to 1.98 V and -40 to 125 C.
The core is a three-stage amplifier with reversed nested indirect compensation (RNIC) on
split-length NMOS input devices, with a `res_high_po` feedback resistor and a `cap_mim_m3_1`
shunt. A beta-multiplier bias, a replica reference and a source-follower buffer complete it.
An enable pin, `en`, powers the IP down when it is driven low, and an `en` left open runs it.
The IP is delivered as one drawn macro, `tia`, with a LEF abstract, and every figure below is
simulated on the flat netlist that Magic extracts from the macro.

## The macro

`tia` measures 138.5 by 113.7 um (15747 um2). Its four leaves take 8725 um2 of that (55 %),
and the rest holds the two supply rails, the left channel and the channel of shielded gate
lines above the core. The floorplan below is drawn to the placement in `build/gds/tia_open.gds`
(um, origin at the lower left of `tia_open`; `tia` adds the `in` strap 1 um below it).

```
 y=112.7 +=====================================================================+
         #  vdd rail (metal4, top edge)                                        |
 y=110.2 #                                   +--------------------------+      |
         #                                   | tia_bias                 |      |
  y=90.2 #  +-----------------------------+  | x=80.9 to 136.0          |      |
         #  | tia_ref                     |  | beta multiplier, 1 pF    |      |
         #  | x=12.1 to 70.6, upside down |  | nbias filter, ready      |      |
  y=58.4 #  +-----------------------------+  +--------------------------+      |
         #  channel: nbias and pbias between shields, ready, hold, pd, en -----|--> en (metal3)
  y=48.2 #  +-------------------------------+                                  |
         #  | tia_core                      |  +------------------------+      |
         #  | x=12.1 to 88.3                |  | tia_buffer             |------|--> out (metal2)
         #  | input pair, Rf, Cf    cout -->|  | x=90.6 to 132.6        |      |
     y=0 #--+--------------[in]-------------+--+------------------------+------+
                            ^ in (metal4)
  # = vss rail (metal4, left edge, x=1.5 to 3.5)
```

The core sits on the bottom edge, which faces the input pad, so `fb` and `inn` leave it side by
side and the strap that joins them in `tia` is 2.4 um long. `cout` runs about 4 um from Cc1's top
plate into the buffer. The `vss` rail on the left edge and the `vdd` rail on the top edge are
metal4, so metal5 stays free for the chip's power grid, which can cross the macro and drop its
vias onto them. The pins below are read from `build/lef/tia.lef` (`make lef`), in the drawing's
coordinates. The abstract's lower left corner is (0, -1), which its `ORIGIN 0 1` records, and
everything else is under obstructions on every layer up to metal4.

| Pin | Layer | Edge | Rectangle (um) |
|---|---|---|---|
| `in` | metal4 | bottom | (70.265, -1.000) to (72.675, 0.100) |
| `out` | metal2 | right | (131.000, 11.510) to (138.475, 12.010) |
| `en` | metal3 | right | (80.175, 56.340) to (138.475, 56.740) |
| `vdd` | metal4 | top | (0.000, 110.715) to (138.475, 112.715) |
| `vss` | metal4 | left rail, reaching the bottom edge | (1.500, -1.000) to (3.500, 110.215) |

![Layout of tia](doc/plots/tia_layout.png)

`signoff run signoff/tia_macro.toml` checks the drawn `tia` with DRC in the KLayout deck and in
Magic, LVS in netgen, the abstract against the drawing, and one row of the project's own on the
extracted `tia` alone. Its results, from runs of 2026-12-25 on the extracted macro:

| Check or row | Limit | Result |
|---|---|---|
| DRC, KLayout deck and Magic | no errors | none |
| LVS | match | match |
| lef (size, pins on their own nets, metal covered) | pass | pass |
| macro_bw (200 fF photodiode, 150 fF load) | at least 150 MHz | 343.4 MHz at tt, 254.3 MHz at ss_hot |
| Planted fault: the `nbias` drop to the buffer left open | caught | caught by LVS |

## Circuit

```
                   Cf 94 fF (cap_mim_m3_1)
               +---------||---------+
               |  Rf 5.7 kohm (res_high_po)
               +-------/\/\/\-------+
               |                    |
 photodiode    |   +------------+   |   +------------+
 cathode ---->-+---| inn        |   +---| in         |
   (in)            |  tia_core  |-------| tia_buffer |---> out (150 fF)
        vref ----->| inp   cout |       +------------+
                   +------------+             ^
   +-----------+     ^     ^ nbias, pbias     | nbias, ready, hold, pd
   | tia_bias  |-----+-----+------------------+
   | beta mult.|---> tia_ref ---> vref (RC filtered, bypassed until ready)
   | ready     |
   +-----------+
         ^
        en (weak pull-up inside)
```

The photodiode's anode goes to `vss`, so photocurrent leaves `in` and the output rises with
light from a dark level near 0.24 V.

With `en` low, `tia_bias` holds `pbias` at `vdd` and its own loop and `nbias` at `vss`, so
every current source is off, and its start-up branch is switched off and held. `tia_buffer`
holds the core output and `out` at `vss`. When `en` rises after being low for 20 ns or more
(the shortest low time of the datasheet), the bias starts as on a supply ramp, while `out`
stays held at `vss` and apart from the follower. A detector in `tia_bias` compares five units
of the filtered `nbias` with four units of `pbias` and raises `ready` through a Schmitt trigger
once `nbias` carries about 80 % of its final current, no later than the wake-up time of the
datasheet's Power-down table. Until then a PMOS across the reference filter charges `vref`
directly, and the loop settles `cout` at its dark or lit level behind the open output switch.
At `ready` the bypass opens and the switch joins `out` to the follower, which already sits at
its final level.

## Results

Every figure below is from `signoff run signoff/tia.toml` of 2026-12-25, in which every bench
simulates the flat netlist that Magic extracted from the drawn `tia_open` (the run's
`cells.spice` holds that one subcircuit and no schematic). The tt column is the typical
corner (1.8 V, 27 C). The worst column is the worst of the five corners of the specification.

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| eye_typical, eye (PRBS7, 20 and 60 uA) | at least 70 % | 99.8 % | 99.75 % (ff_hot, 60 uA) |
| zt (200 fF) | at least 71 dBohm | 73.5 dBohm | 72.0 dBohm (ff_cold) |
| bw (200 fF) | at least 150 MHz | 343 MHz | 254 MHz (ss_hot) |
| peaking (100 to 300 fF) | at most 2 dB | 0.35 dB | 0.61 dB (ff_hot, 300 fF) |
| noise (1 to 200 MHz, 200 fF) | at most 90 nA | 36.0 nA | 42.3 nA (ff_hot) |
| compression (60 uA, ss_cold) | at most 1 dB | | -0.22 dB (ss_cold) |
| compression_mismatch (16 samples) | at most 1 dB | | -0.19 dB (ss_cold) |
| power (tt) | at most 10 mW | 2.88 mW | |
| startup | at most 2 us | 0 us | 0.27 us (ff_cold) |
| stability (100 to 300 fF) | at least 45 deg | 60.8 deg | 55.9 deg (ff_hot, 300 fF) |
| gbw (ss_cold, ss_hot) | at least 250 MHz | | 1250 MHz (ss_cold) |
| model_bw (model against transistors) | at most 15 % | 0.08 % | 0.14 % (ff_hot) |
| pz (tt) | at most 15 % | 100 %, missed: ngspice `.pz` leaves roots unpaired | |
| bw_stretch | at least 250 MHz | 343 MHz | 254 MHz (ss_hot) |
| noise_stretch | at most 60 nA | 36.0 nA | 42.3 nA (ff_hot) |
| offset (30 samples, reported) | none | 28.9 mV mean, 25.3 mV 3 sigma | |
| area of `tia_core` (reported) | none | 3674 um2 (76.2 by 48.2 um) | |
| pd_current_typical, pd_current (`en` low) | at most 1 uA at tt, 25 uA everywhere | 0.18 uA | 0.64 uA (ff_hot) |
| pd_out (`en` low) | at most 50 mV | 0.00002 mV | 0.0015 mV (ff_hot) |
| wakeup (1 ns and 1 us `en` edges) | at most 2 us | 1.06 us | 1.38 us (ss_cold, 1 us) |
| wakeup_pulse (`en` low for 20 ns, 200 ns, 2 us) | at most 2 us | 1.03 us | 1.32 us (ss_cold, 2 us) |
| wakeup_ramp (`en` low through the supply ramp) | at most 2 us | 1.03 us | 1.32 us (ss_cold) |
| wakeup_light (60 uA of dc light), wakeup_light_on | at most 2 us, on | 1.03 us, on | 1.32 us (ss_cold), on everywhere |
| wakeup_excursion, wakeup_pulse_excursion, wakeup_ramp_excursion | at most 50 mV | 9.7, 9.8, 9.6 mV | 16.2 mV (ff_hot, 1 ns), 16.7 mV (ff_hot, 200 ns), 16.4 mV (ff_hot) |
| wakeup_light_excursion | at most 50 mV | 12.9 mV | 18.9 mV (ff_hot) |
| startup_open (`en` left open) | at most 2 us | 0 us | 0.47 us (ff_cold) |

A start-up figure of 0 us means the bias was up before the supply reached 1.62 V. The verdict
of that run is SIGNOFF OPEN, because the pz row is missed (see below). The open items are
listed in `signoff/pending`. The offset is almost all systematic: the follower runs at twice
the drain-source voltage of its diode-connected replica, and drain-induced barrier lowering of
the 0.15 um devices puts the dark output about 30 mV above the replica's level. The 30
mismatch samples keep their seeds, but the flat netlist lists its devices in another order, so
each seed now draws a different set. On four extracted leaves the same seeds gave 18.9 mV
3 sigma, and the two sets together give 22.1 mV over 60 samples (`signoff sim` of the `dc`
bench with 30 samples on both netlists, 2026-12-25).

The bandwidth stretch is met at every corner. The triode halves of the input devices now have
minimum length, because their conductance over Cc1 sets the GBW. A long triode half conducts
in proportion to mobility, so its GBW grew at the cold corners while the first non-dominant
pole pair (stages 2 and 3) did not, and the fast cold crossings then limited the phase margin.
Stage 2 runs at 180 uA to lift that pair, Cc1 rose to 365 fF and Cf fell to 94 fF. Six
attempts, the kept design among them, are recorded in `doc/notes/bw-stretch-attempts/`, and the
error budget's "Bandwidth at 250 MHz" gives the analysis. The compensation branches' own
margins fell to 38.7 degrees (Cc1 branch) and 42.4 degrees (Cc2 branch) at their worst
crossing, from 70 and 46 degrees, while the TIA's own loop holds at least 51.8 degrees at every
crossing on the extracted macro (`make crossings`).

The rows from pd_current down are the project's own, for the power-down mode, which the
specification does not ask for. Every bench of the specification's rows ties `en` to `vdd`.
Wake-up is timed from `en` crossing half of `vdd` to the last entry of `out` into 5 mV of its
final level. The excursion is how far `out` rises above that level on the way. A wake-up or
start-up counts only if the IP is on at the end of the run. The `wakeup` and `startup` decks
carry a twin with `en` tied high and end with a 10 uA, 200 ns light pulse on both. The IP is
on when its final `out` lies within 5 mV of the twin's, its step within 10 % of the twin's, and
the twin's step at least the specification's transimpedance. Otherwise the start-up bench
gives no figure, and the wake-up bench prints only `wakeup_on = 0`, so the time and excursion
rows have no value and fail.

Five planted circuit faults are caught. Cc1 returned to `fbr` fails the stability row at every
corner, Rf sized at l=13.55 fails the zt row at every corner, and the start-up branch left
ungated draws about 1.7 mA in power-down at tt against the 1 uA of the pd_current_typical row.
The wake-up released by `pd` alone (`ready` driven from `pd`, so the output switch, the output
hold and the filter bypass follow `en` while `nbias` is still charging) fails the
wakeup_light_excursion row, and `ready` stuck at its not-ready level fails the wakeup_light_on
row through the twin check. Each patches the schematic and the drawing alike, so LVS still
matches and the simulation sees the slip.

Each leaf also has its own analog configuration, which checks DRC in the KLayout deck and in
Magic, LVS in netgen, and one row on that leaf alone on its extracted netlist. All four end
SIGNOFF PASS in runs of the same day:

| Configuration | Row | Limit | Worst corner | Area |
|---|---|---|---|---|
| `signoff/tia_core.toml` | gbw_core | at least 250 MHz | 1291 MHz (ss_cold) | 3674 um2 |
| `signoff/tia_bias.toml` | bias_startup | at most 2 us | 0.22 us (ff_cold) | 2850 um2 |
| `signoff/tia_ref.toml` | ref_sink_margin | at least 50 mV | 88.8 mV (ff_hot) | 1860 um2 |
| `signoff/tia_buffer.toml` | buffer_bw | at least 2 GHz | 2.33 GHz (ss_hot) | 341 um2 |

The buffer's bandwidth fell from 3.24 GHz when the output switch joined the follower's path
(about 110 ohm at ss_hot into 150 fF).
The core's planted fault (one input finger on the wrong drain) and the bias cell's (one `xmk`
finger with its source on `vss`) are both caught by LVS.

`make modes` runs a 60 uA PRBS7 stream through `en` falling at 1 us and rising at 2 us, and
measures the eye on the first whole pattern 2 us or more after `en` rises (`signoff sim
benches/modes.toml prbs_toggle` at the five corners, 2026-12-25, extracted macro). The
results are in the datasheet's power-down section.

The [datasheet](doc/datasheet.rst) gives the IP's pins, operating conditions and
characteristics over the corners, with plots.

## Model

`python3 -m model.bench` is the `model` bench of the sign-off. At each corner it runs an
operating point of the same netlists, reads every transistor's gm, gds, gmbs and charge
derivatives, every resistor and capacitor (the extracted wiring included), and builds the
nodal equations of the whole TIA (`model/tia.py`, `model/smallsignal.py`). Each element's
block and role come from its nets as the flat extraction of `tia_open` names them (`xcore_o1`,
`xbias_ncore`), so the model reads the schematic over four leaves and the flat macro alike.
It compares the model's bandwidth with the transistors' `.ac` in the same run (0.05 to 0.14 %
over the five corners on the extracted macro), and gives the loop gain by Tian's method, the
phase margin, the GBW and a white-noise estimate. At tt it also runs ngspice `.pz` on two netlists of the same operating point, the
transistors and a linear netlist that the model writes from its own equations
(`model/linear.py`, 108 unknowns on the macro), and pairs the roots below 3 GBW. A root
without a partner counts as 100 %. On the transistors `.pz` runs to its end but returns 1877
roots below 3 GBW that have no partner in the model, and on the linear netlist it gives up at
its iteration limit and leaves 13 unpaired. The pz row therefore reads 100 % and stays open as
out of reach after seven recorded attempts (design note "ngspice .pz misses roots of the whole
TIA"). On the transistors the dominant closed-loop pair pairs within 0.9 % (315.2 MHz in the
model, 318.0 MHz from `.pz`) and the zero near 1.54 GHz within 0.3 %, but the inner-loop pair
now pairs with a root at 2383 MHz against the model's 1743 MHz, where the four extracted leaves
had given 1727 against 1773 MHz (`make pole-zero`, 2026-12-25, extracted macro).

The [pole-zero table](doc/pole_zero.rst) lists each root below 3 GBW at tt with the nodes that
hold its energy, the parts it is most sensitive to and the nearest root of the other kind. The
[model sweeps](doc/sweeps.rst) cover photodiode capacitance (50 to 500 fF), supply (1.62 to
1.98 V) and temperature (-40 to 125 C) at each corner, with transistor spot checks. Both are
generated, by `make pole-zero` and `make sweeps`. On the extracted macro two sweep points miss
the phase margin row, both with a 50 fF photodiode at ss_cold and 1.89 or 1.98 V, below the
specified 100 fF: the inner compensation loop's resonance lifts the loop gain back through
unity near 1.5 GHz (32.1 degrees at 1.98 V on the transistors). At 100 fF it stays 1.0 dB
below unity. This is listed in `signoff/pending` and in the design note "Inner-loop resonance
crosses unity with a 50 fF photodiode".

The same rows at the ten crossings outside CI (slow devices with low passives, fast devices
with high passives, fast devices at 1.62 V and 125 C, and the skewed corners), on the schematic
and on the extracted macro, are in [the corner and crossing table](doc/crossings.rst). The
worst figures on the extracted macro there are 71.65 dBohm, 246.6 MHz, 0.79 dB, 43.5 nA and
51.8 degrees, and for power-down 0.64 uA, a wake-up of 1.38 us (ff at 1.62 V and 125 C,
passives high), an excursion of 20.6 mV (with 60 uA of light) and a start-up with `en` open of
0.73 us. The bandwidth stretch is missed at one crossing, fast devices with high passives at
125 C (246.6 MHz), which is listed in `signoff/pending`. Bandwidth binds only at the five
corners. On the schematic, which carries no wiring, the PRBS7 runs at 60 uA stop at ss_cold
and at ss with low passives at 125 C with ngspice's "time step too small", so the table marks
those two entries failed (design note "Schematic eye runs stop with a time step too small").

![Eye at tt](doc/plots/eye_tt.png)

![Transimpedance at tt](doc/plots/zt_tt.png)

The eye and the response were drawn by `make plots` from `signoff sim` runs at tt on the
extracted macro.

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
| `tia_bias` | 55.0 by 51.8 um | `xmref` in the middle of the eight `xmk` fingers between dummies; `xmpdiode` and `xmpmirror` one 8 um finger each, side by side between dummies on `vdd`; `xr` one straight piece; `xrfn` six segments over the 1 pF MIM; start-up, inverters, pull-up stack and clamps in small rows at the edge; the detector's four `pbias` and five `nbias` units, its Schmitt trigger and the `ready` logic in rows of their own |
| `tia_ref` | 58.5 by 31.8 um | `xmsource` five 8 um fingers between dummies; `xmreplica` one 5 um finger between dummies, drawn as the follower's fingers are; `xrhead` one straight piece; `xrfilter` ten segments beside the 2 pF MIM; the filter bypass and its half-size dummy in an n-well of their own on `vraw` |
| `tia_buffer` | 42.0 by 8.1 um | `xmsink` two rows of 25 gate-line units facing each other on one `nbias` line, dummies at the ends; `xmfollow` ten fingers in one row; the output switch `xmconnect` between the follower and `out`; the holds on `in` and `out` beside them |

![Layout of tia_bias](doc/plots/tia_bias_layout.png)

![Layout of tia_ref](doc/plots/tia_ref_layout.png)

![Layout of tia_buffer](doc/plots/tia_buffer_layout.png)

### The macro

`layout/tia_open.py` places the four leaf drawings as subcells and draws only straight metal
between them. `layout/tia.py` adds the strap that joins `fb` and `inn` under the bottom edge and
labels it `in`, and `make lef` writes the abstract `build/lef/tia.lef` from `build/gds/tia.gds`
with Magic. The core sits on the bottom edge, which faces the input pad, with the buffer on its
right. The reference (drawn upside down, so `vref` faces the core) and the bias cell sit above
a channel of tracks over the core.

| Net | Route |
|---|---|
| `in` | `fb` and `inn` leave the core's bottom edge 0.6 um apart, joined in `tia` by a 2.4 um strap |
| `cout` | metal4 from Cc1's top plate to a via stack beside the buffer, about 4 um in all |
| `vref` | metal4 from the reference's plate down the left channel to `inp`, clear of `cout` and `out` |
| `nbias`, `pbias` | one line each from the bias through the channel to every user, with `vss` or `vdd` shields on both sides |
| `ready`, `hold`, `pd` | from the bias through the channel to the reference's left edge and the buffer's top edge |
| `en`, `out` | along the channel and from the buffer to the right edge |
| `vdd`, `vss` | metal4 rails along the top and left edges, tapped into each leaf's own rails |

The substrate is tapped by `vss` alone. The floorplan, the size and the pins are under "The
macro" above. The error budget's "Wiring between the leaves" sets the extracted wiring of every
net between the leaves against the estimate that it replaced. `make lef` runs after `make
layout` and before any sign-off of the macro.

## Blocks

| Cell | Ports | Contents |
|---|---|---|
| `tia` | `in out en vdd vss` | `tia_open` with `fb` and `inn` joined at `in` |
| `tia_open` | `fb inn out en vdd vss` | the four leaves, drawn as one macro with the wiring between them |
| `tia_core` | `inn inp fb cout nbias pbias vdd vss` | amplifier, Cc1 with Rc1, Cc2 with Rc2, Rf, Cf (drawn) |
| `tia_bias` | `en nbias pbias ready hold pd vdd vss` | beta multiplier with start-up, RC filter on `nbias`, `en` pull-up, inverters and power-down clamps, wake-up detector with its Schmitt trigger, `ready` and `hold` |
| `tia_ref` | `vref nbias pbias ready hold vdd vss` | follower replica on a headroom resistor, RC filter, filter bypass until `ready` |
| `tia_buffer` | `in out nbias ready hold pd vdd vss` | NMOS source follower with a 50-unit sink, output switch closed by `ready`, holds on `in` (power-down) and `out` (until `ready`) |

Every current source mirrors one of two gate lines. An NMOS of w=2 l=0.5 on `nbias`, or a
PMOS of w=8 l=0.5 on `pbias`, carries 10 uA at tt. The cells are in `cells/`, the benches in
`benches/`, and the block benches (one per leaf, with ideal gate lines) in `benches/blocks/`.
The error budget is in `doc/error_budget.rst`, the review table in `doc/design_review.rst` and
the design notes in `doc/notes/`.

Every bench instantiates `tia_open` with `fb` and `inn` joined in the deck
(`x1 in in out en vdd 0 tia_open`), and probes inner nets by `x1.<net>` or `x1.<leaf>.<net>`.
signoff renames such a path for the flat macro (`x1.xbias.start` to `x1.xbias_start`) only below
a cell that the deck instantiates itself, so a path through the `tia` wrapper would name no node.
The post command fails when a probed net or source is absent from the run's `run.sp` and
`cells.spice`, and names it. Benches that read devices by name (`@m.x1.xcore...`) run with
`--schematic` only, because extraction renumbers the devices.

## Getting started

The machine needs `python3` with its venv module, ngspice, Magic, netgen, KLayout with its
Python module, the SKY130 kit (sky130A) and the `signoff` command. On Debian the venv module
comes with the `python3-venv` package (`python3.13-venv` for Debian's Python 3.13), which
`.ci/run` installs when `python3 -m venv` fails. Then two commands set up and run everything
from a fresh clone:

```
make setup eye     # install the Python packages, run the PRBS7 eye at tt, draw build/plots/eye_tt.png
make setup test    # install the Python packages and run the measurement tests
```

`make setup` creates a virtual environment in `build/venv` and installs `requirements.txt`
into it, because Debian's own Python refuses `pip install` outside one (PEP 668). It installs
again only when `requirements.txt` is newer than `build/venv/installed`, and every target that
runs Python sets itself up the same way. The Makefile puts `build/venv/bin` first on `PATH`, so
the `python3` of signoff's post-scripts and command benches is the environment's when you run
them through make. Activate it (`. build/venv/bin/activate`) before you call `signoff` or
`pytest` yourself.

Beyond a `PATH` that reaches the tools in `/usr/local/bin`, three variables matter, and each
may be left unset:

| Variable | Used for | When unset |
|---|---|---|
| `PDK_ROOT` | the kit, for signoff and the kit check of `.ci/run` | `/opt/pdk` |
| `PYTHON_EXE` | the Python with the `klayout` module, for the layout scripts and pictures | `/opt/eda/bin/python` |
| `HOME` | the caches and settings of pip, matplotlib and the other tools | `build/home`, also when empty |

Other targets:

| Target | What it runs |
|---|---|
| `make layout` | `build/gds/CELL.gds` for every leaf with a script `layout/CELL.py`, then `tia_open` and `tia`, which every sign-off run needs |
| `make lef` | `build/lef/tia.lef`, the macro's abstract, from `build/gds/tia.gds` with Magic |
| `make ac CORNER=ss_hot` | one bench (`prbs`, `ac`, `noise`, `compression`, `dc`, `startup`, `loop`, `powerdown`, `wakeup`) at one corner, on the extracted macro |
| `make blocks CORNER=tt` | every block bench at one corner on the schematic, through `signoff sim benches/crossings.toml` |
| `make crossings` | every bench at the five corners and the ten crossings, on the schematic and on the extracted macro, then `doc/crossings.rst` (about 28 minutes on 8 cores) |
| `make modes` | the PRBS7 stream through a power-down at the five corners (about 4 minutes on 5 cores) |
| `make characterise` | supply rejection and overload at the five corners, then the datasheet's two tables (about 5 minutes on 2 cores) |
| `make signoff` | the whole sign-off of the TIA, then the open items |
| `make plots` | the layout picture of every leaf and of `tia`, and the tt eye and response in `doc/plots/` |
| `make datasheet-plots` | the datasheet's plots at the five corners on the extracted macro (about 4 minutes) |
| `make pole-zero` | the model bench at tt, then `doc/pole_zero.rst` and its map |
| `make sweeps` | the model over photodiode, supply and temperature with spot checks, then `doc/sweeps.rst` (about 1 minute) |
| `make prbs-stimulus` | `benches/prbs7.inc` and `benches/prbs7_long.inc`, generated by `python3 -m measure.prbs` |

`python3 scripts/parasitics.py` sets the wiring capacitance of `build/extracted/tia_core.spice`
(from `signoff extract signoff/tia_core.toml tia_core`) against the budgets of the error budget,
and with `--nets` totals the wiring of any nets of another extracted leaf. Given the flat
`tia_open`, it reads the core's inner nets by their flat names (`xcore_o1`), with the wiring
between the blocks included.
`python3 scripts/compensation_loop.py inner|outer --corner CORNER` gives the margin of one
compensation loop inside the closed TIA on the schematic.

The Python packages are numpy, scipy, control (the model's state-space form), pytest and
matplotlib (for the plots only). The layout scripts and the layout pictures run under
`$PYTHON_EXE` instead, which has the `klayout` module (`make klayout-python` prints the one the
Makefile and CI use). `scripts/xor_gds.py` compares two drawings of a cell layer by layer
under the same Python, and exits non-zero on any difference in shapes or labels.

## Sign-off

The project needs the `signoff` command, which is the project's sign-off. `signoff run
signoff/tia.toml` runs every bench at the five corners and the mismatch samples on the
extracted macro, holds each figure to the specification's locked limits and to the project's
own power-down rows, and plants the faults listed in the configuration. `signoff run
signoff/tia_core.toml`, `signoff/tia_bias.toml`, `signoff/tia_ref.toml` and
`signoff/tia_buffer.toml` each check one drawn leaf alone: DRC, LVS, extraction and its own row.
`signoff run signoff/tia_macro.toml` checks the drawn `tia` in the same way, with its abstract
and the bandwidth of the extracted macro at every corner (at least 150 MHz with a 200 fF
photodiode, 254.3 MHz at ss_hot), and plants an `nbias` drop left open in the macro, which LVS
catches. Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`,
which CI prints after every run.

CI runs `bash .ci/run`: it checks for the tools and the kit, installs the Python packages with
`make setup`, runs `make test`, draws the leaves and the macro with `make layout`, writes the
abstract with `make lef`, runs `signoff run` on
every configuration in `signoff/`, and prints `signoff/pending`.
