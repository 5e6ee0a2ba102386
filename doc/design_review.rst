Design review
=============

The architecture was reviewed before design work by reviewers who had only the specification
and the plan. Each finding below gives its failing case, its severity, what was done and the
test or run that now covers it. Later cases, found while the typical-corner circuit was built
and simulated, follow in the same form. Figures are from the schematic netlists in
``signoff run signoff/tia.toml`` of 2026-12-25 unless a row names another run.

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
     - Cf is 120 fF and sized at 300 fF. Measured peaking is at most 0.45 dB (ff_hot, 300 fF).
     - ``peaking`` and ``stability`` rows at every corner and 100, 200, 300 fF
   * - 2
     - Non-dominant poles budgeted too close
     - A pole at 2.2 GBW leaves 44.8 degrees at tt, 200 fF.
     - serious
     - The loop margin is read at every unity crossing of \|T\|, and the worst is 63.9 degrees
       (ss_cold, 300 fF). The pole positions themselves wait for the model.
     - ``stability`` row; ``test_second_crossing_margin``; ``pz`` row (pending)
   * - 3
     - Bode margin blind to right-half-plane poles
     - Cc1 on ``fbr`` turns the outer loop positive and a plain Bode reading passes.
     - serious
     - ``pm_deg`` is given only when T(0) is real and positive, the phase stays below 0 up to
       crossover, and the 2 uA step settles with ringing that decays at least as fast as a
       45 degree loop's. Each failed condition is logged on its own line.
     - planted fault ``outer_capacitor_on_fbr`` fails ``stability`` at all 15 points through
       the step check and the phase check; ``test_right_half_plane_twins_give_no_margin``;
       ``test_loop_with_ringing_step_has_no_margin``
   * - 4
     - Slew at ss_cold unbudgeted
     - With Cc1 near 1.1 pF the tail slews 0.17 V/ns against 0.23 V/ns needed at 60 uA.
     - serious
     - Cc1 is 102 fF. I_tail/Cc1 is 1.19 V/ns and (I3 - 60 uA)/C_cout is 0.68 V/ns at ss_cold.
     - ``eye`` row at ss_cold, 60 uA (98.2 %); slew bench at ss_cold
   * - 5
     - ``startup_us`` has no reliable reference
     - The ramp ends exactly at 1.62 V at the slow corners, so a crossing search can miss it.
     - moderate
     - t_ref is computed from the source definition. The run fails when the start-up branch
       carries over 1 % of the bias current 2 us after t_ref.
     - ``startup`` row at every corner (0 us); ``tests/test_startup.py``
   * - 6
     - Model rows one-sided and pole matching undefined
     - A signed error of -30 % passes a one-sided bound.
     - moderate
     - Not built yet. The model bench will report absolute errors and match roots below
       3 GBW by log-frequency.
     - ``model_bw`` and ``pz`` rows (pending)
   * - 7
     - Split node passes only part of the current
     - Equal halves give g r near 1, so only half of the injected current reaches ``o1``.
     - moderate
     - The triode half is 8 times the saturated half's length, which gives g r of about 3.3
       (77 %), short of the plan's 4. A longer half adds input capacitance and noise. GBW holds
       860 MHz or more at the slow corners.
     - ``gbw`` row; open item ``split_node_fraction``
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
     - The pair runs in strong inversion (gm/Id about 7.5) because vref near 1.0 V forces a
       large Vgs. The spread is budgeted instead: GBW is 860 to 1368 MHz over the corners.
     - ``gbw`` row at ss_cold and ss_hot; ``stability`` and ``peaking`` at ff_hot
   * - 10
     - Headroom at ss_cold worked with typical values
     - vref near 1.03 V puts ``cout`` at 1.41 V against a 1.42 V ceiling.
     - moderate
     - vref is 0.969 V at ss_cold, the 60 uA top of ``cout`` is 1.38 V, and the stage-3 source
       ceiling is 1.52 V, which leaves 134 mV.
     - ``compression`` and ``compression_mismatch`` rows; headroom table of the error budget
   * - 11
     - Start-up timed to the first 90 % crossing
     - A bias that overshoots to 160 % passes 90 % before t_ref and reads 0 us, although it
       settles 4 us later. A current that crosses 90 %, collapses and recovers hides the same
       way.
     - moderate
     - The bias is up at its last entry into a band of +/-10 % around the current at the end of
       the run (t_ref + 5 us at the final supply), after which it stays in the band.
     - ``test_overshoot_is_timed_at_its_late_band_entry`` and
       ``test_collapse_and_recovery_is_timed_at_the_recovery``; ``startup`` row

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
   * - 12
     - Inner compensation loop resonance
     - The first core cut gave a second unity crossing of \|T\| near 1.75 GHz with 10 degrees at
       tt, 100 fF, while the first crossing read 97 degrees.
     - serious
     - Stage 2 was cut to 60 uA in a 6 um PMOS, Cc2 raised to 460 fF, Cc1 cut to 102 fF and
       Rc1 to 100 ohm. |T| now stays 4 dB or more below unity above 800 MHz.
     - ``stability`` row (worst crossing); ``test_second_crossing_margin``
   * - 13
     - Step check passed the planted fault
     - With the final core, Cc1 on ``fbr`` leaves the closed loop stable but ringing at about
       1 GHz for 20 ns, which "settles with decaying ringing" accepted.
     - moderate
     - The step's ringing is held to the decay of a 45 degree second-order loop.
     - planted fault; ``test_ringing_below_45_degrees_fails``
   * - 14
     - Tail at the edge of saturation
     - The tail has 127 mV across it against a Vdsat of 130 mV at tt, so it carries 164 uA
       instead of 200 uA.
     - moderate
     - Open. All rows hold, but gm1 and the slew depend on the tail's Vds.
     - slew bench; open item ``tail_headroom``
   * - 15
     - Noise above the plan's estimate
     - 84.2 nA at ff_hot against an estimate of 45 nA. The stage-1 mirror, the gate lines and
       the triode halves add noise the plan left out.
     - moderate
     - Open for the stretch row. The 90 nA row holds at every corner.
     - ``noise`` row; noise breakdown; open item ``stretch_noise``
   * - 16
     - Open-loop GBW read at the unity crossing
     - The compensation zeros flatten \|A\| near unity, so the crossing read 1.9 GHz or nothing.
     - minor
     - GBW is read as f times \|A\| where \|A\| falls through 10.
     - ``test_open_loop_gbw_ignores_the_shelf``; ``gbw`` row
