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
* **pair bench**: ``signoff sim benches/crossings.toml block_pair --corner CORNERS``, the input
  pair, its tail and its mirror alone on the extracted ``tia_bias`` and ``tia_ref``, with ``o1``
  held at the diode's level. Its sizes are parameters (``--at units=30,40,50 --at
  ltri=0.15,0.25,0.5``), and their defaults are the core's.
* **slew bench**: ``signoff sim benches/stretch.toml block_slew --corner CORNERS``, the whole TIA
  at its dark operating point with the core's schematic among the three other extracted leaves,
  because it reads the core's devices by name.
* **noise breakdown**: ``block_noise_breakdown --schematic`` followed by ``python3
  scripts/noise_shares.py``. Schematic, for the same reason.
* **final run**: ``signoff sim signoff/tia.toml prbs ac noise compression dc startup loop
  --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 3`` of 2026-12-25, four leaves
  extracted, with the resized core and the other three leaves as they were before the wake-up
  sequencing.
* **reference run**: the run without a fault that ``signoff run signoff/tia.toml --only
  faults`` makes before it plants them (2026-12-25), which simulates every row of the
  configuration at its corners and samples on the four extracted leaves, with the same leaves
  as the final run.
* **crossing runs**: ``signoff sim benches/crossings.toml ac loop noise block_core --corner``
  with the ten crossings, ``--samples 0``, 2026-12-25, four leaves extracted, with the same
  leaves as the final run.
* **sign-off run**: ``signoff run signoff/tia.toml`` of 2026-12-25 on the release, the resized
  core with the wake-up sequencing, all four leaves extracted.
* **crossings**: ``make crossings`` of 2026-12-25 on the release, on the schematic and on the
  four extracted leaves (``doc/crossings.rst``).

The wake-up circuits moved the small-signal rows by little: between the final run and the
sign-off run the bandwidth at ss_hot went from 256.6 to 255.4 MHz, the worst phase margin
from 54.8 to 55.0 degrees, the noise by under 0.1 nA, and the offset over 30 samples from
30.8 mV mean and 23.9 mV 3 sigma to 29.4 mV and 18.9 mV. The README's results table gives
the sign-off run's figures.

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
Zt at ``out``, tt              about 73.6 dBohm 73.53 dBohm (final run)
Zt at ``out``, ff_cold         71.5 dBohm       72.01 dBohm (final run)
Zt, worst crossing             71.5 dBohm       71.64 dBohm, ss with low passives, -40 C
                                                (crossing runs)
============================== ================ ==========================================

Bandwidth and damping
---------------------

The closed loop is second order, and its damping never falls below sqrt(Cf / CT). Cf is 94 fF
(``cap_mim_m3_1`` 6.7 um square) and Cc1 is 365 fF (13.5 um). The open-loop gain-bandwidth is
the triode halves' conductance over Cc1 (see below), about 4.2 mS at tt.

============================== ================ ==========================================
Item                           Plan target      Measured
============================== ================ ==========================================
Open-loop GBW, tt              1 GHz            1622 MHz (core bench), 1597 MHz (final run,
                                                read at a gain of 10)
Open-loop GBW, slow corners    650 to 740 MHz   1243 MHz ss_cold, 1376 MHz ss_hot (final
                                                run)
Loop phase margin, 200 fF, tt  53 degrees       72.3 degrees at 457 MHz (core bench), 64.5
                                                degrees (final run)
Loop phase margin, worst       50 degrees       54.8 degrees ff_hot, 300 fF (final run);
                                                50.8 degrees ff at 1.62 V, 125 C, low
                                                passives, 300 fF (crossing runs)
Cc1 branch loop margin         none             42.4 degrees or more (``python3
                                                scripts/compensation_loop.py outer``, every
                                                corner and crossing, 100 and 300 fF,
                                                schematic); least at ss with low passives,
                                                -40 C
Cc2 branch loop margin         none             38.7 degrees or more (same script,
                                                ``inner``); least at ff with high passives,
                                                -40 C, near 2.4 GHz
Bandwidth at ``cout``, 200 fF  205 MHz          351 MHz (core bench)
Bandwidth at ``out``, 200 fF   175 MHz          345 MHz tt, 256.6 MHz ss_hot (final run);
                                                248 MHz ff with high passives, 125 C
                                                (crossing runs)
============================== ================ ==========================================

The plan asks for effective non-dominant poles at 3 GBW or more. The pole-zero table of the
model (``make pole-zero``, tt, four extracted leaves, GBW 1611 MHz) places the amplifier's
first non-dominant pair at 1797 MHz (1.12 GBW, damping 0.33) with the Cc1 zero at 1775 MHz
beside it, a doublet within 1.2 %, and the next pole at 4003 MHz (2.5 GBW). The inner-loop
pole at 728 MHz sits in a doublet with its zero at 745 MHz. The branch margins are each read
with the branch broken at its return to the split node inside the closed TIA. They are lower
than on the first drawn core (46 and 70 degrees), because stage 2 now runs 1.8 times its
current. The TIA's own loop, its late unity crossings and its step show no ringing at any
corner or crossing.

Bandwidth at 250 MHz
--------------------

The specification's stretch row asks for 250 MHz at 200 fF at every corner. The first drawn
core gave 292 MHz at tt, 212.9 MHz at ss_hot (0.73 of tt) and 378 MHz at ff_cold (1.29 of tt),
with 0.93 dB of peaking at worst (``signoff run signoff/tia.toml`` of 2026-12-25, four
extracted leaves).

**Why the bandwidth follows 1/R.** With an amplifier of gain-bandwidth wA, the closed loop has
the natural frequency wn = sqrt(wA / (Rf CT)) and the damping zeta = (wn / 2)(1 / wA + Rf Cf),
with CT the photodiode, the input gate, the wiring and Cf. With a = wA Rf this reads
zeta = (1 / sqrt(a CT) + Cf sqrt(a / CT)) / 2. The beta multiplier makes the transconductance
of a device at the bias core's inversion level follow 1/R, and Cc1 is a MIM, so wA follows
1 / (R Cc1) and a does not move with the resistor corner. At tt the product a Cf is about 4.7,
so the second term sets zeta, which then moves only with the MIM corner, as Cf / sqrt(Cc1),
while wn = sqrt(a / CT) / Rf moves as 1/R. The bandwidth therefore follows 1/R and the peaking stays
where it is. At ss_hot the loop is overdamped (no peaking at 200 fF), and its bandwidth sits
about 1.1 times above the Rf Cf pole, which is near 190 MHz there.

**What 250 MHz at ss_hot needs.** Rf cannot fall, because Zt at ff_cold holds it, so Cf must
fall to about 0.87 of 108 fF to move the Rf Cf pole up by 1.15. Damping held at the fast
corners with 300 fF then needs a higher by 1 / 0.87^2 = 1.32, a GBW 1.3 to 1.4 times higher
at every corner. Cf alone gives 240 MHz at ss_hot and 1.6 dB at ff_hot (design notes "Bandwidth
stretch attempts", attempt 1). The loop crosses unity at 100 fF near GBW Cf / CT, a quarter
to a third of GBW, and its first non-dominant pair, set by the short stage-2 and stage-3 devices,
must stay about 2.5 times above that crossover for 50 degrees. That pair hardly moves with
temperature or the passive corner, while the GBW of the first drawn core was 1.95 times larger with
slow devices and low passives (1872 MHz at -40 C) than at ss_hot (959 MHz). That crossing sets
the limit, and a GBW raised alike at every corner runs into it (attempts 2 to 4).

**The pair.** A current that Cc1 injects at ``fbl`` reaches ``o1`` in the fraction
k = gm_sat / (gm_sat + g_lin), and the composite device gives
Gm1 = gm_sat (g_lin + gm_lin) / (gm_sat + g_lin), so GBW = Gm1 / (2 pi k Cc1) =
(g_lin + gm_lin) / (2 pi Cc1). The triode half sets GBW. The pair bench gives the pair alone
against the tail's gate-line units and the triode length, at the core's widths (triode halves
w=48 in 8 fingers, saturated halves w=60):

===== ===== ============= ============= ============= ============= ============= ===========
l     Units Tail (uA)     Gm1 (mS)      g_lin+gm_lin  Pair Vgs (mV) Tail Vds over On ``inn``
(um)                                    (mS)                        Vdsat (mV)    (fF)
===== ===== ============= ============= ============= ============= ============= ===========
0.15  30    288 / 186     1.97 / 1.82   3.31 / 3.03   763 / 817     116 / 79      71 / 79
0.15  40    381 / 246     2.44 / 2.27   4.20 / 3.89   781 / 830     97 / 67       71 / 79
0.15  50    473 / 305     2.85 / 2.67   5.00 / 4.68   797 / 840     82 / 56       71 / 79
0.25  30    286 / 186     1.80 / 1.77   2.76 / 2.84   777 / 821     102 / 76      88 / 97
0.25  40    379 / 245     2.19 / 2.18   3.44 / 3.61   797 / 833     82 / 63       88 / 97
0.25  50    469 / 304     2.53 / 2.54   4.03 / 4.30   814 / 844     65 / 53       89 / 98
0.5   30    285 / 186     1.48 / 1.49   2.32 / 2.87   785 / 815     94 / 81       124 / 138
0.5   40    376 / 246     1.77 / 1.82   2.76 / 3.45   809 / 831     70 / 66       126 / 139
0.5   50    465 / 304     2.02 / 2.11   3.14 / 3.95   829 / 843     50 / 53       128 / 140
===== ===== ============= ============= ============= ============= ============= ===========

Each cell gives ss_hot, then ss_cold. The tail's Vdsat is that of its gate line, 174 mV at
ss_hot and 91 mV at ss_cold whatever the pair. The first drawn core had triode halves of w=40
and l=0.5 (1.68 mS and 2.50 mS at ss_hot).

Current buys little. A quarter more tail current gives 1.14 to 1.18 times the Gm1 and costs 15
to 20 mV of tail margin at ss_hot, because the pair's Vgs rises as its tail's Vds falls. Length
buys more. At l=0.15 the triode conductance at ss_hot is 1.5 times that at l=0.5, and at
ss_cold only 1.13 times. A long triode half conducts as mu times its overdrive, so it is fast
when cold, while a minimum-length one, like the short stage-2 and stage-3 devices, moves little
with temperature. Over the five corners and ten crossings (pair bench) the triode conductance
of the kept pair spans 3.29 to 5.70 mS, and with slow devices and low passives it is 1.28 times
its ss_hot value, against 1.56 for the first pair. The short halves also lower the pair's Vgs,
so the tail gains margin, and they put 69 to 80 fF on ``inn`` instead of 110 to 124 fF (pair
bench, every corner and crossing).

**Sizes.** The triode halves are w=48 l=0.15 in 8 fingers and the tail keeps its 40 units.
Alone, this pair gives 1.75 times the GBW at ss_hot, so Cc1 grows from 300 to 365 fF, which
leaves 1.43 times the first core's GBW at ss_hot and 1.31 times at tt. Cf falls from 108 to
94 fF. Stage 2 runs 180 uA (w=18 at the mirror's density over 18 sink units) to lift the
non-dominant pair, Cc2 grows from 345 to 385 fF, and Rc2 and Rc1 are 125 and 107 ohm, which
keeps the Cc2 branch from ringing at the fast cold corners (attempt 4). More stage-3 current
would lift the pair too, but it turns the loop's low-frequency phase positive through the
unfiltered ``pbias`` line (attempt 5), so stage 3 stays at 50 units and no bias change was
made. The sizes were ranked with the model bench's small-signal model, which scales each part
from one operating point (``signoff sim benches/stretch.toml model``), and then run on the
transistors (``signoff sim benches/stretch.toml ac loop``, the core's schematic with the drawn
core's wiring among the three other extracted leaves) before the core was drawn again.

**Cc1 against the inner pair.** A smaller Cc1 buys GBW at no power, but it buys 1.3 times as
much where the passives run low, where the pole pair already limits the margin. On the sizes one
step before the kept ones (stage 2 at 150 uA, Cf 96 fF), the model rates 10 % less Cc1 at 6.8 MHz more at ss_hot against 1 degree less at ff
at 1.62 V, 125 C and 4 degrees less at ss with low passives, 125 C. Cc1 therefore grew and the
GBW came from the triode half.

**Input capacitance against noise.** The smaller triode halves take about 40 fF off ``inn``,
which raises wn at no power, and the larger Gm1 lowers the pair's own voltage noise, so noise
fell from 53.8 to 42.9 nA at ff_hot. A narrower triode half would take off more, but it would
lower the tail's margin, which is least at -40 C with fast NMOS (57 and 58 mV).

The kept design on the four extracted leaves:

=========== ============== ============== ============== ============ ============= ===========
Corner      Bandwidth,     Peaking, 100   Phase margin   GBW (MHz)    Noise (nA)    Tail margin
            200 fF (MHz)   to 300 fF (dB) (deg)                                     (mV)
=========== ============== ============== ============== ============ ============= ===========
tt          344.7          0.44           59.7           1597         36.6          88
ss_cold     269.7          0.26           63.7           1243         31.9          66
ss_hot      256.6          0.08           65.5           1376         38.2          96
ff_cold     450.6          0.71           58.9           2077         34.6          58
ff_hot      444.5          0.74           54.8           2027         42.9          109
Crossings   247.8          0.94           50.8           1146 to      44.1          57
                                                         2402
=========== ============== ============== ============== ============ ============= ===========

The figures come from the final run and the crossing runs, and the tail margins from the slew
bench (the core's schematic at the dark operating point). The worst crossings are ff with high
passives at 125 C for the bandwidth, ff at 1.62 V and 125 C with low passives for peaking,
phase margin and noise, and fs at -40 C for the tail. The bandwidth at the crossings is not a
row of the specification, and 250 MHz is missed at one of them, ff with high passives at 125 C
(247.8 MHz). The next are the same at 1.62 V (253.0 MHz) and at -40 C (256.5 MHz).

Peaking
-------

============================== ================ ==========================================
Item                           Plan target      Measured
============================== ================ ==========================================
Peaking at ``cout``, 300 fF    1.0 dB           0.40 dB (core bench)
Peaking at ``out``, 300 fF, tt 1.0 dB           0.44 dB (final run)
Peaking, worst                 1.5 dB           0.74 dB ff_hot at 300 fF (final run);
                                                0.94 dB ff at 1.62 V, 125 C, low passives,
                                                300 fF (crossing runs)
============================== ================ ==========================================

Noise
-----

The noise is 36.6 nA at tt and 42.9 nA at ff_hot (final run), and 44.1 nA at the worst crossing
(ff at 1.62 V, 125 C, low passives, crossing runs). That meets the 60 nA stretch row at every
corner. The first cut gave 84.2 nA at ff_hot. The input pair then moved to 400 uA in a wider
saturated half, and an RC filter of 100 kohm and 1 pF on ``nbias`` removed the bias core's
reference device, which reached the output through every NMOS source (53.8 nA). The triode
halves at minimum length then raised the pair's transconductance by about 40 % and took about
40 fF off ``inn``.

The noise breakdown at ff_hot (schematic) gives Rf 46.9 %, the triode halves 21.9 %, the PMOS
mirror 12.4 %, the follower 5.2 %, the saturated halves 3.2 % and the stage-2 sink 2.2 %.
Rf's 4kT/Rf is the largest single term, and it cannot fall without a larger Rf, which the Zt
margin at the low resistor corner does not allow. The reference filter leaves 24.6 uV rms on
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
I_tail / Cc1, tt               0.35 V/ns        0.97 V/ns (tail 362 uA, Cc1 373 fF)
I_tail / Cc1, ss_cold          0.35 V/ns        0.60 V/ns (tail 251 uA, Cc1 421 fF)
(I3 - 60 uA) / C_cout, tt      0.35 V/ns        0.65 V/ns (I3 490 uA, C_cout 658 fF)
(I3 - 60 uA) / C_cout, ss_cold 0.35 V/ns        0.38 V/ns (I3 337 uA, C_cout 732 fF)
============================== ================ ==========================================

The larger Cc1 takes most of the stage-3 margin at ss_cold. The eye at 60 uA stays at 99.8 % at
ss_cold (final run).

Headroom at ss_cold
-------------------

The dark core output sits at ``vref`` and a 60 uA photocurrent lifts it by Rf times 60 uA. The
headroom resistor of the reference is 12 squares, 2 more than in the first cut, which lifts
``vref`` by about 30 mV and with it the tail of the input pair.

=================================== ============== ==========================================
Item                                Plan target    Measured
=================================== ============== ==========================================
``vref`` with ``tia_bias``          about 1.02 V   0.988 V (slew bench)
Buffer output, dark                 about 0.2 V    0.181 V (slew bench)
Buffer sink margin over Vdsat       50 mV          90.9 mV (ref bench, with ``tia_bias``)
Stage-1 tail, Vds over Vdsat        50 mV          66 mV (158 mV against 92 mV, slew bench)
``cout`` top at 60 uA               1.40 V         about 1.37 V (vref plus 60 uA times 6.3 kohm)
Stage-3 source ceiling              1.47 V         1.517 V (slew bench)
Margin under the ceiling            50 mV          about 145 mV
Compression at 60 uA                0.3 dB         -0.22 dB, 16 mismatch samples -0.29 to
                                                   -0.18 dB (reference run)
=================================== ============== ==========================================

The tail margin is 88 mV at tt and 57 mV or more at every corner and crossing (slew bench),
least at -40 C with fast NMOS (fs 57 mV, ff 58 mV, ff with high passives 59 mV). The first
drawn core fell to 29 mV with fast devices and low passives at 1.62 V and 125 C, where the gate
line's own Vdsat rises to 188 mV; its minimum-length triode halves now keep 87 mV there. The buffer sink keeps 89 mV or more over its Vdsat at every corner and crossing
(ref bench with ``tia_bias``, crossings).
The compression figure is negative because the large-signal gain is slightly higher than the
small-signal one, which the follower's body effect causes.

Power
-----

=================================== ============== ==========================================
Item                                Plan target    Measured
=================================== ============== ==========================================
Core supply current                 950 uA         1028 uA (core bench)
Bias block                          60 uA          64.1 uA (bias bench, the wake-up detector included)
Reference                           60 uA          48.7 uA (ref bench)
Buffer sink                         500 uA         457 uA (buffer bench)
Power, tt                           2.9 mW         2.88 mW (sign-off run, dark transient)
=================================== ============== ==========================================

Power-down
----------

With ``en`` driven low, the supply current is the pull-up on ``en`` plus leakage. The pull-up
is a stack of three PMOS of w=0.42 l=20 (0.18 uA at tt), and leakage is led by the 400 um
stage-3 source, whose gate the clamp holds at ``vdd`` and whose drain the buffer's switch holds
at ``vss``, and at ff_hot by the five ``nbias`` units of the wake-up detector, whose drain sits at
``vdd`` while the detector is reset.

When ``en`` rises after being low for 20 ns or more, ``out`` stays held at ``vss`` and apart
from the follower until ``ready``. The detector raises ``ready`` once the filtered ``nbias``
carries about 80 % of the bias core's current (no later than the wake-up time of the
datasheet's Power-down table, the filter's own lag). By then the bypass has charged the
reference filter and the loop has settled ``cout`` at its dark or lit level behind the open
switch, so the wake-up ends soon after ``ready``, as the sinks follow ``nbias`` over its last
20 %. The excursion is the step of the sinks' last 20 % on the follower's gate-source voltage,
plus the switch closing. The table's figures are from the five locked corners of the crossings
(four extracted leaves).

=================================== ============== ==========================================
Item                                Bound          Measured
=================================== ============== ==========================================
Supply current, tt                  1 uA           0.18 uA
Supply current, every corner        25 uA          0.64 uA (ff_hot)
``out`` from ``vss``                50 mV          0.0015 mV (ff_hot)
Wake-up, every case and corner      2 us           1.36 us (ss_cold, 1 us ``en`` edge)
Wake-up excursion, every case       50 mV          24.8 mV (ff_hot, 60 uA of light)
=================================== ============== ==========================================

Offset
------

The untrimmed output offset is taken at ``out`` against the replica's source in ``tia_ref``,
the level the dark output is designed to rest at, once the dark output has settled (from 8 to
16 us after the supply ramp). Over the 30 fixed-seed samples of the reference run at tt it is
30.8 mV mean and 23.9 mV 3 sigma (four extracted leaves). The mean is systematic. The follower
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
g_lin / (g_lin + gm_lin) = 0.37 and one of its triode half with 0.63, from its operating point
at tt in the model bench (gm_sat 3.06 mS, gm_lin 2.64 mS, g_lin 1.56 mS, so Gm1 = 2.78 mS).
The stage-1 gain at ``o1`` is 11.0 there.

===================================== ============ ============ ============================
Devices                               Area (um2)   sigma dVth   sigma at ``out``
===================================== ============ ============ ============================
Follower and replica (NMOS)           7.5 and 0.75 4.06 mV      4.06 mV
Mirror load pair (PMOS)               3 each       4.78 mV      2.51 mV (times gm_p / Gm1 = 0.53)
Saturated input halves                9 each       1.58 mV      0.59 mV
Triode input halves                   7.2 each     1.77 mV      1.11 mV
Stage-2 PMOS                          2.7          3.57 mV      0.32 mV (over a stage-1 gain of 11.0)
Sum                                                             4.95 mV, 14.8 mV 3 sigma
===================================== ============ ============ ============================

The estimate of 14.8 mV 3 sigma sits 38 % under the 23.9 mV of the 30 samples, so some
spread that the table leaves out (the follower's sink and the bias's gate lines among it) has
grown against the pair's. The replica and the mirror set the spread, so a wider replica (at the same density) and a longer mirror are
the devices to change if a trim-free offset is ever bound.

Parasitic budget of the drawn core
----------------------------------

The extracted core carries the wiring capacitance below, added to the schematic without its own
wire-load estimates (extraction). The budgets are the plan's.

===================================== ============ ============ ============================
Node                                  Budget       Extracted    Largest terms
===================================== ============ ============ ============================
``inn`` and ``fb`` together           10 fF        17.3 fF      ``vss`` 6.1, ``cout`` 4.5,
                                                                ``inp`` 1.9, ``fbr`` 1.7
``cout`` to ``fb``                    5 fF         4.5 fF       Cf's own plate fringe, about
                                                                4.1
``o1``                                10 fF        13.4 fF      ``fbr`` 4.7, ``vdd`` 3.1
``o2``                                10 fF        34.5 fF      Cc2's plate fringe 16.0,
                                                                ``vss`` 9.7
``fbl``                               10 fF        19.0 fF      ``dio`` 4.2, ``vss`` 4.0,
                                                                ``tail`` 3.5
``fbr``                               10 fF        17.9 fF      ``o1`` 4.7, ``tail`` 3.6,
                                                                ``vss`` 3.4
===================================== ============ ============ ============================

These figures are from the core as drawn for the bandwidth stretch. Every budget but the one
from ``cout`` to ``fb`` is missed, and the note on the parasitic budgets gives the three
attempts on the first drawing. The smaller Cf brought ``cout`` to ``fb`` under its budget, and
the larger Cc2 added 1.5 fF of its own fringe to ``o2``. The rows nevertheless hold on the
extracted core: 256.6 MHz at ss_hot, and 50.8 degrees and 44.1 nA at the worst crossings
(final run, crossing runs). The sizing estimate, the schematic with the first drawing's wiring
added, had given 258.2 MHz and 51.0 degrees.

Wiring of the other leaves
--------------------------

Once drawn, ``tia_bias``, ``tia_ref`` and ``tia_buffer`` lost the wire-load estimates of their
schematics, and every row simulates the wiring that extraction finds instead. The estimates
between the blocks stayed in ``cells/tia.spice`` until the leaves were placed together in the
macro (see "Wiring between the leaves").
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

Wiring between the leaves
-------------------------

The four leaves are placed in one drawn macro, ``tia_open``, and ``tia`` adds the strap that
joins ``fb`` and ``inn``. ``cells/tia.spice`` no longer carries wire-load estimates, so the
wiring between the leaves is what extraction of the macro finds. The table gives each net's
capacitance to every other net in the extracted ``tia``, the same nets' capacitance inside the
four leaves extracted alone, and the difference, which is the wiring between the leaves. All
figures are from the extracted layout, made on 2026-12-25 by ``signoff extract
signoff/tia_macro.toml tia`` and each leaf's own ``signoff extract``, then ``python3
scripts/parasitics.py build/extracted/CELL.spice --nets ...``.

=============================== ============= =========== ================== =======================
Net                             Estimate (fF) Macro (fF)  In the leaves (fF) Between the leaves (fF)
=============================== ============= =========== ================== =======================
``in`` (``fb``, ``inn``, strap) 16            18.1        17.3               0.8
``cout``                        10            77.9        77.3               0.6
``vref``                        6             112.1       100.9              11.2
``nbias``                       25            167.4       119.1              48.3
``pbias``                       25            116.5       91.2               25.3
``out``                         6             4.5         4.0                0.5
``pd``                          8             45.4        32.9               12.5
``ready``                       12            68.8        32.7               36.2
``hold``                        12            54.0        20.0               34.0
``en``                          4             30.7        21.2               9.6
=============================== ============= =========== ================== =======================

The input node gains 0.8 fF and ``cout`` 0.6 fF, far under their estimates, because ``fb`` and
``inn`` leave the core's bottom edge side by side and ``cout`` runs about 4 um from Cc1's top
plate to the buffer's input. The gate lines and the control lines carry more than their
estimates. ``nbias`` runs about 230 um between its ``vss`` shields, from the core's left edge
through the channel over the core to the buffer, with branches up to the bias and the
reference. ``ready`` and ``hold`` reach the reference's left edge through the left channel,
about 130 um out of their way. None of these nets is in the signal path. The extra 48 fF on
``nbias`` adds about 5 % to the 1 pF of its filter, and ``vref`` gains 0.6 % on its 2 pF
filter.

Of the plan's wiring budgets, the input node's (at most 10 fF on ``inn`` and ``fb`` together)
was already missed inside the core (17.3 fF, listed in ``signoff/pending``), and the macro adds
0.8 fF to it. ``cout`` to ``fb`` stays at 4.5 fF against its 5 fF. The other nets between the
leaves have no budget of their own, only the estimates above. The table sets the rows on the
extracted macro against the same rows on four extracted leaves with the estimates, both from
``signoff run signoff/tia.toml`` of 2026-12-25 (worst corner of each).

============================ =============================== ======================
Row                          Four leaves with the estimates  Extracted macro
============================ =============================== ======================
bw (MHz)                     255.4 (ss_hot)                  254.3 (ss_hot)
peaking (dB)                 0.69 (ff_hot, 300 fF)           0.61 (ff_hot, 300 fF)
stability (deg)              55.0 (ff_hot, 300 fF)           55.9 (ff_hot, 300 fF)
noise (nA)                   42.9 (ff_hot)                   42.3 (ff_hot)
wakeup (us)                  1.36 (ss_cold)                  1.38 (ss_cold)
wakeup_light_excursion (mV)  24.8 (ff_hot)                   18.9 (ff_hot)
============================ =============================== ======================

The input node carries 15 fF less than the core's own wiring plus the two 8 fF estimates, which
fits the lower noise and peaking and the higher phase margin. The wake-up at ss_cold grew by
20 ns, in line with the extra 48 fF that ``nbias`` charges through its filter. These causes are
read from the figures and were not separated by runs of their own. Every row holds.

The extracted macro's bandwidth with a 200 fF photodiode into 150 fF is 343.4 MHz at tt and
254.3 MHz at ss_hot, its worst corner (``signoff run signoff/tia_macro.toml``, 2026-12-25,
extracted layout). The four extracted leaves with the estimates gave 344 and 255 MHz in the
release's sign-off run.

============ ==========================================================
Item         Size
============ ==========================================================
``tia``      138.5 by 113.7 um, 15747 um2 (``tia.area_um2`` of the run)
``tia_open`` 138.5 by 112.7 um
Leaves alone 8725 um2, 55 % of the macro
============ ==========================================================

The pins of ``build/lef/tia.lef`` (``make lef``) are given in the drawing's own coordinates.
The abstract's origin of (0, 1) puts its lower left corner at the bottom of the ``in`` strap.

======= ====== ======================================== ======
Pin     Layer  Rectangle (um)                           Edge
======= ====== ======================================== ======
``in``  met4   (70.265, -1.000) to (72.675, 0.100)      bottom
``out`` met2   (131.000, 11.510) to (138.475, 12.010)   right
``en``  met3   (80.175, 56.340) to (138.475, 56.740)    right
``vdd`` met4   (0.000, 110.715) to (138.475, 112.715)   top
``vss`` met4   (1.500, 0.000) to (3.500, 110.215)       left
======= ====== ======================================== ======
