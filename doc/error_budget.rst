Error budget
============

The budget below follows the plan's targets and puts beside each one the figure measured on
the block benches at tt (1.8 V, 27 C) and, where the row is judged on the whole circuit, the
figure of the sign-off run. Every figure is from the schematic netlists, because no block is
drawn yet.

The runs named here are:

* **core bench**: ``python3 scripts/run_block.py core --corner tt``, the core in closed loop
  with ideal 10 uA gate-line units and an ideal 1.0 V reference.
* **buffer, ref and bias benches**: ``python3 scripts/run_block.py buffer`` (``ref``, ``bias``,
  ``startup``) ``--corner tt``.
* **slew bench**: ``python3 scripts/run_block.py slew --corner tt`` (and ``ss_cold``), the whole
  TIA at its dark operating point.
* **noise breakdown**: ``python3 scripts/run_block.py noise_breakdown --corner tt`` followed by
  ``python3 scripts/noise_shares.py``.
* **sign-off run**: ``signoff run signoff/tia.toml`` of 2026-12-25, all five corners.

Transimpedance
--------------

Midband Zt is Rf times the buffer gain times T0/(1 + T0). Rf is 5.7 kohm typical in
``res_high_po`` (w=1.41, l=23.55), so the low resistor corner (0.83 of typical at ff_cold) still
gives 71.5 dBohm with a follower gain of 0.8.

============================== ================ ==========================================
Item                           Plan target      Measured
============================== ================ ==========================================
Zt at ``cout``, 200 fF         75.1 dBohm       75.10 dBohm (core bench)
Buffer gain at 1.0 V in        0.80             0.843 (buffer bench)
Zt at ``out``, tt              about 73.6 dBohm 73.53 dBohm (sign-off run)
Zt at ``out``, ff_cold         71.5 dBohm       71.99 dBohm (sign-off run), 1.0 dB above the row
============================== ================ ==========================================

Bandwidth and damping
---------------------

The closed loop is second order, and its damping never falls below sqrt(Cf / CT). Cf is 120 fF
(``cap_mim_m3_1`` 7.6 um square) and is sized for 300 fF at the low capacitor corner. The
open-loop gain-bandwidth is about k gm1 / (2 pi Cc1) with Cc1 of 102 fF.

============================== ================ ==========================================
Item                           Plan target      Measured
============================== ================ ==========================================
Open-loop GBW, tt              1 GHz            1000 MHz (core bench), 1079 MHz (loop bench in
                                                the sign-off run, read at a gain of 10)
Open-loop GBW, slow corners    650 to 740 MHz   1132 MHz ss_cold, 860 MHz ss_hot (sign-off run)
Loop phase margin, 200 fF, tt  53 degrees       80.5 degrees at 326 MHz (core bench), 70.6
                                                degrees (sign-off run)
Loop phase margin, worst       45 degrees       63.9 degrees, ss_cold at 300 fF (sign-off run)
Bandwidth at ``cout``, 200 fF  205 MHz          239 MHz (core bench)
Bandwidth at ``out``, 200 fF   200 MHz          250 MHz tt, 182 MHz ss_hot (sign-off run)
============================== ================ ==========================================

The plan asks for effective non-dominant poles at 3 GBW or more. They are not read out yet,
because the pole-zero table comes with the small-signal model. In their place, the loop bench
shows |T| at least 4 dB below unity everywhere above 800 MHz, at every corner and photodiode
value, after the inner compensation loop was damped (see the note on the inner loop
resonance).

Peaking
-------

============================== ================ ==========================================
Item                           Plan target      Measured
============================== ================ ==========================================
Peaking at ``cout``, 300 fF    1.0 dB           0.35 dB (core bench)
Peaking at ``out``, 300 fF, tt 1.0 dB           0.13 dB (sign-off run)
Peaking, worst                 1.0 dB           0.45 dB, ff_hot at 300 fF (sign-off run)
============================== ================ ==========================================

Noise
-----

The plan estimated 45 nA at ff_hot from Rf, the input pair and the buffer. The circuit gives
69.7 nA at tt and 84.2 nA at ff_hot (sign-off run), so it meets the 90 nA row and misses the
60 nA stretch row at four corners. The noise breakdown at tt shows where the plan's estimate
falls short: the PMOS mirror of stage 1 gives 27 % of the output noise power, the bias core's
reference device 14 % (through the gate lines, which are not filtered), the triode halves of the
input pair 23 %, Rf 10 % and the saturated input half 9 %. The reference filter leaves 23.9 uV
rms on ``vref`` (ref bench), which is not among the largest terms. Longer mirror devices and an
RC filter on the gate lines are the first steps toward the stretch row.

Slew at ss_cold
---------------

A 60 uA edge moves ``cout`` by about 0.38 V at ss_cold. Stage 1 must keep I_tail / Cc1, and
stage 3 must keep (I3 - 60 uA) / C_cout, at 0.35 V/ns or more. C_cout is Cc1, Cf, the buffer
gate, the wire loads and the stage-3 devices' drains (144 fF, read from replicas in the slew
bench), 413 fF in all.

============================== ================ ==========================================
Item                           Plan target      Measured (slew bench)
============================== ================ ==========================================
I_tail / Cc1, tt               0.35 V/ns        1.60 V/ns (tail 164 uA)
I_tail / Cc1, ss_cold          0.35 V/ns        1.19 V/ns (tail 121 uA)
(I3 - 60 uA) / C_cout, tt      0.35 V/ns        1.04 V/ns (I3 491 uA)
(I3 - 60 uA) / C_cout, ss_cold 0.35 V/ns        0.68 V/ns (I3 349 uA)
============================== ================ ==========================================

The tail runs at the edge of saturation (Vds 127 mV against a Vdsat of 130 mV at tt), so it
carries 164 uA instead of the 200 uA of its 20 units. The eye at 60 uA stays at 98.2 % at
ss_cold (sign-off run).

Headroom at ss_cold
-------------------

The dark core output sits at ``vref`` and a 60 uA photocurrent lifts it by Rf times 60 uA.

=================================== ============== ==========================================
Item                                Plan target    Measured
=================================== ============== ==========================================
``vref`` with ``tia_bias``          about 1.02 V   0.969 V (ref bench), 0.969 V (slew bench)
Buffer output, dark                 about 0.2 V    0.166 V (slew bench)
Buffer sink margin over Vdsat       50 mV          68 mV (ref bench)
``cout`` top at 60 uA               1.40 V         1.382 V with a 1.0 V reference (core bench)
Stage-3 source ceiling              1.47 V         1.516 V, Vdsat 104 mV (slew bench)
Margin under the ceiling            50 mV          134 mV
Compression at 60 uA                0.3 dB         -0.24 dB, 16 mismatch samples -0.37 to
                                                   -0.19 dB (sign-off run)
=================================== ============== ==========================================

The compression figure is negative because the large-signal gain is slightly higher than the
small-signal one, which the follower's body effect causes. It is within the row either way.

Power and offset
----------------

=================================== ============== ==========================================
Item                                Plan target    Measured
=================================== ============== ==========================================
Core supply current                 950 uA         718 uA (core bench)
Bias block                          60 uA          21.5 uA (bias bench)
Reference                           60 uA          49 uA (ref bench)
Buffer sink                         500 uA         457 uA (buffer bench)
Power, tt                           2.9 mW         2.20 mW (sign-off run, dark transient)
Output offset, 30 samples           reported       13.7 mV mean, 25.0 mV 3 sigma (sign-off run)
=================================== ============== ==========================================

The offset is taken at ``out`` against the replica's source in ``tia_ref``, which is the level
the dark output is designed to rest at. Stage 2 carries 60 uA instead of the planned 250 uA,
because its transconductance sets the inner compensation loop's crossover.
