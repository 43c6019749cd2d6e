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
     - ``logic_cosim`` at tt with ``pgood`` 0, 10 ns, 0.25 us and 0.49 us after an edge: ``done_us`` 5.50, 5.99, 5.75 and 5.51. ``calibration`` with ``pgood`` 10 ns after an edge: 5.99 (tt), 5.49 (slow_cold), 5.99 (fast_hot). Passed.
   * - DR-2
     - high
     - While the trial centre lies within h/2 of the reference the comparator keeps its last output, so a search with 8 mV of hysteresis ends up to LSB + h (12.8 mV at 85 C) from the reference.
     - Hysteresis of 2 to 4 mV at every corner, and a budget of LSB(85 C) + h + DAC error of at most 11 mV.
     - ``calibration`` prints ``hysteresis_mv`` beside ``residual_mv``. Nominal devices: 3.10 and 3.47 mV (tt), 4.95 and 7.25 mV (slow_cold, -20 C), 2.53 and 4.91 mV (fast_hot). The hysteresis at slow_cold, -20 C is above 4 mV. The 20-sample rows at slow_cold (``signoff run``, run full1): the residual ends from 1.9 to 46.2 mV, 10 of 40 samples above 12 mV, because the untrimmed offset reaches 111.7 mV, beyond the trim range. Failed.
   * - DR-3
     - medium
     - Moving one unit of a steered DAC changes the difference by 2·I_unit, so a unit of 4 mV·gm gives 8 mV steps.
     - I_unit of about 2 mV·gm, and zero half a step below code 16.
     - ``comparator`` at slow_cold, -20 C and 85 C, codes 0, 15, 16 and 31. Step at 15/16: 3.21 mV (-20 C) and 4.05 mV (85 C). Mean step from 0 to 31: 3.32 and 4.20 mV. Threshold at code 16: -14.7 and -8.8 mV, so zero lies near code 19 and 18 there rather than half a step below 16. Step passed, zero point failed.
   * - DR-4
     - high
     - With the ``window`` path through the ``vdd`` domain a cycle returns 3.1 to 5.2 pC after ``vin`` falls below ``vout``, and the step to 51 uA into 70 kOhm stalls near 0.26 V at slow_cold.
     - The crossing comparator's output is in the ``vmax`` domain and meets ``demand`` in a NAND beside the chain's last stages. Turn-off at most 2.5 ns and turn-on at most 3 ns at slow_cold, and net charge of at least 2 × 3.7 pC at 3.9 V.
     - ``power_path`` with ``vout`` held at 3.92 V, slow_cold: 13.06 pC forward, 1.81 pC reverse, 11.26 pC net, turn-off 1.89 ns, turn-on 2.46 ns (tt: 30.7 pC net, fast_hot: 46.7 pC net). ``step`` at slow_cold: ``recover_us`` 0.22 us (run full1). Passed.
   * - DR-5
     - high
     - With 60 pF, 250 ohm and a 5.5 V peak the slope at turn-off is 92 mV/ns, and one-cycle means reach 0.56 to 0.60 V at fast_hot.
     - Co = 100 pF, comparator plus gate path at most 2.5 ns, C_sense at most 25 fF, slope at most 55 mV/ns, and one-cycle means for every band figure.
     - ``channel`` at fast_hot with the sink's junctions and 20 fF of wire on ``sense``: highest one-cycle mean 0.387 V (run full1). ``step`` at fast_hot: 0.07 us. Passed for the band. The sink alone puts about 50 fF on ``sense`` (``sink`` bench), past the C_sense budget; see the design notes.
   * - DR-6
     - medium
     - A 10 uA comparator with a class-A output stage and the level shifter take 3.6 to 4.1 ns at tt.
     - 20 uA for the comparator with a push-pull output stage, and a crossing comparator that draws nothing from ``vdd``.
     - ``loop_delay``, 100 mV/ns ramp on ``sense`` to the switch gate at ``vmax`` - 1 V: 2.42 ns at tt, 2.82 ns at slow_cold and 2.56 ns at fast_hot (comparator alone 1.87, 2.06 and 2.08 ns). ``channel``: ``ivdd_avg_ua`` 19.97 uA at tt. Failed at slow_cold and fast_hot.
   * - DR-7
     - medium
     - A ``vmax`` decoupling capacitor to ground dumps C·|Vtp| into ``vout`` once a cycle, and ``vout`` drifts up while ``stim`` is low. The switch's p+/n-well junction forms a vertical PNP to the substrate that the MOS models do not show.
     - About 1 pF from ``vmax`` to ``vout``, the ``vin``-side bulk device sized for 1 mA at Vsg = 1.5 V, guard rings around the switch and the bulk pair, and at most 0.2 pC per cycle pumped.
     - ``review_channel`` at tt with ``en`` high and ``stim`` low for 10 us: ``vout`` rose 0.83 V. ``power_path`` with ``demand`` low: 0.75 pC per cycle (tt), -0.12 pC (slow_cold), 0.59 pC (fast_hot). The capacitor returned to ``vout`` still passes C·(vin_peak - vout) from ``vin`` to ``vout`` each cycle, because ``vmax`` swings with ``vin``. The substrate current is not simulated and waits for the drawn core. Failed.
   * - DR-8
     - low
     - A ``pgood`` dip during a 95 uA pulse holds the switch off while the sink keeps drawing, and ``vout`` decays to 0.06 V during the recalibration.
     - The sink runs only while ``stim`` and ``done`` are both high.
     - ``review_channel`` at tt with a 1 us ``pgood`` dip during ``stim``: at most 0.15 uA in the load while ``cal`` is high. Passed.
   * - DR-9
     - low
     - The plan counted 40 calibration and 20 sink runs at each corner.
     - The plan now counts 12 channel-length runs, 43 calibration runs and 20 sink runs.
     - One ``channel`` run at tt took 7.0 CPU-minutes. The CI run prints its own duration. Passed.
   * - Start-up
     - (added)
     - With the control supply absent and the input running, the level shifter's latch must settle with the switch gate at ``vmax``.
     - A weak PMOS with its gate on ``vdd`` pulls the latch to the off state while ``vdd`` is low.
     - ``review_channel`` at tt with ``vdd`` at 0 V for the first 2 us: the gate stays within 20 mV of ``vmax``. Passed.
