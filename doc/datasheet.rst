Receive TIA for SKY130: datasheet
=================================

The IP converts the current of a photodiode into a single-ended voltage for the limiting stage
of an optical link. It gives at least 71 dBohm and 150 MHz with a 200 fF photodiode at every
corner from 1.62 to 1.98 V and -40 to 125 C (at least 254 MHz, the specification's 250 MHz
stretch), and draws 2.9 mW at 1.8 V. The core is a three-stage amplifier with reversed nested
indirect compensation on split-length NMOS input devices, closed by a 5.7 kohm ``res_high_po``
resistor and a 94 fF MIM capacitor. A beta-multiplier bias, a replica reference for the
non-inverting input and an NMOS source follower complete it. An enable pin powers the IP down
to under 0.7 uA, and after ``en`` has been low for 20 ns or more the IP wakes in under 1.4 us
with ``out`` never more than 20 mV above its final level. The IP is one drawn macro with a LEF
abstract, and every figure here comes from its extracted netlist unless it says otherwise.

Block diagram
-------------

::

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

The photodiode's anode goes to ``vss``, so the photocurrent leaves ``in``. The feedback holds
``in`` at the reference level near 1.0 V, and ``out`` rises with light from its dark level.

Pins
----

The cell to instantiate is ``tia`` (``cells/tia.spice``), which includes the four leaf cells.

====== ======= ========= ======================================================================
Pin    Type    Direction Allowed range and use
====== ======= ========= ======================================================================
in     analog  input     Photodiode cathode. Held by the loop at 0.92 to 1.06 V over the corners
                         (operating point of the model bench, sign-off run).
                         Photocurrent 0 to 60 uA peak, out of the pin. Photodiode capacitance 100
                         to 300 fF (specified), 50 to 500 fF (modelled only).
out    analog  output    To the limiting stage, 150 fF. Dark level 0.18 to 0.33 V over the
                         corners, rising by Zt times the photocurrent (about 0.3 V at 60 uA).
                         Held at ``vss`` while ``en`` is low and, once ``en`` has been low for
                         20 ns or more, after it rises until the bias is up (``ready``), then
                         joined to the follower at its final level.
en     digital input     Enable, a CMOS level in the ``vdd`` domain. High runs the IP, low
                         powers it down. A weak pull-up inside (three PMOS in series, 0.18 uA
                         at tt into an ``en`` held low) keeps an open ``en`` high, so an
                         unconnected pin runs the IP and it starts on the supply ramp. The
                         switching threshold is that of a minimum inverter, near half of
                         ``vdd``; there is no hysteresis. Hold ``en`` low for at least
                         20 ns. A shorter low pulse is not supported: it can raise ``ready``
                         before the bias is up and let ``out`` pulse above its level, and a
                         5 ns pulse fails at fast transistors, 1.62 V and 125 C.
vdd    supply  input     1.62 to 1.98 V.
vss    ground  input     0 V. The substrate is tapped to ``vss`` only.
====== ======= ========= ======================================================================

Operating conditions
--------------------

=============================== ======= ======= ======= ===========================================
Condition                       Minimum Typical Maximum Note
=============================== ======= ======= ======= ===========================================
Supply voltage (V)              1.62    1.8     1.98
Temperature (C)                 -40     27      125     Junction
Photodiode capacitance (fF)     100     200     300     Specified range; the model covers 50 to 500
Output load (fF)                        150             The limiting stage, as in every bench
Photocurrent, peak (uA)         0               60      No dc photocurrent cancellation
Data rate (Mb/s)                        250             PRBS7, 4 ns bits
=============================== ======= ======= ======= ===========================================

Electrical characteristics
--------------------------

Minimum and maximum are over the five corners of the specification (tt at 1.8 V and 27 C;
ss at 1.62 V with high passives at -40 and 125 C; ff at 1.98 V with low passives at -40 and
125 C). Typical is tt. The photodiode is 200 fF unless a row says otherwise. The last column
names the netlist and the run.

* **sign-off**: ``signoff run signoff/tia.toml`` of 2026-12-25, on the extracted macro.
* **crossings**: the five locked corners of ``make crossings`` (``signoff sim
  benches/crossings.toml``), the same netlists, 2026-12-25.
* **model**: the model bench inside the sign-off run, or ``make sweeps`` (``doc/sweeps.rst``).
* **modes**: ``make modes`` (``signoff sim benches/modes.toml prbs_toggle`` at the five corners),
  the same netlists, 2026-12-25.
* **characterise**: ``make characterise`` (``signoff sim benches/characterise.toml`` at the five
  corners), whose tables below name their own run.

======================================== ======== ======== ======== ====================================
Characteristic                           Minimum  Typical  Maximum  Source
======================================== ======== ======== ======== ====================================
Midband transimpedance (dBohm)           72.01    73.53    74.92    extracted, sign-off (ff_cold, ss_hot)
-3 dB bandwidth (MHz)                    254.3    343.4    450.5    extracted, sign-off (ss_hot, ff_cold)
Peaking, 100 to 300 fF (dB)              0        0.04     0.61     extracted, sign-off (max ff_hot, 300 fF)
Input noise, 1 to 200 MHz (nA rms)       31.3     36.0     42.3     extracted, sign-off (ss_cold, ff_hot)
Phase margin, 100 to 300 fF (deg)        55.9     65.8     76.5     extracted, sign-off (ff_hot 300 fF, ss_cold 100 fF)
Amplifier GBW (MHz)                      1250     1607     2089     extracted, crossings loop bench (ss_cold, ff_cold)
Eye opening, PRBS7 at 20 and 60 uA (%)   99.75    99.77    99.88    extracted, sign-off (ff_hot, 60 uA)
Gain compression at 60 uA, ss_cold (dB)           -0.22             extracted, sign-off
Same, 16 mismatch samples (dB)           -0.30             -0.19    extracted, sign-off
Supply power, dark (mW)                  1.75     2.88     4.89     extracted, crossings (ss_cold, ff_hot)
Start-up after the supply ramp (us)               0        0.27     extracted, sign-off (ff_cold)
Output dark level (V)                    0.18     0.24     0.34     extracted leaves, crossings block bench (ss_cold, ff_hot)
Untrimmed output offset, 3 sigma (mV)             25.3              extracted, sign-off, 30 samples at tt
Untrimmed output offset, mean (mV)                28.9              extracted, sign-off, 30 samples at tt
Model bandwidth error (%)                0.05     0.08     0.14     model against extracted, sign-off
======================================== ======== ======== ======== ====================================

A start-up time of 0 us means that the bias is up before the supply ramp reaches 1.62 V. The
offset is the spread of the dark output level about the replica's level, which the limiting
stage must accept or trim. Its mean is systematic: the follower runs at twice the drain-source
voltage of its diode-connected replica, and drain-induced barrier lowering puts the dark output
about 30 mV above the replica's level (see the error budget). The specification's stretch
bandwidth of 250 MHz is met at every corner. It is missed at one crossing outside them, fast
devices with high passives at 1.98 V and 125 C (246.6 MHz, ``make crossings``).

Power-down
----------

Every figure below has ``en`` driven low through 2 kohm, or rising from low, with a 200 fF
photodiode and 150 fF on ``out`` (the project's own rows in ``signoff run signoff/tia.toml`` of
2026-12-25, on the extracted macro). Wake-up is timed from ``en`` crossing half of ``vdd`` to the
last entry of ``out`` into 5 mV of its final level, and the rise is how far ``out`` goes above
that level on the way.

========================================== ======== ======== ======== ===========================================
Characteristic                             Minimum  Typical  Maximum  Condition
========================================== ======== ======== ======== ===========================================
Supply current, ``en`` low (uA)            0.11     0.18     0.64     From 5 us after ``en`` falls (ss_cold, ff_hot)
``out`` level, ``en`` low (mV)                      0.00002  0.0015   Distance from ``vss`` (ff_hot)
Wake-up, ``en`` edge of 1 ns or 1 us (us)  0.79     1.06     1.38     From settled power-down (ff_cold, ss_cold)
Wake-up after ``en`` low for 20 ns (us)    0.79     0.99     1.27     From normal operation (ff_cold, ss_cold)
Wake-up after ``en`` low for 2 us (us)     0.80     1.02     1.32     From normal operation (ff_cold, ss_cold)
Wake-up, ``en`` low through the ramp (us)  0.79     1.03     1.32     10 us supply ramp, ``en`` rises 2 us later
Wake-up with 60 uA of dc light (us)        0.79     1.03     1.32     From settled power-down (ff_cold, ss_cold)
Start-up with ``en`` open (us)                      0        0.47     10 us supply ramp (ff_cold)
Rise of ``out`` during wake-up (mV)        4.6      9.7      16.2     ``en`` edges of 1 ns and 1 us (ss_cold, ff_hot)
Rise of ``out`` after ``en`` pulses (mV)   4.6      9.8      16.7     ``en`` low for 20 ns to 2 us (ss_cold, ff_hot)
Rise of ``out`` with 60 uA of light (mV)   8.3      12.9     18.9     above its lit level (ss_cold, ff_hot)
Eye after wake-up, PRBS7 60 uA (%)         99.85    99.85    99.97    modes: first whole pattern 2 us after ``en`` rises
========================================== ======== ======== ======== ===========================================

When ``en`` rises after being low for 20 ns or more, the bias starts as on a supply ramp while
``out`` stays held at ``vss`` and apart from the follower. A detector in ``tia_bias`` raises
``ready`` once the filtered ``nbias`` carries about 80 % of its final current, no later than
the wake-up time in the table above. Until then a PMOS across the reference filter charges
``vref`` directly, and the loop settles the core output at its dark or lit level behind the
open output switch. At ``ready`` the switch joins ``out`` to the follower, and ``out`` steps
from ``vss`` to its level. The rise above that level is the last 20 % of the sink currents
settling. You can take ``ready`` as the time from which ``out`` is valid. The current drawn
while ``en`` is held low is the pull-up's current plus leakage. With ``en`` open or high the
pull-up draws nothing.

In the mode runs, a 60 uA PRBS7 stream runs through ``en`` falling at 1 us and rising at 2 us.
On the first whole pattern that starts 2 us or more after ``en`` rises, the eye is 99.85 to
99.97 % against 99.75 to 99.87 % on the first pattern of the run, the settled swing is within
0.2 mV of its value there, and the mean bias current is 98.6 to 99.4 % of it. The first
pattern starts 0.2 us after the run does, and the bias current under the signal is still
drifting down there by about 1 %, so that figure is no sign of a bias that sticks.

Supply rejection
----------------

A 1 V ac source in series with ``vdd`` drives the dark IP, with ``en`` tied to the same supply,
200 fF on ``in`` and 150 fF on ``out`` (bench ``supply``). The gain runs from that source to
``out``. The input figure divides the gain by the transimpedance at the same frequency, taken
in the same run with the ripple off, so it is the photocurrent that gives the same output as
1 mV of ripple. Multiply it by the ripple in mV to compare it with the smallest signal (20 uA
peak-to-peak) or with the input noise.

.. include:: characterise_supply.rst

Below about 1 MHz the ripple reaches ``out`` through ``vref``, which the loop copies onto
``in`` and ``cout``, so the gain rises toward low frequencies as the reference filter passes
more of it. Near 100 MHz it reaches ``cout`` through the PMOS current sources while the loop
gain falls. The design note "Supply ripple reaches the output through vref at low frequency"
gives the paths.

Overload
--------

The overload benches add the photodiode's junction beside its current, a kit diode
(``sky130_fd_pr__diode_pw2nd_05v5``, 3 by 3 um, anode on ``vss``). A photocurrent larger than
the loop can return then pulls ``in`` about a diode drop below ``vss``, as a real photodiode
does, instead of the volts that an ideal source would force. The junction adds 7 to 10 fF to
the 200 fF photodiode. The eye is that of the specification's PRBS7 test at 100, 200 and
400 uA peak-to-peak (bench ``overload``), as a share of the settled swing, and a negative
figure means that the eye is closed. Recovery runs from the end of a 1 mA, 100 ns burst from
dark, at the half point of its falling edge, to the last entry of ``out`` into 5 mV of its
dark level (bench ``overload_burst``).

.. include:: characterise_overload.rst

At the slow corners the core output reaches its ceiling not far above the specified 60 uA. The
loop then lets go, and the rest of the photocurrent discharges ``in``. When the light stops,
``in`` must be recharged through Rf before ``out`` can fall, so a zero after a run of ones
arrives late or not at all. Above what the stage-3 source can return through Rf, ``in`` sits on
the junction, ``out`` sags during a long run of ones, and it rises further for a few ns after
the light stops. The limiting stage then sees a weak one during a strong burst and a pulse just
after it. The design note "Overload closes the eye at the slow corners" gives the figures.

Plots
-----

Transimpedance at every corner, 200 fF, extracted macro (``make datasheet-plots``):

.. image:: plots/zt_corners.png

The eye at the worst corner, ff_hot with 60 uA (``make datasheet-plots``, extracted macro).
Note that the settled levels overshoot by about 6 to 9 % of the swing for about 2 ns after a
long run of equal bits, which the eye opening does not count:

.. image:: plots/eye_worst.png

Input-referred noise density at every corner (``make datasheet-plots``, extracted macro,
output noise divided by \|Zt\|):

.. image:: plots/noise_density.png

Loop gain and phase by Tian's method at every corner, 200 fF (``make datasheet-plots``,
extracted macro):

.. image:: plots/loop_corners.png

Poles and zeros at tt from the model (``make pole-zero``). The table with the origin of each
root is in the pole-zero table (``doc/pole_zero.rst``):

.. image:: plots/pole_zero_map.png

Bandwidth and peaking against photodiode capacitance at each corner, from the model
(``make sweeps``):

.. image:: plots/sweep_photodiode.png

Layout of ``tia_core`` (``make plots``):

.. image:: plots/tia_core_layout.png

Layout
------

The IP is one drawn macro, ``tia``, with a LEF abstract written by Magic (``make lef``). It
measures 138.5 by 113.7 um. The core sits on the bottom edge, which faces the input pad, with
the buffer on its right. The reference and the bias cell sit above a channel of shielded gate
lines, and the ``vss`` and ``vdd`` rails run on metal4 along the left and top edges, so metal5
is free for the chip's power grid.

.. image:: plots/tia_layout.png

The pins are read from the abstract, in the drawing's coordinates, whose lower left corner is
(0, -1). Everything else is under obstructions on every layer up to metal4.

====== ====== ====== ============================================
Pin    Layer  Edge   Rectangle (um)
====== ====== ====== ============================================
in     metal4 bottom (70.265, -1.000) to (72.675, 0.100)
out    metal2 right  (131.000, 11.510) to (138.475, 12.010)
en     metal3 right  (80.175, 56.340) to (138.475, 56.740)
vdd    metal4 top    (0.000, 110.715) to (138.475, 112.715)
vss    metal4 left   (1.500, -1.000) to (3.500, 110.215), reaching the bottom edge
====== ====== ====== ============================================

Each leaf is drawn by its own script and placed whole in the macro. The areas are the
bounding boxes of the drawings (LVS figures of ``signoff run`` of each configuration,
2026-12-25):

=============== ================ ==========
Cell            Size (um)        Area (um2)
=============== ================ ==========
``tia_core``    76.2 by 48.2     3674
``tia_bias``    55.0 by 51.8     2850
``tia_ref``     58.5 by 31.8     1860
``tia_buffer``  42.0 by 8.1      341
Sum of leaves                    8725
``tia``         138.5 by 113.7   15747
=============== ================ ==========

The leaves fill 55 % of the macro. The rest holds the two rails, the left channel (``vref``,
the gate lines on their way to the reference, and the supply taps) and the channel above the
core. The largest single parts are the 2 pF MIM of the reference filter and the 1 pF MIM of the
``nbias`` filter.

Layouts of ``tia_bias``, ``tia_ref`` and ``tia_buffer`` (``make plots``):

.. image:: plots/tia_bias_layout.png

.. image:: plots/tia_ref_layout.png

.. image:: plots/tia_buffer_layout.png

Model
-----

``python3 -m model.bench`` builds a small-signal model of the whole TIA from an operating
point of the same netlists at each corner: every transistor's gm, gds, gmbs and charge
derivatives, every resistor (with its body's temperature factor read from the bias resistor)
and every capacitor, including the extracted wiring. Its bandwidth agrees with the
transistors' ``.ac`` within 0.14 % at every corner and within 0.19 % at ten spot checks
outside them (on the extracted macro). Its noise is white channel noise and 4kT/R only, so it
reads about 20 % below the noise bench and serves trends. The sweeps over photodiode
capacitance, supply and temperature are in the model sweep table (``doc/sweeps.rst``). Two of
its points miss the phase margin row, both with a 50 fF photodiode at ss_cold and 1.89 or
1.98 V, below the specified 100 fF (see below). No point within the specified range misses a
limit of the specification's rows.

Not specified or not measured
-----------------------------

* Output impedance and the response to a dc photocurrent are not measured. This release has no
  dc photocurrent cancellation, so a dc current shifts the output level by Zt times the current.
* The pole-zero comparison with ngspice ``.pz`` is missed and reads 100 %. On the transistors
  ``.pz`` returns 1682 roots below 3 GBW that have no partner in the model, and on the model's
  own linear netlist it gives up and leaves 14 unpaired (see the pole-zero table). The roots
  that pair on the transistors, the dominant closed-loop pair at 311 MHz and the inner-loop
  pair at 1.73 GHz among them, agree within 4.5 % up to 1.1 GHz and within 2.7 % for those two
  pairs.
* Below the specified 100 fF the inner compensation loop's resonance can cross unity. With a
  50 fF photodiode at ss_cold and 1.98 V the loop gain rises to +0.6 dB at 1.4 GHz and crosses
  unity there with 32 degrees (loop bench on the extracted macro, ``signoff sim
  benches/sweeps.toml loop``), and at 100 fF it peaks 1.0 dB below unity. Keep the photodiode
  at 100 fF or more.
* The ``en`` input has no hysteresis, and ``en`` edges slower than 1 us are not simulated. The
  ``ready`` detector has a Schmitt trigger of its own.
* ESD protection and the input pad are not part of the IP.
