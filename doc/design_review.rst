Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below has a failing case, its
severity, the fix taken into the plan, and the test or run that covers it.
The result column gives the outcome of that run in this tree and names the
run. Runs are of the transistor schematic unless the row says otherwise.

Plan findings
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 1
     - The kit moves every res_generic_po termination with the MIM corner
       (41 ohm at ff_cold, 61 ohm at ss_hot). Three low-pass branch-lines
       give 5.96 deg RMS at ff_cold on an ideal chain.
     - high
     - Input hybrid low-pass, interpolators high-pass, so their quadrature
       errors cancel; both centred between the paired corners.
     - Bench ``hybrids`` (three hybrids alone with kit terminations, ideal
       weights, 32-state RMS), row ``hybrids_phase_error_rms``, and
       ``sparams.phase_rms_deg`` and ``function.phase_rms_deg`` at ff_cold
       and ss_cold. In the signoff run of .ci/run on commit a03462b: the hybrids alone give 0.91 deg at tt and 2.07 deg at ss_cold, over the 1.8 deg budget (pending); the chain gives 2.93 deg (sparams) and 3.15 deg (function) at ss_cold, and 1.08 and 1.05 deg at ff_cold.
   * - 2
     - A low-pass interpolator would join VDD-biased VGA outputs to the
       terminations through inductors and draw tens of milliamperes, or put
       the output SPDT near VDD.
     - high
     - Every passive RF node at 0 V, MIM DC blocks at the stage gates and
       outputs, high-pass interpolators whose VGA-side shunt inductors
       return to VDD.
     - Bench ``dcplan`` (DC level of every passive RF node and SPDT throw,
       current in each termination), rows ``dcplan_rf_nodes`` and
       ``dcplan_terminations``, and ``supply.active_mw`` at tt. In the signoff run of .ci/run on commit a03462b: every passive RF node within 6e-11 mV of 0 V and every termination under 2e-9 uA at all five corners; 80.3 mW at tt. The printout was run in active mode only, not in keep-alive.
   * - 3
     - A model that cascades block gains taken between ideal 50 ohm ports
       cannot see the termination corner, and misses the chain by 2.9 deg.
     - medium
     - The model solves the network from same-corner block S-matrices with
       the real terminations.
     - ``model.phase_rms_delta_deg`` at ff_cold and ss_hot. Not yet run:
       the model is not built.
   * - 4
     - An ungated 50 MHz clock into the sequencer draws 13 to 19 uA at
       ff_hot in deep sleep, over the 10 uA limit.
     - high
     - One sky130_fd_sc_hd__dlclkp clock gate, enabled unless the mode is
       deep sleep and the sequencer is already asleep.
     - ``supply.sleep_ua`` at ff_hot with the gate-level sequencer on VDD.
       Not yet run: the sequencer is not built, and the supply bench has no
       clocked logic yet.
   * - 5
     - A start-up that reacts only to a supply ramp, or that disarms when
       bias_en falls mid-start, passes a start-up row measured on a supply
       ramp alone.
     - high
     - ``bias.startup_us`` is the worst of three starts: supply ramp,
       bias_en after deep sleep, and bias_en again one clock after it fell
       mid-start.
     - Bench ``bias`` at every corner. In the signoff run of .ci/run on commit a03462b: 0.14 to 0.28 us, worst at ss_cold. With the core forced to zero at tt the bench printed no figure (a scratch run, not kept as a row).
   * - 6
     - Timed from rf_en, a chain that settles 85 ns after rf_en passes, yet
       wakes 105 ns after the mode pin.
     - high
     - ``wake_ns`` is timed from the mode pin, changed 0.5 ns after a clock
       edge, with rf_en and precharge one clock period later.
     - Bench ``wake`` at every corner. In the signoff run of .ci/run on commit a03462b: 37.4 to 44.8 ns from the mode pin, worst at ss_cold.
   * - 7
     - A chain stuck in its zero-current state settles at once onto a dead
       final value and passes the wake and power rows.
     - medium
     - A settling measurement checks its final value against an absolute
       floor (gain above -12 dB, bias core current within 30% of design)
       and prints no figure when it fails.
     - tests/test_tone.py and tests/test_wake_case.py, the latter on a
       dead-chain wake waveform recorded in tests/cases. Both tests pass in make check. The dead-chain case is a wake run at tt with bias_en held low; its final gain is -144 dB and the measurement refuses it. The nodeset run named in the plan was not made, because the start-up pulls the core out of a nodeset; the held-low bias_en stands in for it.
   * - 8
     - After deep sleep, stage gate and filter nodes recharge through
       res_high_po. A 500 ns filter is still 25% off at 1 us, unseen by a
       bias bench that loads only the bias block.
     - medium
     - Every bias filter settles within 150 ns without precharge, precharge
       is pulsed over the last cycles of the start wait, and the bias bench
       carries the stage bias networks.
     - ``bias.deep_wake_error_pct`` at every corner, stage networks
       attached. In the signoff run of .ci/run on commit a03462b: at most 1.5e-5 % (ss_cold), with buffer, driver and VGA pair attached. Settling of each filter without precharge was estimated (about 30 ns time constant, 1% in 140 ns for the buffer and driver) and measured on the VGA gate bias from an ideal current step (144 ns at ss_cold), not as a row.
   * - 9
     - The gain table's rows add to +3.4 dB, not the -0.6 dB it stated.
     - medium
     - Table corrected to +4.0 dB.
     - ``sparams.gain_mean_db`` at tt. In the signoff run of .ci/run on commit a03462b: +3.36 dB at tt, inside the expected +3 to +4 dB; 0.58 dB at ss_cold is the lowest corner.

Second review of the plan
-------------------------

These cases were found by reading the plan and the specification. Each is
kept here with its status in this tree.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - #
     - Case
     - Status
     - Rule or row
   * - 1
     - A keep-alive request that lands while the bias core is still
       starting after deep sleep would raise ready on a core that has not
       started.
     - Not built yet: the sequencer does not exist.
     - The sequencer must run its start count whenever bias_en rises, in
       any mode, and hold the keep-alive to active sequence until that
       count ends. Its logic bench must hold both sequences. Listed in
       signoff/pending under ``sequencer``.
   * - 2
     - Ready comes from a cycle count, so a chain that settles after ready
       still passes the wake and start-up rows.
     - Wake part handled; deep-sleep part not built yet.
     - The wake bench prints ``ready_margin_ns``, the time from settling
       to the ready edge that the default cycle counts give, held by the
       row ``wake_ready_margin`` at every corner. The matching check from
       deep sleep, with the shipped START_CYCLES, waits for the sequencer
       and is listed in signoff/pending.
   * - 3
     - With no minimum input delay on the mode pins, the clock tree can let
       the same edge capture a new mode, so the wake bench reads a clock
       period short.
     - Not built yet: the sequencer and its flow do not exist.
     - The flow must set a minimum input delay of 0.5 ns or less on the
       mode pins, and the wake bench must refuse a run in which rf_en rises
       before the clock edge after the mode change. Listed in
       signoff/pending under ``sequencer``.
