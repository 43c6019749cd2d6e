Design review
=============

The plan of the channel was reviewed before design work by reviewers who had only the specification and the plan. They worked concrete cases through it by hand and with cycle-level models, recomputed its budgets, and reported the faults below, each with its failing case. Every fix is in the plan that the circuits follow. The last column gives the run that covers each finding and what it measured. Unless a row says otherwise, figures come from schematic simulations with ``signoff sim``, and the runs are repeated with ``make review`` (review cases) or ``make check`` (rows of the specification).

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 25 35

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run, and result
   * - DR-1
     - high
     - With both synchroniser flops on the rising edge a bit takes 3 cycles, and with ``pgood`` 10 ns after an edge ``done`` rises 8.5 to 9.0 us after ``pgood``, past the 8 us limit.
     - ``cmp`` is sampled on the falling edge and again on the rising edge, so a bit takes 2 cycles and ``done`` comes within 13 rising edges.
     - ``logic_cosim`` at tt with ``pgood`` 0, 10 ns, 0.25 us and 0.49 us after an edge: ``done_us`` 5.50, 5.99, 5.75 and 5.51. ``calibration`` with ``pgood`` 10 ns after an edge: 5.99 us at tt, slow_cold and fast_hot. Passed. The ``logic`` bench (``benches/trim_cal_tb.sv`` in Icarus against a behavioural hysteretic comparator) starts a search with ``pgood`` at every 10 ns phase of the 500 ns clock, 1000 searches, and the latest ``done`` comes at the 12th rising edge after ``pgood``, against 13 (row ``logic_bench``, 0 failures). Passed.
   * - DR-2
     - high
     - While the trial centre lies within h/2 of the reference the comparator keeps its last output, so a search with 8 mV of hysteresis ends up to LSB + h (12.8 mV at 85 C) from the reference.
     - Hysteresis of 2 to 4 mV at every corner, and a budget of LSB(85 C) + h + DAC error of at most 11 mV.
     - ``calibration`` prints ``hysteresis_mv`` beside ``residual_mv``. Nominal devices: 3.25 and 2.83 mV (tt), 4.13 and 3.70 mV (slow_cold, -20 C), 3.10 and 3.28 mV (fast_hot). The 20-sample rows at slow_cold (run full2): residual 1.7 to 6.2 mV, against 12 mV, with hysteresis 3.9 to 4.5 mV at -20 C and 3.1 to 3.4 mV at 85 C. The ``comparator`` bench reads 2.6 mV (-20 C) and 2.0 mV (85 C) for the same design. The residual passed. The hysteresis is above 4 mV at -20 C in the ``calibration`` bench, and the two benches disagree (see the design notes). Later: the disagreement came from the ramp rate (50 against 1 mV/us). With the ``calibration`` bench at 10 mV/us and the hysteresis source at L 7 um, the schematic reads 2.21 to 2.90 mV (``comparator``) and 2.52 to 3.41 mV (``calibration``) at tt, slow_cold (-20 C and 85 C) and fast_hot. Drawn, the ``comparator`` bench reads 2.14 mV at tt and 1.12 to 1.56 mV at tt with low and high passives (CROSS in the second review, and the design notes). Residual 1.7 to 6.5 mV over 40 samples (CI run of commit 869a668). The low drawn readings came from the ``comparator`` bench, which read ``vref`` at the instant of the trip, when the output edge kicks it through the pass device by up to 1.3 mV. It now reads ``vref`` 200 ns before each trip. Drawn, with the lead capacitors of N-3 (commit 80f2b98): 2.61, 3.06 and 2.50 mV at tt, slow_cold and fast_hot, and 2.61 and 2.62 mV at tt with low and high passives. Residual at most 6.68 mV over 40 samples (CI run of commit 80f2b98). Passed. The ``logic`` bench sweeps the comparator's offset over ±60 mV in 0.1 mV steps from both starting states, with hysteresis of 2 and 4 mV and a step of 4.0 and 4.8 mV (9608 searches). The worst residual equals LSB + h in each of the eight sweeps and none exceeds it (row ``logic_bench``, 0 failures). Passed.
   * - DR-3
     - medium
     - Moving one unit of a steered DAC changes the difference by 2·I_unit, so a unit of 4 mV·gm gives 8 mV steps.
     - I_unit of about 2 mV·gm, and zero half a step below code 16.
     - ``comparator`` at slow_cold, -20 C and 85 C, codes 0, 15, 16 and 31. Step at 15/16: 2.50 mV (-20 C) and 3.55 mV (85 C). Mean step from 0 to 31: 2.66 and 3.80 mV, with a range of -47 to +35 mV and -64 to +53 mV. Threshold at code 16: -4.2 and -2.7 mV, so zero lies above code 16 rather than half a step below it. The step is within 4.8 mV and the residual holds (DR-2), but the zero point and the smaller step at -20 C differ from the plan. Failed on the zero point. A p mirror at L 1 um moved it by 1.3 mV but added 0.5 ns of delay, and was not kept.
   * - DR-4
     - high
     - With the ``window`` path through the ``vdd`` domain a cycle returns 3.1 to 5.2 pC after ``vin`` falls below ``vout``, and the step to 51 uA into 70 kOhm stalls near 0.26 V at slow_cold.
     - The crossing comparator's output is in the ``vmax`` domain and meets ``demand`` in a NAND beside the chain's last stages. Turn-off at most 2.5 ns and turn-on at most 3 ns at slow_cold, and net charge of at least 2 × 3.7 pC at 3.9 V.
     - ``power_path`` with ``vout`` held at 3.92 V, slow_cold: 13.26 pC forward, 1.72 pC reverse, 11.54 pC net, crossing to off 1.64 ns, turn-on 2.44 ns (tt: 28.7 pC net, fast_hot: 46.9 pC net). ``step`` at slow_cold: ``recover_us`` 0.30 us (run full2). Passed.
   * - DR-5
     - high
     - With 60 pF, 250 ohm and a 5.5 V peak the slope at turn-off is 92 mV/ns, and one-cycle means reach 0.56 to 0.60 V at fast_hot.
     - Co = 100 pF, comparator plus gate path at most 2.5 ns, C_sense at most 25 fF, slope at most 55 mV/ns, and one-cycle means for every band figure.
     - ``channel`` at fast_hot with the sink's junctions and 20 fF of wire on ``sense``: highest one-cycle mean 0.432 V (run full2). ``step`` at fast_hot: 0.0003 us. Passed for the band. The sink alone puts about 50 fF on ``sense`` (``sink`` bench), past the C_sense budget; see the design notes.
   * - DR-6
     - medium
     - A 10 uA comparator with a class-A output stage and the level shifter take 3.6 to 4.1 ns at tt.
     - 20 uA for the comparator with a push-pull output stage, and a crossing comparator that draws nothing from ``vdd``.
     - ``loop_delay``, 100 mV/ns ramp on ``sense`` to the switch gate at ``vmax`` - 1 V: 3.04 ns at tt, 3.69 ns at slow_cold and 2.95 ns at fast_hot (comparator alone 2.50, 2.94 and 2.48 ns). The comparator was made slower to meet the offset spread. ``channel`` (run full2): ``ivdd_avg_ua`` 28.6 uA at tt, and the highest one-cycle mean is 0.432 V at fast_hot, inside the band. Failed on the delay budget. Later, with the feed-forward and ``vout`` moving with ``sense`` in the bench: 2.49, 2.91 and 2.46 ns on the schematics, 3.88, 4.63 and 3.96 ns drawn (N-3). ``ivdd_avg_ua`` 32.7 uA at tt with the regulated sink. Still failed. With the comparator's lead capacitors and the driver's direct turn-off (N-3, commit 80f2b98): 1.03, 1.22 and 0.92 ns on the schematics, 1.78, 2.11 and 1.68 ns drawn, of which the comparator takes 1.45, 1.60 and 1.42 ns. ``ivdd_avg_ua`` 34.5 uA at tt (CI run of commit 80f2b98). Passed.
   * - DR-7
     - medium
     - A ``vmax`` decoupling capacitor to ground dumps ``C·|Vtp|`` into ``vout`` once a cycle, and ``vout`` drifts up while ``stim`` is low. The switch's p+/n-well junction forms a vertical PNP to the substrate that the MOS models do not show.
     - About 1 pF from ``vmax`` to ``vout``, the ``vin``-side bulk device sized for 1 mA at Vsg = 1.5 V, guard rings around the switch and the bulk pair, and at most 0.2 pC per cycle pumped.
     - ``review_channel`` at tt with ``en`` high and ``stim`` low for 10 us: ``vout`` fell 0.21 V (the plan's bulk pair let it rise 0.83 V). ``power_path`` with ``demand`` low: -0.17, -0.15 and -0.19 pC per cycle at tt, slow_cold and fast_hot (the plan's pair gave 0.75, -0.12 and 0.59 pC). With ``vmax`` = the higher of ``vin`` and ``vout`` the capacitor passes C·(vin_peak - vout) from ``vin`` to ``vout`` in every cycle wherever it is returned, so ``vmax`` is now held near the input peak (design notes). This changes the plan and has not been reviewed. At turn-off ``vin`` still rises 0.52 V (tt) and 0.63 V (fast_hot) above ``vmax``, and the substrate current of that junction is not simulated. Passed on pumping, open on the junction (DR-11 of the second review).
   * - DR-8
     - low
     - A ``pgood`` dip during a 95 uA pulse holds the switch off while the sink keeps drawing, and ``vout`` decays to 0.06 V during the recalibration.
     - The sink runs only while ``stim`` and ``done`` are both high.
     - ``review_channel`` at tt with a 1 us ``pgood`` dip during ``stim``: at most 0.04 uA in the load while ``cal`` is high. Passed. The ``logic`` bench drops ``pgood`` for 30 ns or 1 us at three phases after each of the rising edges 1 to 13 of a search, 312 searches, and every search ends within LSB + h of the reference with ``done`` by the 12th rising edge after the dip (row ``logic_bench``, 0 failures). Passed.
   * - DR-9
     - low
     - The plan counted 40 calibration and 20 sink runs at each corner.
     - The plan now counts 12 channel-length runs, 43 calibration runs and 20 sink runs.
     - One ``channel`` run at tt took 7.0 CPU-minutes (7.8 minutes with the held ``vmax``). A whole ``signoff run`` took 105 CPU-minutes and 13.5 minutes on 8 cores (run full2). The CI run prints its own duration: 1411 s for commit 80f2b98. The ``model``, ``logic`` and ``flow`` benches add one transistor channel of efficiency length, the model's block runs and the flow (about 3 minutes). On the machine of 2026-12-21 (8 cores at 2.0 GHz) eight parallel channel and step runs take 25 to 31 minutes each, against about 8 before, and the CI run of commit ebc7ba3 took 4586 s, its last 12 minutes beside another sign-off run (design notes, "Run time"). Passed on the earlier machine, missed on the slower one.
   * - Start-up
     - (added)
     - With the control supply absent and the input running, the level shifter's latch must settle with the switch gate at ``vmax``.
     - A weak PMOS with its gate on ``vdd`` pulls the latch to the off state while ``vdd`` is low.
     - ``review_channel`` at tt with ``vdd`` at 0 V for the first 2 us: the gate stays within 1 mV of ``vmax``. Passed.

Second review
-------------

After the first whole channel, its netlists and runs that changed only the load or added a pad were read against the plan, and one more review had the specification, revision 2 of the plan and those netlists. A second reading of the plan added three cases (R2-1 to R2-3), which restate DR-16 and DR-12, DR-15 and the rule that the rows named extracted run on the drawn core. The figures in the last column come from the benches named there. "Drawn" means that every block of the core ran from its extracted netlist (capacitance only), with ``sink_dac`` and ``output_cap`` as schematics; Unless a row names another commit, the review runs ran on the design of commit 80f2b98, with every block of the core drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 25 35

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run, and result
   * - DR-10
     - high
     - With the ``vmax`` reservoir returned to ``vout`` and bulk switches that conduct only toward ``vmax``, every rise of ``vout`` at start-up lifted ``vmax``, to 5.79 V (tt) and 6.23 V (fast_hot).
     - The reservoir is returned to ``vss``.
     - ``power_path_start`` (block, cold start, drawn, commit 80f2b98): ``vmax`` peaks at 4.19, 4.64 and 5.09 V at slow_cold, tt and fast_hot, 0.31 to 0.40 V below the input peak. ``make power-up``: see PU below. Passed.
   * - DR-11
     - medium
     - The bulk-switch bias rode up with ``vmax`` at power-up, so ``vmax`` charged through the p+ junctions of Mp: ``vin`` − ``vmax`` reached 0.93 to 1.09 V.
     - The ``vin``-side bulk switch has its own gate, pulled down by up to 0.25 mA while ``vin`` is more than about 0.2 V above ``vmax``.
     - Row ``junction_forward_bias`` on ``power_path_start`` (drawn, CI run of commit 80f2b98): 0.91, 1.01 and 1.07 V at fast_hot, tt and slow_cold, all in the first input cycle, and 0.47 to 0.64 V at the later turn-offs near the peak, against 0.4 V. A native NMOS for the first cycle leaked ``vmax`` back into ``vin``, and an actively switched refill let ``vmax`` follow ``vin`` down once drawn (design notes, attempts 5 and 6). Failed, pending.
   * - DR-12
     - medium
     - A feed-forward capacitor across the load carries the sink current after every gap, so about 30 pC of each pulse bypasses the tissue.
     - No capacitor across the load. The feed-forward goes from ``vout`` into the pair's gate behind the pass device (1 pF and 40 kOhm).
     - ``step`` reports ``iload_error_pct`` from 1 us after the gap, row ``step_load_current`` (at most 2 %). See the README for the figures of the sign-off run.
   * - DR-13
     - high
     - The turn-off slope is largest at the lowest ``vout``: 10.2 mA and 115 mV/ns at code 0 into 30 kOhm, fast_hot.
     - The turn-on edge pulls the gate down through a 200 uA sink and a replica of the switch from ``vin``, so the switch carries at most about 5 mA.
     - ``power_path`` with ``vout`` held at 1.25 V (``i_peak_ma``, ``make review``, drawn, replica at a 48th of the switch with a 90 uA sink, design of commit 80f2b98): 4.62, 5.42 and 6.02 mA at slow_cold, tt and fast_hot (59 mV/ns on 102 pF at fast_hot). With the first replica (a 22nd, 200 uA): 4.6, 5.5 and 6.4 mA, and a net charge of 10.8 pC at slow_cold with ``vout`` at 3.92 V, now 10.5 pC. ``make range`` at 30 uA into 30 kOhm: see RANGE below. Passed.
   * - DR-14
     - low
     - At 60 uA into 50 kOhm the crossing comparator's 60 uA sink ran for 27 % of the period, and the input overhead was 22 uA against 15 uA.
     - The crossing comparator sinks 1.25 uA until a peak latch arms a 30 uA sink, and the driver's current limit runs from a least-width replica.
     - ``efficiency`` at 60 uA into 50 kOhm prints ``overhead_ua``, the input current that reaches neither the load nor the output capacitor's stored charge, judged by the row ``input_overhead`` (at most 15 uA). After four attempts (design notes, a 1.25 uA reference and a 30 uA strong sink in the crossing comparator, a least-width replica in the driver): 28.0, 23.9 and 32.3 uA at tt, slow_cold and fast_hot, total efficiency 38.9, 45.2 and 33.1 % (CI run of commit 80f2b98). At tt the crossing comparator draws about 18 uA of its own from ``vin``, the driver 2.4 uA from ``vin`` and 4.7 uA from ``vmax``. Failed, pending. Attempts 5 to 9 (design notes: a half front end, a regenerative turn-off, a separate trigger device, smaller side currents, a longer keeper in the driver) were run on the schematic, where the row reads 30.3, 24.1 and 34.8 uA. Each cost the window turn-off or turn-on at slow_cold, or saved less than the row resolves, and none was kept. In an idle cycle at tt the strong sink takes 6.4 of the crossing comparator's 15.8 uA.
   * - DR-15
     - high
     - The sink's segments were in triode at the regulated headroom: 86.3 uA at 0.35 V and 76.7 uA at 0.25 V for 95 uA.
     - Triode segments on a foot regulated at 0.1 V behind a cascode and a 5 V pass device.
     - ``sink``, row ``sink_compliance`` (at most 1 %): 0.062, 0.101 and 0.041 % at tt, slow_cold and fast_hot. Rows ``channel_load_current``, ``step_load_current`` and ``efficiency_load_current_*`` (at most 2 %) in the sign-off run. Passed.
   * - DR-16
     - medium
     - With 2 pF on ``sense`` the highest one-cycle mean rose to 0.536 V at tt, 14 mV inside the band.
     - 2 pF on ``sense`` and on ``vout`` in every channel bench, and the feed-forward of DR-12.
     - ``channel`` at tt with the pads and the first cut: one-cycle means from 0.345 to 0.541 V. With the feed-forward: 0.368 to 0.373 V. ``make pads``: see PADS below. Passed.
   * - R2-1
     - high
     - ``sense`` leaves the chip through a pad, its ESD devices and a lead, but the benches put only 25 fF on it.
     - As DR-16 and DR-12.
     - As DR-16.
   * - R2-2
     - high
     - No row notices a sink that delivers too little current at the regulated headroom.
     - As DR-15, with rows of the project's own on the load current and the sink's compliance.
     - As DR-15. The fault ``sink_pass_device_minimum_width`` makes ``sink_compliance`` read 41 to 57 % at the three corners (``sink``, patched copy) and is caught.
   * - R2-3
     - medium
     - The rows that the specification calls extracted ran in a configuration of schematics.
     - The core is drawn, each drawn block has a configuration of kind ``analog``, and ``signoff/pegtrim.toml`` simulates every row with the extracted blocks.
     - ``signoff run`` on each configuration in ``signoff/``: DRC (KLayout and Magic) and LVS clean on all five blocks. The fault ``switch_gate_via_missing`` fails LVS of ``rect_switch`` and is caught.
   * - PADS
     - (run)
     - The band must keep its margin with the pad on ``sense`` from 1 to 10 pF.
     - The feed-forward of DR-12.
     - ``make pads``, drawn (commit 80f2b98): highest one-cycle mean at 95 uA into 30 kOhm 0.366, 0.366, 0.366 and 0.366 V at tt and 0.368, 0.366, 0.363 and 0.364 V at fast_hot for 1, 2, 5 and 10 pF. 50 uA into 70 kOhm: 0.367, 0.363, 0.362 and 0.361 V at tt, 0.366, 0.362, 0.359 and 0.358 V at fast_hot. Lowest one-cycle mean 0.357 V or more everywhere. The band keeps at least 0.13 V below 0.50 V at 10 pF, the largest pad run. Passed.
   * - RANGE
     - (run)
     - The band and the load current over the operating range, with the pads.
     - None needed inside the range that the input peak allows.
     - ``make range``, drawn (commit 80f2b98), lowest to highest one-cycle mean, output efficiency and ``iload_error_pct`` at tt / slow_cold / fast_hot. 30 uA into 30 kOhm: 0.348 to 0.374, 0.348 to 0.384, 0.347 to 0.371 V, 71 %, 0.15 / 0.40 / 1.05 %. 30 uA into 70 kOhm: 0.350 to 0.370, 0.349 to 0.376, 0.355 to 0.365 V, 85 %, 0.20 / 0.37 / 1.05 %. 95 uA into 30 kOhm (the ``channel`` rows of the CI run): 0.366, 0.357 to 0.360, 0.360 to 0.366 V, 88.6 to 88.8 %, 0.13 / 0.93 / 0.93 %. 60 uA into 70 kOhm: 0.357 V and 0.02 % at tt, 0.344 to 0.361 V and 1.01 % at fast_hot; at slow_cold ``sense`` falls to 0.117 V and the load current is 3.1 % short, because that load needs ``vout`` = 4.55 V from a 4.5 V peak. The output efficiency at 30 uA into 30 kOhm is 71 %, because the load then has only 0.9 V across it. Passed inside the range that the peak allows.
   * - PU
     - (run)
     - A cold start at every corner: peak of ``vmax``, forward bias of the switch's p+ junctions, and device voltages (``signoff`` does not check them).
     - DR-10 and DR-11, the NAND stack and ``lsb`` fixes in the design notes.
     - ``make power-up``, drawn (commit 80f2b98): ``vmax`` peaks at 4.82, 4.30 and 5.31 V at tt, slow_cold and fast_hot, 0.17 to 0.19 V below the input peak. ``vin`` − ``vmax`` reaches 1.01, 1.07 and 0.91 V before ``en`` and 0.69, 0.61 and 0.84 V after it, ``vout`` − ``vmax`` 0.09 V at most. Every 5 V device stays within 5.5 V (5.47 V at most, at fast_hot), and every 1.8 V device within 1.98 V, held for 1 ns, except four in the sink's code-0 gate and segment at fast_hot that read 1.985 V for about 1 ns when the sink turns on. Failed on the junction bias, and by 5 mV on the 1.8 V rating at fast_hot.
   * - CROSS
     - (run)
     - Each block's shortest bench at the crossings of the corners (slow at 85 C, fast at 1.62 V, slow with a 5.5 V peak, fast with a 4.5 V peak, tt with high and low passives).
     - The sink's pass device was widened for the slow corner at 85 C.
     - ``make crossings``, drawn (commit 80f2b98). Calibration ends in 5.99 us with a residual of 3.8 to 5.7 mV and a hysteresis of 2.8 to 3.2 mV everywhere. Comparator hysteresis 2.40 to 2.86 mV, with ``vref`` read before each trip. Net charge 7.68 pC at slow and 85 C against 7.4 pC, and 8.4 pC or more elsewhere. Window turn-off 1.73 to 2.59 ns (2.59 ns at fast and 1.62 V, against the 2.5 ns that the plan names at slow_cold). Window turn-on 2.45 to 3.42 ns (3.42 ns at slow and 85 C, against 3 ns at slow_cold, design notes). Sink compliance 0.53 % at slow and 85 C and 0.04 to 0.08 % elsewhere. Open on the window turn-on at slow and 85 C.
   * - MC
     - (run)
     - Mismatch beside the calibration rows.
     - None.
     - ``make mismatch``: the window path with 10 samples at slow_cold, drawn (commit 80f2b98): net charge 10.42 to 10.55 pC, reverse charge 0.48 to 0.72 pC, turn-off 1.23 to 1.55 ns, turn-on 2.89 to 3.11 ns (five of the ten over 3 ns). The sink with 20 samples: full scale at 0.30 V within 5.51, 5.27 and 6.26 % at tt, slow_cold and fast_hot (the stretch row asks 3 % at tt), compliance within 0.15 %.
   * - N-1
     - medium
     - The level shifter's ``lsb`` rose 0.9 V above ``vmax`` at the end of each window, 5.85 V across its NMOS, because the NAND's ``lsb`` device sat on top of the stack.
     - ``window`` is now on top of the stack.
     - ``make power-up`` at fast_hot: every 5 V device within 5.5 V. Passed.
   * - N-2
     - low
     - The stack node of the driver's ``nand2`` floated 0.2 V below ground while ``active`` was low, 2.2 V across a 1.8 V device.
     - ``demand`` drives the top input.
     - ``make power-up``: no device of the driver over its rating. Passed.
   * - N-3
     - medium
     - Drawn, the comparator and the gate driver are slower than their schematics, and the loop delay grows from 2.46 to 2.91 ns (schematic) to 3.88 to 4.63 ns (drawn).
     - Two 72 fF capacitors from ``vout`` to the comparator's mirror nodes, so that the output stage moves as soon as ``vout`` rises, and a cascoded thin-oxide pull-down in the driver that turns the switch off straight from the 1.8 V side (design notes, loop delay attempts 7 and 10).
     - ``loop_delay`` at tt, slow_cold and fast_hot: 2.49, 2.91 and 2.46 ns on the schematic, 3.88, 4.63 and 3.96 ns drawn, before the fix. After it (commit 80f2b98): 1.03, 1.22 and 0.92 ns on the schematic, 1.78, 2.11 and 1.68 ns drawn. Block rows ``comparator_delay`` 1.51, 1.61 and 1.49 ns and ``driver_delay`` 0.30, 0.45 and 0.24 ns (CI run of commit 80f2b98). Passed.
   * - N-4
     - low
     - While ``sense`` is below about 0.1 V (start-up, after a gap) the sink's amplifier drives the cascode gate up, and when ``sense`` rises the foot follows it until the amplifier has slewed back, so the sink carries more than its programmed current: about 125 uA for 95 uA over 0.6 us at start-up, with ``vout`` at 4.3 V for 3.2 V, and one-cycle means near 0.7 V after a gap.
     - None yet. A three times larger amplifier tail cut the peak only from 189 to 177 uA in a start-up ramp (design notes).
     - ``power_up`` at tt (commit 0a7a35c, drawn core): foot 0.13 V against 0.1 V, ``vout`` 4.27 V at 10.7 us, back in the band from 12 us. ``step``: ``recover_us`` against 5 us in the README. Open.

