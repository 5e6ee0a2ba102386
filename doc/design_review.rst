Design review
=============

The architecture was reviewed before design work by reviewers who had only the specification
and the plan, and again after the typical-corner release, with the layout plan. Each finding
below gives its failing case, its severity, what was done and the test or run that now covers
it. Cases 1 to 10 are the first round and cases 11 to 16 the second. Cases found while the
circuit and the layout were built follow in the same form. The third round covers the
power-down mode and the pole-zero check, and the fourth, which closes the page, the bandwidth
stretch, the clean wake-up and the drawn macro. Figures are from
``signoff run signoff/tia.toml`` of 2026-12-25 on the extracted ``tia_core`` unless a row names
another run. "Crossings" means ``make crossings`` of the same day (``doc/crossings.rst``).

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 20 16

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - Damping sized at 200 fF typical
     - Cf of 90 fF with a 650 MHz amplifier peaks 2.2 to 3.1 dB at 300 fF, ff_cold.
     - serious
     - Cf is sized at 300 fF and low passives. With the faster core it is 108 fF, and peaking
       is at most 0.93 dB (ff_hot, 300 fF) and 1.15 dB at the worst crossing.
     - ``peaking`` and ``stability`` rows at every corner and 100, 200, 300 fF; crossings
   * - 2
     - Non-dominant poles budgeted too close
     - A pole at 2.2 GBW leaves 44.8 degrees at tt, 200 fF.
     - serious
     - The loop margin is read at every unity crossing of \|T\|, and the worst is 56.1 degrees
       (ff_hot, 300 fF), 52.6 at the worst crossing. The model's pole-zero table places the
       amplifier's non-dominant pair at 1438 MHz (damping 0.39) with the split-node zero at
       1313 MHz beside it, and the next pair at 3687 MHz, 3 GBW (``doc/pole_zero.rst``, model).
     - ``stability`` row; ``test_second_crossing_margin``; ``make pole-zero``
   * - 3
     - Bode margin blind to right-half-plane poles
     - Cc1 on ``fbr`` turns the outer loop positive and a plain Bode reading passes.
     - serious
     - ``pm_deg`` is given only when T(0) is real and positive, the phase stays below 0 up to
       crossover, and the 2 uA step settles with ringing that decays at least as fast as a
       45 degree loop's. Each failed condition is logged on its own line.
     - planted fault ``outer_capacitor_on_fbr`` (schematic and drawing) fails ``stability`` at
       all 15 points; ``test_right_half_plane_twins_give_no_margin``;
       ``test_loop_with_ringing_step_has_no_margin``
   * - 4
     - Slew at ss_cold unbudgeted
     - With Cc1 near 1.1 pF the tail slews 0.17 V/ns against 0.23 V/ns needed at 60 uA.
     - serious
     - Cc1 is 300 fF with a 400 uA tail. I_tail/Cc1 is 0.75 V/ns and (I3 - 60 uA)/C_cout is
       0.43 V/ns at ss_cold, with the capacitors at their high corner (slew bench, schematic).
     - ``eye`` row at ss_cold, 60 uA (99.8 %); slew bench at ss_cold
   * - 5
     - ``startup_us`` has no reliable reference
     - The ramp ends exactly at 1.62 V at the slow corners, so a crossing search can miss it.
     - moderate
     - t_ref is computed from the source definition. The run fails when the start-up branch
       carries over 1 % of the bias current 2 us after t_ref.
     - ``startup`` row at every corner (0 us, also with the ``nbias`` filter);
       ``tests/test_startup.py``
   * - 6
     - Model rows one-sided and pole matching undefined
     - A signed error of -30 % passes a one-sided bound.
     - moderate
     - The model bench prints absolute errors. Roots below 3 GBW are paired by nearest
       log-frequency within the same half plane, and an unpaired root is a count mismatch. The
       bandwidth error is 0.11 % or less at the five corners. The pz row is missed because
       ngspice's ``.pz`` gives up and leaves out a pole pair (design note "ngspice .pz misses
       roots of the whole TIA").
     - ``model_bw`` row; ``pz`` row (open); ``tests/test_roots.py``, ``tests/test_model.py``
   * - 7
     - Split node passes only part of the current
     - Equal halves give g r near 1, so only half of the injected current reaches ``o1``.
     - moderate
     - The triode half (l=0.5) was shortened for noise and headroom, which gives g r of 2.6 at
       tt and 1.4 at ss_cold, short of the plan's 4. GBW holds 971 MHz or more at the slow
       corners, and both compensation branches keep 46 degrees or more.
     - ``gbw`` row; ``scripts/compensation_loop.py``; open item ``split_node_fraction``
   * - 8
     - Loop bench cannot reuse the top's wire loads
     - Rewiring the leaves for the loop bench loses the input-net wire load.
     - moderate
     - ``tia_open`` keeps ``fb`` and ``inn`` apart, and ``tia`` is built on it.
     - ``loop`` bench instantiates ``tia_open``
   * - 9
     - 1/R tracking holds only at the bias core's inversion level
     - A weak-inversion pair widens the GBW spread to 2.9.
     - moderate
     - The spread is budgeted: GBW is 971 to 1541 MHz over the five corners and 818 to
       1909 MHz over the crossings (extracted), and the loop is damped at both ends.
     - ``gbw`` row at ss_cold and ss_hot; ``stability`` and ``peaking`` at ff_hot; crossings
   * - 10
     - Headroom at ss_cold worked with typical values
     - vref near 1.03 V puts ``cout`` at 1.41 V against a 1.42 V ceiling.
     - moderate
     - vref is 0.997 V at ss_cold, the 60 uA top of ``cout`` is about 1.38 V, and the stage-3
       source ceiling is 1.52 V, which leaves about 135 mV.
     - ``compression`` and ``compression_mismatch`` rows; headroom table of the error budget
   * - 11
     - Start-up timed to the first 90 % crossing
     - A bias that overshoots to 160 % passes 90 % before t_ref and reads 0 us, although it
       settles 4 us later. A current that crosses 90 %, collapses and recovers hides the same
       way.
     - serious
     - The bias is up at its last entry into a band of +/-10 % around the current at the end of
       the run (t_ref + 5 us at the final supply), after which it stays in the band.
     - ``test_overshoot_is_timed_at_its_late_band_entry`` and
       ``test_collapse_and_recovery_is_timed_at_the_recovery``; ``startup`` row
   * - 12
     - Noise margin thinner than the input-node budget
     - 88.4 nA at ff, 1.62 V, 125 C, low passives, and 15 to 20 fF on the input node would
       cross 90 nA.
     - serious
     - The pair carries 400 uA in a wider saturated and a shorter triode half, and ``nbias`` is
       filtered. Noise is 55.9 nA at the worst crossing on the schematic and 56.5 nA on the
       extracted core, whose input node carries 18.4 fF.
     - ``noise`` row on the extracted core (54.1 nA worst); crossings on both netlists;
       ``scripts/parasitics.py``
   * - 13
     - Bandwidth margin thin where passives run high
     - 163 MHz at ff, 125 C, high passives, where the Rf Cf pole sets it.
     - serious
     - Cf is 108 fF and the GBW higher. Bandwidth is 211.5 MHz at the worst crossing on the
       schematic and 204.9 MHz extracted, with 5.1 fF from ``cout`` to ``fb``.
     - ``bw`` row on the extracted core (213 MHz worst); crossings
   * - 14
     - Phase margin and peaking on the 3 GBW floor at one crossing
     - 53.9 degrees and 0.68 dB at ss, 1.62 V, -40 C, low passives, 300 fF, before ``o1`` gains
       its layout capacitance.
     - moderate
     - Every row of the models configuration simulates the extracted core. The worst crossing
       gives 52.6 degrees and 1.15 dB on it.
     - ``stability`` and ``peaking`` rows on the extracted core; crossings
   * - 15
     - ABBA rows cannot be drawn as written
     - A and B of the saturated row share no net, the triode order gave ``fbl`` two end
       diffusions, and the mirror was nf=1.
     - moderate
     - Saturated halves as islands A B B A. Triode halves as
       ``tail A fbl A tail B fbr B tail B fbr B tail A fbl A tail``, which gives ``fbl`` and
       ``fbr`` two inner columns each. Mirror nf=2 in ABBA. The schematic takes the drawn
       junctions.
     - LVS in ``signoff/tia_core.toml``; planted fault ``input_finger_miswired``; extracted
       ``fbl`` 17.3 fF and ``fbr`` 16.5 fF
   * - 16
     - Stage-1 tail in triode
     - Vds 127 mV against 130 mV Vdsat at tt and 93 mV at ss_cold.
     - moderate
     - The saturated halves run nearer weak inversion and the reference's headroom resistor
       lifts ``vref`` by about 30 mV. The tail has 157 mV against 93 mV at ss_cold (64 mV
       over).
     - slew bench at ss_cold; tail margin column of the crossings table

Cases found while building
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 20 16

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 17
     - Inner compensation loop resonance
     - The first core cut gave a second unity crossing of \|T\| near 1.75 GHz with 10 degrees at
       tt, 100 fF, while the first crossing read 97 degrees.
     - serious
     - Stage 2 was slowed and Cc2 raised. The stability row reads the worst of all crossings.
     - ``stability`` row (worst crossing); ``test_second_crossing_margin``
   * - 18
     - Step check passed the planted fault
     - With the first core, Cc1 on ``fbr`` left the closed loop stable but ringing at about
       1 GHz for 20 ns, which "settles with decaying ringing" accepted.
     - moderate
     - The step's ringing is held to the decay of a 45 degree second-order loop.
     - planted fault; ``test_ringing_below_45_degrees_fails``
   * - 19
     - Open-loop GBW read at the unity crossing
     - The compensation zeros flatten \|A\| near unity, so the crossing read 1.9 GHz or nothing.
     - minor
     - GBW is read as f times \|A\| where \|A\| falls through 10.
     - ``test_open_loop_gbw_ignores_the_shelf``; ``gbw`` row
   * - 20
     - Filter on ``pbias`` lifts the loop gain
     - With 100 kohm and 1 pF on both gate lines, the phase of T rose to 44 degrees before
       crossover at tt, because the stage-3 source couples ``cout`` into a high-impedance
       ``pbias``.
     - serious
     - Only ``nbias`` is filtered.
     - ``stability`` row at every corner
   * - 21
     - Cc1 branch loop with 15 degrees
     - After the resize, the Cc1 branch broken at ``fbl`` crossed at 1.47 GHz with 14.8 degrees
       at ss with low passives, -40 C, while the TIA loop showed 53 degrees.
     - serious
     - Cc2 raised to 345 fF. The branch keeps 46 degrees or more at every corner and crossing.
     - ``scripts/compensation_loop.py outer``; step check of the ``stability`` row
   * - 22
     - Parasitic budgets missed
     - The extracted core misses five of the six wiring budgets (18.4 fF on the input node,
       29.4 fF on ``o2``).
     - minor
     - Two redraws kept, one failed DRC. The rows hold on the extracted core with the schematic
       margins, so the misses stay listed.
     - ``scripts/parasitics.py``; crossings; open item ``parasitic_budgets``
   * - 23
     - ngspice ``.pz`` misses roots
     - At tt, ``.pz`` of the closed loop gives up at its iteration limit and returns 12 poles
       below 3 GBW, where the model has 14. The missing pair at 1367 MHz shows in the
       transistors' own ``.ac``, which the model follows within 0.4 dB up to 2 GHz.
     - moderate
     - Four recorded attempts (both kinds in one run, separate runs, other ports, the schematic
       core) gave no complete list. The row stays open as out of reach, with the model within
       2.1 % of every root that ``.pz`` returns.
     - ``pz`` row (open); ``doc/pole_zero.rst``
   * - 24
     - Planned Rf fault is caught by LVS
     - The plan's fault draws Rf too short in the layout script only, on the ground that LVS
       does not compare resistor bodies. signoff's LVS compares resistor W and L within 1 %, so
       Rf drawn at l=23.25 already fails LVS and the extraction is refused, and no simulation
       sees it.
     - minor
     - The planted fault sizes Rf at l=13.55 in the schematic and the drawing alike, a slip
       that LVS cannot see. The layout script was first made to hold for any Rf length from
       12 to 24 um (the ``cout`` stack and track used to follow Rf's head into the ``cm1`` and
       ``cm2`` wiring), with the drawn GDS unchanged at 23.55. With the fault, zt falls to
       67.5 to 70.4 dBohm over the five corners (the sign-off run's fault check, extracted),
       and the model's figures move with it (Zt 69.04 dBohm, bandwidth 426 MHz against
       290 MHz at tt, model bench run by ``signoff sim`` on a faulted copy, extracted).
     - planted fault ``feedback_resistor_short`` (``zt`` row); model bench on the faulted copy
   * - 25
     - Model noise reads low
     - The model carries white channel noise (2/3 gd0 in saturation, rising to gd0 at vds = 0)
       and 4kT/R. It gives 35.8 nA at tt against 44.6 nA from the noise bench, because it
       leaves out flicker noise (about 9 % of the output noise power at tt, schematic noise
       breakdown) and the short-channel excess of the kit's thermal noise model. Rf's own
       share agrees exactly (23.9 nA of each total).
     - minor
     - The model's noise is used for trends only, and the sweep table says so. The noise row is
       judged on the noise bench.
     - ``noise`` row; ``doc/sweeps.rst``

Third round: power-down and the pole-zero check
-----------------------------------------------

The plan gained power-down, one more attempt at the pole-zero check and the drawing of the
other three leaves. Figures are from ``signoff run signoff/tia.toml`` of 2026-12-25 on four
extracted leaves, from each leaf's own analog configuration, and from ``make modes`` of the
same day, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 20 16

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 26
     - ``en`` has no defined state
     - An ``en`` left open, or driven from a register that resets low, leaves start-up to the
       chip's software, and an ``en`` at mid-rail half-enables the clamps and the start-up
       branch together.
     - serious
     - Three PMOS of l=20 in series pull ``en`` up (0.18 uA into an ``en`` driven low at tt).
       One inverter makes ``pd`` and a second restores ``en`` for the ``pbias`` clamp, so both
       clamps and the start-up gating switch on one edge. With ``en`` open the bias is up at
       most 0.12 us after the supply reaches 1.62 V (ff_cold). A 1 us ``en`` edge wakes the IP
       in at most 4.29 us (ss_hot).
     - ``startup_open`` row; ``wakeup`` row with 1 ns and 1 us edges; ``wakeup_ramp`` row
   * - 29
     - pz declared out of reach before its cause was attacked
     - The missing roots were traced to a netlist of about 500 unknowns, and no attempt had
       removed the kit's internal device nodes while keeping the signal path.
     - serious
     - The model bench writes its closed-loop network at the tt operating point as a linear
       netlist (67 unknowns with the core drawn, 81 with four leaves) and runs ``.pz`` on it
       beside the transistors. It returns more of the real roots, but it still gives up,
       misses the inner-loop pair and returns spurious pairs. Seven attempts are recorded.
       ``pz_error_pct`` counts each unpaired root as 100 %, so the row prints 100 % and stays
       open as out of reach. The real roots that ``.pz`` returns on the transistors up to
       1.1 GHz lie within 2.1 % of the model's.
     - ``pz`` row (open); ``tests/test_linear.py``; attempt records beside the design note
       "ngspice .pz misses roots of the whole TIA"
   * - 30
     - The planted power-down fault could pass
     - With ``start`` held low and only the pull-up left on, the fault adds about 1 uA; with
       only the pull-up switched, ``start`` floats and leakage may fire ``xmstart``.
     - serious
     - The design does both (pull-up gate on ``pd``, ``xmhold`` on ``start``). The fault puts
       the branch back as it was before the mode, in the schematic and the drawing alike, so
       LVS still matches. Its ``xmstart`` then pulls ``pbias`` against the clamp and the
       supply draws 1713 uA in power-down at tt, against 0.18 uA without it (the sign-off
       run's fault check, four extracted leaves).
     - planted fault ``startup_ungated`` (``pd_current_typical`` row)
   * - 31
     - Output pulse during wake-up
     - ``pbias`` returns in nanoseconds and the filtered ``nbias`` only after about 0.2 us, so
       the stage-3 source pulls ``cout``, and with it ``out``, high while the stage-2 sink is
       still off. After ``en`` pulses low for 200 ns at ss_hot, ``out`` rises 1.10 V above its
       dark level. Over every case and corner, ``out`` stays more than 0.1 V above its dark
       level for at most 0.82 us (read from the ``wakeup`` runs of the sign-off run).
     - moderate
     - Reported, not fixed. The limiting stage must ignore ``out`` for the wake-up time, which
       the datasheet says. Releasing the ``pbias`` clamp only once ``nbias`` is up would
       remove the pulse at the cost of one more comparator, and is left for a later release.
     - ``wakeup_excursion`` and ``wakeup_pulse_excursion`` rows (reported)
   * - 27
     - A bias resistor drawn as series segments changes every current
     - Each extra ``res_high_po`` head adds about 390 ohm to ``xr``, which LVS cannot see once
       it merges series resistors, and ``xrhead`` moves ``vref`` by about 20 mV a head.
     - serious
     - ``xr`` (w=1, l=30.5) and ``xrhead`` (w=1, l=12) are single straight pieces; both decks
       accept w=1 and Magic extracts it as the generic model. The filter resistors fold into
       segments that the schematics write too, shortened so that the extra heads leave the
       totals as they were (``xrfn`` six of 17.18 um, 108.3 against 108.4 kohm; ``xrfilter``
       ten of 26.1 um, 269.3 against 269.6 kohm at tt).
     - LVS of ``signoff/tia_bias.toml`` and ``signoff/tia_ref.toml``; the rows on four
       extracted leaves
   * - 28
     - Splitting the bias PMOS mirror breaks the gate-line unit
     - ABBA with two fingers each would make ``xmpdiode`` 4 um fingers while every PMOS
       source copies an 8 um unit.
     - serious
     - ``xmpdiode`` and ``xmpmirror`` are one 8 um finger each, sharing their source between
       dummies on ``vdd``. The schematic took the shared source's junctions.
     - LVS of ``signoff/tia_bias.toml``; ``bias_startup`` row
   * - 32
     - Benches blind on a drawn bias cell
     - Every bench read the bias current from ``xmref`` by name, and Magic renumbers the
       devices of an extracted cell, so no bench could tell whether the bias was up.
     - serious
     - The benches read a unit of the ``nbias`` gate line and a unit on the start-up node,
       placed on those nets outside the IP; the model finds the bias devices by their nets.
     - every row of ``signoff/tia.toml``; ``test_bias_devices_found_by_their_nets``
   * - 33
     - Offset taken from an unsettled output
     - The ``dc`` bench averaged the output from 2 to 4 us after power-up, while the
       reference filter was still settling, so the offset figures of the earlier releases
       (5.9 mV mean) measured the settling tail.
     - moderate
     - The bench runs to 16 us. The settled offset is 32.0 mV at tt, almost all of it the
       follower's drain-induced barrier lowering against its diode-connected replica; over
       30 samples it is 30.7 mV mean and 21.5 mV 3 sigma. The row is reported, not binding.
     - ``offset`` row (reported); design note "Dark transient ended before the output
       settled"
   * - 34
     - Extracted bias current differs at the slow and fast corners
     - ``xmk`` written as one instance with nf=8 gives 7.10 uA at ss_cold, the eight extracted
       fingers 6.87 uA (-3.2 %), and +3.1 % at ff_cold; tt agrees.
     - minor
     - None: the rows are judged on the extracted netlist, which every row holds, and the
       schematic is kept as LVS matches it.
     - ``bias_startup`` row; every row on four extracted leaves


Fourth round: bandwidth stretch, clean wake-up, supply and overload
-------------------------------------------------------------------

The plan gained the bandwidth stretch at every corner, a clean and fast wake-up, the
supply and overload benches, and the drawn macro (cases 39 and 41, whose figures are on the
extracted macro). Figures are from ``signoff run signoff/tia.toml`` of 2026-12-25
on four extracted leaves, from the locked corners of ``make crossings`` of the same day for the
wake-up rows and the crossings, and from each leaf's own analog configuration, unless a row
names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 20 16

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 35
     - The wake-up hold had the wrong trigger, and neither way of holding worked
     - A ready taken from ``start`` reads "ready" all through power-down. The hold switches
       cannot hold ``cout`` against the stage-3 source, and the ``pbias`` clamp would hold the
       bias core's own diode.
     - serious
     - ``ready`` comes from five units of the filtered ``nbias`` against four of ``pbias``,
       squared by a Schmitt trigger, forced low while ``pd`` is high and reset by it, with a
       long pull-up for a defined level while both lines are dead. The stage-3 source was not
       given a switched gate line after all: copied from ``nbias`` it formed a local loop
       through the sinks' drain-gate capacitance (no margin at 300 kHz), and switched onto
       ``pbias`` its 0.5 pC of gate charge collapsed the bias for 150 ns and the detector
       cycled. What the switched line was to protect, ``out``, is instead kept apart from the
       follower by an NMOS switch (``xmconnect``) and held at ``vss`` until ``ready``.
     - wakeup_excursion, wakeup_pulse_excursion, wakeup_ramp_excursion (at most 21.4 mV);
       fault "wake-up unsequenced"; design notes "Stage-3 gate line copied from nbias rings
       at 300 kHz" and "Stage-3 gate line switched onto pbias collapses the bias"
   * - 36
     - Released into a charged ``vref`` with ``in`` at ``vss``, the loop slews ``cout``
     - Released from ``vss``, the loop must lift the input node by 1 V and holds ``cout`` at
       its ceiling for several ns, 0.5 to 0.7 V on ``out``.
     - serious
     - Holding ``cout`` at ``vref`` was tried and failed: a PMOS hold at ss_cold left ``cout``
       near 0.1 to 0.35 V, and at release ``out`` rose 118 to 335 mV above dark on the
       schematic. With the output switch the loop, the stage-3 source and the reference all
       settle behind the open switch, so at ``ready`` the follower already sits at its dark or
       lit level and ``out`` steps straight to it. The cost is the switch in the output path
       (buffer bandwidth 2.33 GHz at ss_hot against 3.24 GHz).
     - wakeup_light and wakeup_light_excursion with 60 uA of dc light (1.30 us, 24.8 mV);
       buffer_bw row; design note "Holding cout at vref cannot give a clean release"
   * - 37
     - The filter bypass opened with its charging current, and an NMOS bypass turns off early
     - The filter then settles 0.3 V to 5 mV in 2.7 to 3.0 us at the slow corners.
     - serious
     - A PMOS bypass across the filter, opened on ``ready``, fed by ``xmsource`` on the
       unswitched ``pbias``. With its well on ``vdd`` it charged the 2 pF at only 1.5 uA at
       ss_cold, so it and a half-size dummy that takes back its charge sit in a well of their
       own on ``vraw``. The noise row moved by under 0.1 nA at every corner (the resized core
       with and without the wake-up circuits, both on four extracted leaves).
     - wakeup rows at 2 us (at most 1.36 us, ss_cold); noise row; design note "Filter
       bypass too weak at ss_cold with its well on vdd"
   * - 38
     - The wake-up and start-up rows passed an IP that never wakes
     - With ``out`` stuck at ``vss`` the wake-up read 0 us and the excursion 0 mV.
     - serious
     - A twin with ``en`` tied high and a 10 uA, 200 ns light pulse at the end of the
       ``wakeup`` and ``startup`` decks. The IP counts as on only when its final ``out`` is
       within 5 mV of the twin's and its step within 10 %, and the twin's own step must reach
       the specification's transimpedance, because a schematic fault holds the twin too.
     - wakeup_light_on row; fault "ready stuck low"; ``tests/test_wakeup.py`` (stuck at 0 V,
       stuck at the dark level, a working IP, a missing twin); design note "A twin shares
       every schematic fault"
   * - 39
     - Extracting the macro flat would detach the bias probes
     - A probe through the ``tia`` wrapper names no node once ``tia_open`` is extracted flat.
     - serious
     - Every deck instantiates ``tia_open`` with ``fb`` and ``inn`` joined and probes by
       ``x1.<leaf>.<net>``, which signoff renames for the flat macro. The post command, the
       model and the compensation-loop script fail on a probed net or source that the run's
       netlists do not hold, and the model finds blocks and roles by flat net names.
     - every row of ``signoff run signoff/tia.toml`` on the extracted macro, with its five
       faults caught (start-up probe 39.4 uA at its peak at tt);
       ``tests/test_probes.py`` (present, wrapper, misspelt, missing and garbled, on both
       forms); ``tests/test_model.py`` (roles and bias devices on both forms); design note
       "Bias probes detach from the flat macro"
   * - 40
     - The stretch's GBW step assumed a weak-inversion input pair
     - 1.4 times the current would give about 1.2 times the GBW and cost tail margin.
     - moderate
     - Measured first with a pair bench. GBW is the triode half's conductance over Cc1, and a
       long triode half conducts in proportion to mobility, so the cold corners had the most
       GBW against an unmoved non-dominant pair. The triode halves went to minimum length
       (w=48), stage 2 to 180 uA, Cc1 to 365 fF, Cc2 to 385 fF and Cf to 94 fF, with no
       current added to the pair. The least tail margin is 53.0 mV (ff_cold, schematic,
       ``make crossings``). The compensation branches' own margins fell to
       38.7 and 42.4 degrees at their worst crossing, while the TIA loop holds 50.9 degrees.
     - bw_stretch met at every corner (255 MHz at ss_hot, 254 MHz on the extracted macro);
       247.2 MHz at one crossing (246.6 MHz on the extracted macro), listed
       as pending; attempt records under ``doc/notes/bw-stretch-attempts/``
   * - 41
     - The lighter input node of the drawn macro lifts the inner-loop resonance
     - With a 50 fF photodiode at ss_cold and 1.98 V, \|T\| rises back to +0.6 dB at 1.4 GHz and
       crosses unity a second time with 32.1 degrees on the transistors. At 100 fF it peaks
       1.0 dB below unity.
     - moderate
     - None yet. The specification's rows set the photodiode at 100 to 300 fF, where every
       corner and sweep point holds, and the datasheet limits the photodiode to that range.
       The estimates had put about 15 fF more on the input node, which hid the peak (49.9
       degrees at the same point). Found by ``make sweeps`` on the extracted macro.
     - model sweep misses table (``doc/sweeps.rst``); ``signoff sim benches/sweeps.toml loop``
       at ss_cold, 1.98 V, 50 and 100 fF; listed in ``signoff/pending``; design note
       "Inner-loop resonance crosses unity with a 50 fF photodiode"
   * - 42
     - ``en`` low for under 20 ns can raise ``ready`` before the bias is up
     - ``out`` pulses above its level and can read as a one.
     - moderate
     - None; the datasheet requires ``en`` low for at least 20 ns.
     - no bench
