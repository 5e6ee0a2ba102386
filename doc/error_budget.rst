Error budget
============

The budget below follows the plan's targets and puts beside each one the figure measured on
the block benches and, where the row is judged on the whole circuit, the figure of the sign-off
run. The design targets are the margins that the corners had to hold before the core was
drawn: noise 75 nA, bandwidth 175 MHz, peaking 1.5 dB and phase margin 50 degrees at every
corner and crossing, the stage-1 tail 50 mV out of triode at ss_cold, and Zt 0.5 dB over its
row everywhere.

The runs named here are:

* **core bench**: ``signoff sim benches/crossings.toml block_core --corner tt --schematic``, the
  core in closed loop with ideal 10 uA gate-line units and an ideal 1.0 V reference. Schematic.
* **buffer, ref and bias benches**: ``block_buffer``, ``block_ref``, ``block_bias`` and
  ``block_startup`` through the same command. Schematic.
* **slew bench**: ``block_slew`` at tt and ss_cold, the whole TIA at its dark operating point.
  Schematic, because it reads the core's devices by name.
* **noise breakdown**: ``block_noise_breakdown`` followed by ``python3 scripts/noise_shares.py``.
  Schematic, for the same reason.
* **sign-off run**: ``signoff run signoff/tia.toml`` of 2026-12-25, all five corners, with all
  four leaves extracted.
* **crossings**: ``make crossings`` of 2026-12-25, the five corners and ten crossings, on the
  schematic and on the four extracted leaves (``doc/crossings.rst``).
* **extraction**: ``signoff extract signoff/CELL.toml CELL`` followed by
  ``python3 scripts/parasitics.py``.

Transimpedance
--------------

Midband Zt is Rf times the buffer gain times T0/(1 + T0). Rf is 5.7 kohm typical in
``res_high_po`` (w=1.41, l=23.55), so the low resistor corner (0.83 of typical) still gives
71.5 dBohm with a follower gain of 0.8.

============================== ================ ==========================================
Item                           Plan target      Measured
============================== ================ ==========================================
Zt at ``cout``, 200 fF         75.1 dBohm       75.11 dBohm (core bench)
Buffer gain at 1.0 V in        0.80             0.843 (buffer bench)
Zt at ``out``, tt              about 73.6 dBohm 73.53 dBohm (sign-off run, extracted)
Zt at ``out``, ff_cold         71.5 dBohm       72.01 dBohm (sign-off run, extracted)
Zt, worst crossing             71.5 dBohm       71.65 dBohm, ss with low passives, -40 C
                                                (crossings, extracted)
============================== ================ ==========================================

Bandwidth and damping
---------------------

The closed loop is second order, and its damping never falls below sqrt(Cf / CT). Cf is 108 fF
(``cap_mim_m3_1`` 7.2 um square). Peaking was at most 0.7 dB with the first Cf of 120 fF, so Cf
was cut until the worst crossing reached about 1.2 dB, which raised the bandwidth where the
passives run high. The open-loop gain-bandwidth is about k gm1 / (2 pi Cc1) with Cc1 of
300 fF and a pair transconductance of about 2 mS.

============================== ================ ==========================================
Item                           Plan target      Measured
============================== ================ ==========================================
Open-loop GBW, tt              1 GHz            1263 MHz (core bench), 1220 MHz (crossings,
                                                extracted, read at a gain of 10)
Open-loop GBW, slow corners    650 to 740 MHz   1166 MHz ss_cold, 959 MHz ss_hot (sign-off
                                                run, extracted)
Loop phase margin, 200 fF, tt  53 degrees       71.3 degrees at 361 MHz (core bench), 63.3
                                                degrees (sign-off run, extracted)
Loop phase margin, worst       50 degrees       56.0 degrees ff_hot, 300 fF (sign-off run);
                                                51.9 degrees at ss with low passives, -40 C,
                                                300 fF (crossings, extracted)
Cc1 branch loop margin         none             46 degrees or more at 0.7 to 1.5 GHz
                                                (``scripts/compensation_loop.py outer``,
                                                every corner and crossing, schematic)
Cc2 branch loop margin         none             70 degrees or more (same script, ``inner``)
Bandwidth at ``cout``, 200 fF  205 MHz          296 MHz (core bench)
Bandwidth at ``out``, 200 fF   175 MHz          292 MHz tt, 213 MHz ss_hot (sign-off run);
                                                206 MHz ff with high passives, 125 C
                                                (crossings, extracted)
============================== ================ ==========================================

The plan asks for effective non-dominant poles at 3 GBW or more. The pole-zero table of the
model (``make pole-zero``, tt, four extracted leaves) places the amplifier's first
non-dominant pair at 1429 MHz (1.16 GBW, damping 0.40) with the split-node zero at 1313 MHz
beside it, and the next pair at 3638 MHz (3.0 GBW). The zero takes most of the first pair's
phase, so the loop keeps 56 degrees or more at every corner. The margins of both compensation branches are also
read, each broken at its return to the split node inside the closed TIA.

Peaking
-------

============================== ================ ==========================================
Item                           Plan target      Measured
============================== ================ ==========================================
Peaking at ``cout``, 300 fF    1.0 dB           0.50 dB (core bench)
Peaking at ``out``, 300 fF, tt 1.0 dB           0.57 dB (sign-off run, extracted)
Peaking, worst                 1.5 dB           0.93 dB ff_hot at 300 fF (sign-off run);
                                                1.15 dB ff at 1.62 V, 125 C, low passives,
                                                300 fF (crossings, extracted)
============================== ================ ==========================================

Noise
-----

The noise is 44.6 nA at tt and 53.8 nA at ff_hot (sign-off run, extracted), and 56.2 nA at the
worst crossing (ff at 1.62 V, 125 C, low passives, extracted). That meets the 60 nA stretch row
at every corner. The first cut gave 84.2 nA at ff_hot, and three changes brought it down. The
input pair now carries 400 uA in a wider saturated half (w=60) over a shorter triode half
(l=0.5), which doubles the pair's transconductance and cuts the triode halves' gate area on
``inn`` from about 200 fF to 120 fF. The mirror's share falls with the pair's larger gm. An RC
filter of 100 kohm and 1 pF on ``nbias`` removes the bias core's reference device, which reached
the output through every NMOS source.

The noise breakdown at ff_hot (schematic) gives Rf 29.8 %, the triode halves 30.3 %, the PMOS
mirror 20.8 %, the stage-2 sink 4.7 %, the follower 3.4 % and the saturated halves under 3 %.
Rf's 4kT/Rf is now the largest single term, and it cannot fall without a larger Rf, which the
Zt margin at the low resistor corner does not allow. The reference filter leaves 24.6 uV rms on
``vref`` (ref bench). ``pbias`` stays unfiltered (see the note on the gate-line filter).

Slew at ss_cold
---------------

A 60 uA edge moves ``cout`` by about 0.38 V at ss_cold. Stage 1 must keep I_tail / Cc1, and
stage 3 must keep (I3 - 60 uA) / C_cout, at 0.35 V/ns or more. C_cout is Cc1, Cf, the buffer
gate, the wire load and the stage-3 devices' drains (read from replicas in the slew bench). The
bench takes Cc1 and Cf from the kit's models at each corner, so both are about 13 % larger at
ss_cold, where the capacitors run high.

============================== ================ ==========================================
Item                           Plan target      Measured (slew bench)
============================== ================ ==========================================
I_tail / Cc1, tt               0.35 V/ns        1.17 V/ns (tail 357 uA, Cc1 305 fF)
I_tail / Cc1, ss_cold          0.35 V/ns        0.75 V/ns (tail 259 uA, Cc1 345 fF)
(I3 - 60 uA) / C_cout, tt      0.35 V/ns        0.71 V/ns (I3 490 uA, C_cout 605 fF)
(I3 - 60 uA) / C_cout, ss_cold 0.35 V/ns        0.43 V/ns (I3 348 uA, C_cout 673 fF)
============================== ================ ==========================================

The eye at 60 uA stays at 99.8 % at ss_cold (sign-off run, extracted).

Headroom at ss_cold
-------------------

The dark core output sits at ``vref`` and a 60 uA photocurrent lifts it by Rf times 60 uA. The
headroom resistor of the reference is 12 squares, 2 more than in the first cut, which lifts
``vref`` by about 30 mV and with it the tail of the input pair.

=================================== ============== ==========================================
Item                                Plan target    Measured
=================================== ============== ==========================================
``vref`` with ``tia_bias``          about 1.02 V   0.997 V (slew bench)
Buffer output, dark                 about 0.2 V    0.187 V (slew bench)
Buffer sink margin over Vdsat       50 mV          90.9 mV (ref bench, with ``tia_bias``)
Stage-1 tail, Vds over Vdsat        50 mV          64 mV (157 mV against 93 mV, slew bench)
``cout`` top at 60 uA               1.40 V         about 1.38 V (vref plus 60 uA times 6.3 kohm)
Stage-3 source ceiling              1.47 V         1.516 V (slew bench)
Margin under the ceiling            50 mV          about 135 mV
Compression at 60 uA                0.3 dB         -0.22 dB, 16 mismatch samples -0.29 to
                                                   -0.18 dB (sign-off run, extracted)
=================================== ============== ==========================================

The tail margin is 62 mV at tt and falls to 29 mV at fast devices with low passives at 1.62 V
and 125 C, where the gate line's own Vdsat rises to 186 mV (crossings, schematic). Every row
holds there. The buffer sink keeps 89 mV or more over its Vdsat at every corner and crossing
(ref bench with ``tia_bias``, crossings).
The compression figure is negative because the large-signal gain is slightly higher than the
small-signal one, which the follower's body effect causes.

Power
-----

=================================== ============== ==========================================
Item                                Plan target    Measured
=================================== ============== ==========================================
Core supply current                 950 uA         943 uA (core bench)
Bias block                          60 uA          64.1 uA, 40 uA of it the wake-up detector (bias bench)
Reference                           60 uA          48.7 uA (ref bench)
Buffer sink                         500 uA         457 uA (buffer bench)
Power, tt                           2.9 mW         2.73 mW (sign-off run, dark transient)
=================================== ============== ==========================================

Power-down
----------

With ``en`` driven low, the supply current is the pull-up on ``en`` plus leakage. The pull-up
is a stack of three PMOS of w=0.42 l=20 (0.18 uA at tt), and leakage is led by the 400 um
stage-3 source, whose gate the clamp holds at ``vdd`` and whose drain the buffer's switch holds
at ``vss``, and at ff_hot by the five ``nbias`` units of the wake-up detector, whose drain sits at
``vdd`` while the detector is reset.

When ``en`` rises, ``out`` stays held at ``vss`` and apart from the follower until ``ready``.
The detector raises ``ready`` once the filtered ``nbias`` carries about 80 % of the bias core's
current (0.6 to 1.05 us after ``en``, the filter's own lag). By then the bypass has charged the
reference filter and the loop has settled ``cout`` at its dark or lit level behind the open
switch, so the wake-up ends about 0.1 to 0.3 us after ``ready``, as the sinks follow ``nbias``
over its last 20 %. The excursion is the step of the sinks' last 20 % on the follower's
gate-source voltage, plus the switch closing. The figures are from ``signoff sim
signoff/tia.toml wakeup startup powerdown loop noise --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
--samples 0`` of 2026-12-25 (four extracted leaves).

=================================== ============== ==========================================
Item                                Bound          Measured
=================================== ============== ==========================================
Supply current, tt                  1 uA           0.18 uA
Supply current, every corner        25 uA          0.64 uA (ff_hot)
``out`` from ``vss``                50 mV          0.002 mV (ff_hot)
Wake-up, every case and corner      2 us           1.33 us (ss_cold, 1 us ``en`` edge)
Wake-up excursion, every case       50 mV          25.3 mV (ff_hot, 60 uA of light)
=================================== ============== ==========================================

Offset
------

The untrimmed output offset is taken at ``out`` against the replica's source in ``tia_ref``,
the level the dark output is designed to rest at, once the dark output has settled (from 8 to
16 us after the supply ramp). Over the 30 fixed-seed samples of the sign-off run at tt it is
30.7 mV mean and 21.5 mV 3 sigma (four extracted leaves). The mean is systematic. The follower
runs at a drain-source voltage of 1.56 V and its diode-connected replica at 0.79 V, and
drain-induced barrier lowering of the 0.15 um devices lowers the follower's Vgs by about 32 mV
against the replica's (0.758 against 0.789 V at tt, schematic), while the core's own input
offset is 0.03 mV. The systematic part raises the dark level and the sink's margin, and takes
as much from the top of the swing, which the compression row covers. The input pair's offset
appears at ``cout`` with a gain of one, because Rf carries no dark current, and the follower's
threshold appears at ``out`` against the replica's.

A Pelgrom estimate, with the kit's mismatch coefficients of 3.36 mV um (``nfet_01v8``) and
5.86 mV um (``pfet_01v8``) for one device's threshold, gives the spread below. The composite
input device passes a threshold step of its saturated half with a weight of
g_lin / (g_lin + gm_lin) = 0.41 and one of its triode half with 0.59, from its operating point
at tt (gm_sat 3.03 mS, gm_lin 1.65 mS, g_lin 1.16 mS, so Gm1 = 2.03 mS).

===================================== ============ ============ ============================
Devices                               Area (um2)   sigma dVth   sigma at ``out``
===================================== ============ ============ ============================
Follower and replica (NMOS)           7.5 and 0.75 4.06 mV      4.06 mV
Mirror load pair (PMOS)               3 each       4.78 mV      3.40 mV (times gm_p / Gm1 = 0.71)
Saturated input halves                9 each       1.58 mV      0.65 mV
Triode input halves                   20 each      1.06 mV      0.63 mV
Stage-2 PMOS                          1.5          4.78 mV      0.56 mV (over a stage-1 gain of 8.5)
Sum                                                             5.40 mV, 16.2 mV 3 sigma
===================================== ============ ============ ============================

The estimate of 16.2 mV 3 sigma sits 25 % under the 21.5 mV of the 30 samples. The replica and
the mirror set the spread, so a wider replica (at the same density) and a longer mirror are
the devices to change if a trim-free offset is ever bound.

Parasitic budget of the drawn core
----------------------------------

The extracted core carries the wiring capacitance below, added to the schematic without its own
wire-load estimates (extraction). The budgets are the plan's.

===================================== ============ ============ ============================
Node                                  Budget       Extracted    Largest terms
===================================== ============ ============ ============================
``inn`` and ``fb`` together           10 fF        18.4 fF      ``cout`` 5.1, ``vss`` 6.0,
                                                                ``fbr`` 2.2, ``tail`` 1.9
``cout`` to ``fb``                    5 fF         5.1 fF       Cf's own plate fringe 4.4
``o1``                                10 fF        12.9 fF      ``fbr`` 4.7, ``vdd`` 2.9
``o2``                                10 fF        29.4 fF      Cc2's plate fringe 14.5,
                                                                ``vss`` 7.8
``fbl``                               10 fF        17.3 fF      ``dio`` 4.2, ``vss`` 3.8,
                                                                ``inp`` 2.9
``fbr``                               10 fF        16.5 fF      ``o1`` 4.7, ``vss`` 2.9
===================================== ============ ============ ============================

Every budget but one is missed, and the note on the parasitic budgets gives the three attempts.
The rows nevertheless hold on the extracted core with the margins the budgets were meant to
keep: noise moved from 55.9 to 56.5 nA, bandwidth from 211.5 to 204.9 MHz and phase margin from
53.1 to 52.6 degrees at their worst crossings (crossings, schematic against extracted).

Wiring of the other leaves
--------------------------

Once drawn, ``tia_bias``, ``tia_ref`` and ``tia_buffer`` lost the wire-load estimates of their
schematics, and every row simulates the wiring that extraction finds instead. The estimates
between the blocks stay in ``cells/tia.spice``, since the leaves are not yet placed together.
The figures below are each net's extracted capacitance to every other net inside its leaf
(``signoff extract``, then ``python3 scripts/parasitics.py build/extracted/CELL.spice --nets
...``), beside the estimate that the schematic carried for it.

===================== ============ ================ ===============================================
Net                   Leaf         Extracted (fF)   Estimate it replaces or sits beside
===================== ============ ================ ===============================================
``ncore``             bias         34.8             2 fF inside the bias cell
``nres``              bias         13.5             2 fF inside the bias cell
``start``             bias         30.3             2 fF inside the bias cell
``sense``             bias         38.7             none; the detector's node
``nbias``             bias         63.2             25 fF between the blocks, which stays; most of
                                                    the 63.2 fF is the 1 pF MIM's own plate fringe
``pbias``             bias         41.2             25 fF between the blocks, which stays
``ready``             bias         25.6             12 fF between the blocks, which stays
``hold``              bias         15.6             12 fF between the blocks, which stays
``vraw``              reference    19.5             5 fF inside the reference
``vhead``             reference    2.5              2 fF inside the reference
``vref``              reference    92.9             6 fF between the blocks, which stays; the 2 pF
                                                    MIM's plate fringe adds 4.5 % to the filter
``in`` (core output)  buffer       4.5              10 fF on ``cout`` between the blocks
``follower``          buffer       26.3             none; the follower's own node
``out``               buffer       4.0              6 fF between the blocks, which stays
``nbias``             buffer       22.0             part of the 25 fF line estimate
===================== ============ ================ ===============================================

The bias cell's inner nets carry ten times their estimates, because its rows are joined by
metal3 columns over a 51 um cell. None of them is a signal node. ``start`` slows the start-up
pulse, and the bias still comes up at most 0.26 us after the supply reaches 1.62 V at every
corner. ``sense`` slows the detector's reset, which the reset device covers (see the note on
``ready`` after a short ``en`` pulse). The output switch moves the follower's and the sinks'
drains off ``out``, which now carries only the switch and the hold device.

