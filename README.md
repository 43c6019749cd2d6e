# Pegtrim

Pegtrim is one channel of a regulating rectifier in SKY130 for the wireless-power chip of a multichannel neurostimulator implant. It takes a half-wave rectified 13.56 MHz input and gives the channel's stimulation current sink a supply that follows the load. A phase-controlled PMOS switch conducts in each input cycle only as long as the sink's headroom (`sense`) is below a 350 mV reference, so the output settles at about Vref + I·R for whatever electrode load is connected, and no divider of the output is needed. At power-good the channel trims its own headroom comparator offset with a 5-bit successive-approximation search before it starts to regulate.

The design follows the regulating rectifier of *Autonomous Output Supply Scaling for Efficient Multichannel Electrical Stimulation* (Varkevisser et al., IEEE Transactions on Biomedical Circuits and Systems), Sections II and III.

## Block diagram

```
 vin (half-wave 13.56 MHz, 50 ohm source)
  |
  +---------------------------+
  |                           |
 [rect_switch] <--vmax--- [crossing_comparator] --window--+
  Mp, vmax reservoir        bulk switches                  |
  |   ^ gate                                               v
  |   +------------------------------------------- [gate_driver]
  |                                                 active AND demand,
 vout --- [output_cap] 100 pF                       level shifter, chain
  |                                                        ^ demand
 load R                                                    |
  |                                        [headroom_comparator] <-- vref, cal
 sense ----------------------------------------+      ^ loadp, loadn
  |                                                   |
 [sink_dac] <-- iref, code[4:0], stim AND done   [offset_trim] <-- trim[4:0]

 [trim_cal] SystemVerilog: clk 2 MHz, pgood, cmp (= demand) -> trim[4:0], cal, done
```

| Block | File | Function | View in the channel rows |
|---|---|---|---|
| `rect_switch` | `cells/rect_switch.sp` | 5 V PMOS switch Mp with its n-well on `vmax`, inside an n-well ring on `vmax` and a p+ ring on `vss`, and a 2.9 pF `vmax` reservoir to `vss` | drawn, extracted |
| `gate_driver` | `cells/gate_driver.sp` | NAND of `active` and `demand`, cross-coupled 5 V level shifter, NAND with `window`, tapered chain on `vmax`, a cascoded thin-oxide pull-down that turns the switch off straight from the 1.8 V side, and a replica current limit of about 5 mA on the turn-on edge | drawn, extracted |
| `crossing_comparator` | `cells/crossing_comparator.sp` | Common-gate comparator that reports `vin` > `vout`, supplied from `vin` and `vout` with a strong sink only after the input peak, and the bulk switches that hold `vmax` near the input peak, with a pull-down at power-up | drawn, extracted |
| `headroom_comparator` | `cells/headroom_comparator.sp` | Continuous-time comparator with 2 to 4 mV of hysteresis, LVT PMOS pair behind 5 V pass devices, a 1 pF feed-forward from `vout` to the sense side of the pair, and 72 fF from `vout` to each mirror node of the output stage | drawn, extracted |
| `offset_trim` | `cells/offset_trim.sp` | 5-bit current DAC steered between the comparator's loads, 2.5 to 4 mV per step | drawn, extracted |
| `sink_dac` | `cells/sink_dac.sp` | 5-bit stimulation sink, 30 uA + code·65/31 uA, triode segments on a foot regulated at 0.1 V behind a 5 V pass device, and the `iref` reference diode (`nbias`) | schematic |
| `output_cap` | `cells/output_cap.sp` | 100 pF MIM output capacitor | schematic |
| `pegtrim_channel` | `cells/pegtrim_channel.sp` | Channel top, with the kit standard cells between the logic and the analog blocks | netlist |
| `trim_cal` | `rtl/trim_cal.sv` | Calibration logic, co-simulated in ngspice through d_cosim with Icarus, and taken through the stock OpenROAD flow on sky130hd (`flow/run.sh`) | SystemVerilog |
| `pegtrim_channel_model` | `model/pegtrim_channel.va` | Verilog-A model of the whole channel, compiled by OpenVAF, with the pins of `pegtrim_channel` (`doc/model.md`) | model |

## Ports of `pegtrim_channel`

| Port | Direction | Range | Description |
|---|---|---|---|
| `vin` | power in | 0 to 5.5 V | Half-wave rectified input, 4.5 to 5.5 V peak through 50 ohm |
| `vout` | power out | 0 to 5.5 V | Regulated output, top of the load, a pad with 2 pF outside the IP |
| `sense` | analog in | 0 to 5.5 V | Bottom of the load, sink drain and comparator input, a pad with 2 pF outside the IP |
| `vref` | analog in | 350 mV | Headroom reference |
| `iref` | analog in | 10 uA | Reference current of the sink and the bias |
| `vdd`, `vss` | supply | 1.62 to 1.98 V | Control supply and ground |
| `en`, `stim` | logic in | `vdd` | Regulation enable and sink enable |
| `code4` to `code0` | logic in | `vdd` | Sink current code |
| `trim4` to `trim0`, `cal`, `done` | logic in | `vdd` | From `trim_cal` |
| `demand` | logic out | `vdd` | Comparator output, the `cmp` input of `trim_cal` |

## Results

The figures below come from the sign-off table of the CI run of commit 80f2b98 (`bash .ci/run` in a fresh clone with an empty HOME, 1411 s on 8 cores), that is `signoff run signoff/pegtrim.toml` with the pads of 2 pF on `sense` and on `vout` in every channel bench. The five blocks of the core ran from their extracted netlists (capacitance only), and `sink_dac`, `output_cap` and the kit's standard cells from their SPICE netlists, which is why `signoff` reports the rows as met "on the schematic". The calibration logic ran through d_cosim. The rows of the model, the logic and the flow come from the CI run of commit ebc7ba3 (4586 s on the slower machine of 2026-12-21, design notes, "Run time"), on the same circuits, which reproduced every other figure below to the digits given and ended in SIGNOFF OPEN with only the two pending rows failing.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| regulation_typical, mean of `sense` 10 to 15 us after `en`, 95 uA into 30 kOhm | 0.30 to 0.55 V | 0.366 V | | | met |
| regulation_low, lowest one-cycle mean | at least 0.30 V | 0.366 V | 0.357 V | 0.360 V | met |
| regulation_high, highest one-cycle mean | at most 0.55 V | 0.366 V | 0.360 V | 0.366 V | met |
| control_current, mean `vdd` current while regulating | at most 40 uA | 34.5 uA | (27.4 uA) | (49.1 uA) | met at tt, the only corner judged |
| load_step_recovery, 50 uA from 30 to 70 kOhm after a 1 us gap | at most 5 us | 2.51 us | 2.07 us | 2.66 us | met |
| output_efficiency_60u_50k | at least 80 % | 89.1 % | 89.0 % | 89.3 % | met |
| output_efficiency_95u_30k | at least 80 % | 88.6 % | 88.7 % | 88.8 % | met |
| total_efficiency, 60 uA into 50 kOhm (stretch) | at least 40 % | 38.9 % | 45.2 % | 33.1 % | missed at tt and fast_hot |
| threshold_after_trim, 20 samples at -20 C and 85 C | at most 12 mV | | 6.68 mV worst | | met |
| threshold_before_trim, the same at the reset code (stretch) | at most 12 mV | | 22.2 mV worst | | missed |
| calibration_time, `done` after `pgood` | at most 8 us | 5.99 us | 5.99 us | 5.99 us | met |
| sink_full_scale, 20 samples at 0.30 V (stretch) | at most 3 % | 5.51 % worst | | | missed |
| channel_load_current (own row), load current against the programmed 95 uA | at most 2 % | 0.13 % | 0.93 % | 0.93 % | met |
| step_load_current (own row), from 1 us after the gap | at most 2 % | 1.00 % | 0.72 % | 1.61 % | met |
| efficiency_load_current_60u_50k (own row) | at most 2 % | 0.01 % | 0.82 % | 1.03 % | met |
| efficiency_load_current_95u_30k (own row) | at most 2 % | 0.13 % | 0.93 % | 0.95 % | met |
| sink_compliance (own row), current at 0.25 V against 1 V | at most 1 % | 0.062 % | 0.101 % | 0.041 % | met |
| input_overhead (own row), input current that reaches neither the load nor the output, 60 uA into 50 kOhm | at most 15 uA | 28.0 uA | 23.9 uA | 32.3 uA | pending |
| junction_forward_bias (own row), highest `vin` - `vmax` over a cold start of the power path | at most 0.4 V | 1.005 V | 1.072 V | 0.912 V | pending |
| output_junction_bias (own row), highest `vout` - `vmax` over the same run | at most 0.4 V | 0.124 V | 0.079 V | 0.169 V | met |
| model_agreement, model against transistors in output efficiency, 60 uA into 50 kOhm | at most 3 points | 0.30 points | | | met |
| logic_bench, searches that end beyond LSB + h or later than 13 rising edges | 0 | 0 of 10,920 | | | met, no corners |
| logic_reset, X or Z on an output from reset to `done` | 0 | 0 | | | met, no corners |
| flow_routing, routing violations of `trim_cal` | 0 | 0 | | | met, no corners |
| flow_setup_slack, worst of the slow and fast corners with 5 % derate | at least 0 ns | 149.06 ns | | | met, no corners |
| flow_hold_slack, the same | at least 0 ns | 0.157 ns | | | met, no corners |

Total efficiency misses its stretch limit at tt and fast_hot because of the input overhead, which the plan budgets at 15 uA. The two junction rows come from the `power_path_start` bench (switch, driver and crossing comparator drawn, a cold start into 100 pF, 2 pF and 30 kOhm). In the first input cycle of a cold start `vmax` starts at 0 V and no device conducts until `vin` is a PMOS threshold above it. The design notes record the attempts at both pending rows.

Each drawn block is also judged alone in its own configuration (limits of the project's own):

| Block | Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|---|
| `rect_switch` | on-resistance at Vsg 3.5 V | at most 500 ohm | 340 ohm | 313 ohm | 369 ohm | met |
| `gate_driver` | `demand` falling to the gate at `vmax` - 1 V | at most 0.5 ns | 0.30 ns | 0.45 ns | 0.24 ns | met |
| `crossing_comparator` | `vin` falling through `vout` to `window` falling | at most 2.2 ns at slow_cold | | 1.34 ns | | met at slow_cold, the only corner judged |
| `headroom_comparator` | delay on a 100 mV/ns ramp of `sense` | at most 2.0 ns | 1.51 ns | 1.61 ns | 1.49 ns | met |
| `offset_trim` | threshold step from code 15 to 16 | 2 to 4.8 mV | 3.18 mV | 2.65 mV | 3.99 mV | met |

DRC (KLayout and Magic) and LVS (netgen) are clean on all five blocks. The comparator meets its row because two 72 fF capacitors from `vout` lift its mirror nodes as soon as `vout` rises, and the driver meets its row because a cascoded thin-oxide pull-down turns the switch off straight from the 1.8 V side. With both, the loop tops up in almost every input cycle, so the one-cycle means at 95 uA into 30 kOhm span only 0.366 V at tt, 0.357 to 0.360 V at slow_cold and 0.360 to 0.366 V at fast_hot.

Drawing the core changes the loop as follows (same design as commit 80f2b98, `signoff sim` with and without `--schematic`):

| Figure | View | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| `loop_delay`, 100 mV/ns on `sense` to the switch gate at `vmax` - 1 V (plan: at most 2.5 ns) | schematic | 1.03 ns | 1.22 ns | 0.92 ns |
| | drawn | 1.78 ns | 2.11 ns | 1.68 ns |
| one-cycle means of `sense`, 95 uA into 30 kOhm | schematic | 0.354 V | 0.361 V | 0.348 V |
| | drawn | 0.366 V | 0.357 to 0.360 V | 0.360 to 0.366 V |

Drawing adds 0.75 to 0.89 ns to the loop and moves the highest one-cycle mean by +12, -1 and +18 mV.

### Release

The release bar of `signoff` needs nothing open. Two rows of the project's own stay open in `signoff/pending`, `input_overhead` and `junction_forward_bias`, and neither is marked out of reach, because each still has a design idea that has not been tried (design notes), so the channel cannot be released yet and `signoff run` ends in SIGNOFF OPEN. `signoff run signoff/pegtrim.toml --release` on commit ebc7ba3 (run of 2026-12-21, 4028 s) ended in SIGNOFF FAIL: 21 of the 23 rows passed, and the two open rows failed with the figures above (`input_overhead` 32.33 uA at fast_hot, `junction_forward_bias` 1.072 V at slow_cold). The faults were caught (2 of 2). An earlier release run that day, with the 25-minute time-outs, was stopped after 26 minutes once those had stopped its `channel` and `step` runs (design notes, "Run time").

### Waveforms at tt

`make plots` runs the `channel`, `step` and `calibration` benches at tt into `build/plots/` and draws the three plots below with `python3 -m pegtrim.plot`. The plots shown come from such a run on the design of commit 29e9e35, with the drawn blocks extracted. If you already have a run of the three benches, `make plots PLOT_RUN=FOLDER` draws it without simulating again.

![Start-up and regulation of the channel at tt](doc/startup_tt.png)

The `channel` bench starts cold with 95 uA into 30 kOhm. Power-good rises at 0.51 us, calibration ends with `done` at 6.50 us and `en` rises at 9.51 us. `vout` then overshoots to 4.35 V at 10.9 us and the one-cycle mean of `sense` peaks at 1.06 V, because the sink carries more than its programmed current while `sense` rises out of the start-up (design notes). Every one-cycle mean stays in the 0.30 to 0.55 V band from 12.1 us on, and `vout` settles at 3.21 V with `sense` at 0.366 V.

![Load step at tt](doc/step_tt.png)

The `step` bench runs 50 uA into 30 kOhm, turns the sink off for the 1 us gap from 17.51 us, switches the load to 70 kOhm in the middle of the gap and turns the sink on again. While the sink is off, `sense` follows `vout` off the scale. After the gap the one-cycle means of `sense` fall to 0.08 V, overshoot to 0.67 V while `vout` rises from 1.84 V to 4.55 V, and stay in the band from 2.51 us after the gap on (`recover_us`). `vout` settles at 3.93 V.

![Calibration at tt](doc/calibration_tt.png)

The `calibration` bench ramps `sense` through `vref` at 10 mV/us at the reset code 16, holds it at `vref` while `trim_cal` searches, and ramps it again at the trimmed code. The top plot marks where `demand` trips on each ramp, +0.4 and -2.5 mV at the reset code and -2.8 and -5.7 mV at the trimmed code. The lower plots show the search from power-good at 18.51 us: the code after each rising clock edge (16, 8, 12, 14, 15), `demand`, and `done` at 24.50 us, 5.99 us after power-good.

The review runs (`make pads`, `make range`, `make power-up`, `make crossings`, `make mismatch`) and their results are in the design review in `doc/`. In short, on the drawn core of commit 80f2b98: the highest one-cycle mean stays at 0.368 V or below, at least 0.13 V under 0.50 V, with up to 10 pF on `sense` (the largest pad run), and the band and the load current hold with the pads over the operating range that the input peak allows. `vmax` peaks at 5.31 V at fast_hot and stays below the input peak. Every 5 V device stays within 5.5 V in a cold start at fast_hot, and four 1.8 V devices of the sink read 5 mV over 1.98 V for about 1 ns when it turns on. The forward bias of the switch's source junction still reaches 0.91 to 1.07 V in the first input cycle and 0.61 to 0.84 V later, against 0.4 V, and the window turns on in up to 3.42 ns at slow and 85 C against the plan's 3 ns, with the net charge still above its budget.

### Model, logic and flow

The `model` bench extracts the model's parameters from the block benches at the corner it runs, on the same netlists that the rows judge, then runs the model and the transistor channel at 60 uA into 50 kOhm (`doc/model.md`). At tt it read 89.36 % output efficiency on the model and 89.06 % on the transistors, so `efficiency_error_pts` is 0.30 against 3 (row `model_agreement`, CI runs of commits f284835 and ebc7ba3). The `model` bench runs at tt only, the corner that the specification names for this row. At the other corners the model was set against the transistors at the sweep points below.

The `logic` bench (`benches/logic.sh`) runs `benches/trim_cal_tb.sv` in Icarus around a behavioural hysteretic comparator with a 30 ns delay. It sweeps the comparator's offset over ±60 mV in 0.1 mV steps from both starting states, with hysteresis of 2 and 4 mV and a step of 4.0 and 4.8 mV, raises `pgood` at every 10 ns phase of the clock, and drops `pgood` at three phases after each rising edge of a search. Of 10,920 searches none ended more than LSB + h from the reference (the worst equals LSB + h in each offset sweep) or raised `done` later than the 13th rising edge after `pgood` (the latest came at the 12th), and no output was X or Z at any edge from reset to `done` (`failures` 0 and `unknown_outputs` 0, rows `logic_bench` and `logic_reset`).

`flow/run.sh` takes `rtl/trim_cal.sv` through the stock OpenROAD flow on sky130hd with the kit's slow and fast corners and a 5 % derate, and reads the timing at both. The routed block has 115 instances (16 flip-flops) on a 50.4 x 50.4 um die, no routing violations, 149.06 ns of setup slack against the 500 ns clock and 0.157 ns of hold slack, both at the fast corner on the reset synchroniser (rows `flow_routing`, `flow_setup_slack` and `flow_hold_slack`, CI runs of commits f284835 and ebc7ba3). Magic DRC, KLayout DRC and netgen LVS of the routed GDS were clean once by hand, outside CI, and its gate-level netlist was not simulated.

### Long records on the model

`make trains` runs nine 100 us pulses with 1 us gaps on the model at each corner, each corner with the parameters extracted from its own block benches, and prints the recovery (from the end of the gap until every one-cycle mean of `sense` stays in 0.30 to 0.55 V), the band after it and the load current of each pulse (run of 2026-12-21):

| Pulse | Load, after the gap | Recovery (us), tt / slow_cold / fast_hot | Band after recovery (V), tt / slow_cold / fast_hot | Load current from programmed (%), tt / slow_cold / fast_hot |
|---|---|---|---|---|
| 1 | 50 uA into 30 kOhm from enable | 0.37 / 0.30 / 0.37 | 0.353 to 0.407 / 0.305 to 0.419 / 0.352 to 0.403 | 0.17 / 0.56 / 1.13 |
| 2 | 50 uA into 70 kOhm after 50 uA into 30 kOhm | 0.70 / 0.92 / 0.70 | 0.318 to 0.389 / 0.322 to 0.380 / 0.310 to 0.385 | 0.17 / 0.56 / 1.13 |
| 3 | 50 uA into 30 kOhm after 50 uA into 70 kOhm | 3.76 / 4.20 / 3.39 | 0.349 to 0.530 / 0.346 to 0.538 / 0.347 to 0.513 | 0.10 / 0.64 / 1.06 |
| 4 | 30 uA into 70 kOhm after 50 uA into 30 kOhm | 0.62 / 0.54 / 0.62 | 0.346 to 0.400 / 0.300 to 0.408 / 0.350 to 0.388 | 0.35 / 0.24 / 1.20 |
| 5 | 95 uA into 30 kOhm after 30 uA into 70 kOhm | 0.43 / 0.43 / 0.50 | 0.309 to 0.377 / 0.334 to 0.385 / 0.357 to 0.369 | 0.05 / 0.78 / 1.08 |
| 6 | 60 uA into 50 kOhm after 95 uA into 30 kOhm | 0.68 / 0.68 / 0.61 | 0.340 to 0.368 / 0.345 to 0.367 / 0.301 to 0.373 | 0.13 / 0.63 / 1.11 |
| 7 | 30 uA into 30 kOhm after 60 uA into 50 kOhm | 6.25 / 7.20 / 5.66 | 0.341 to 0.539 / 0.343 to 0.533 / 0.339 to 0.548 | 0.22 / 0.37 / 1.07 |
| 8 | 60 uA into 70 kOhm after 30 uA into 30 kOhm | 1.48 / never / 0.89 | 0.309 to 0.362 / 0.016 to 0.383 / 0.315 to 0.376 | 0.14 / 2.78 / 1.12 |
| 9 | 95 uA into 30 kOhm after 60 uA into 70 kOhm | 1.22 / 1.00 / 1.15 | 0.317 to 0.540 / 0.319 to 0.516 / 0.328 to 0.474 | 0.04 / 0.79 / 1.08 |

Where a pulse never reached the band, its band and load current are taken over the whole pulse.

The slowest recoveries come where the new load needs a lower `vout`: the loop cannot pull `vout` down, so the load current alone discharges the 102 pF on `vout`. From 60 uA into 50 kOhm to 30 uA into 30 kOhm `vout` must fall by about 1.9 V before `sense` is back below 0.55 V, which takes about 6.5 us at 30 uA, and the pulse took 5.66 to 7.20 us. At slow_cold, pulse 8 (60 uA into 70 kOhm) never reached the band: it needs `vout` at 4.55 V from a 4.5 V input peak, outside the operating range (datasheet, "Operating range"). Nothing in the specification bounds the recovery of these steps. Its one row on recovery, 50 uA from 30 to 70 kOhm, is met on the transistors in 2.07 to 2.66 us. The model takes 0.70 to 0.92 us for the same step (pulse 2), because its sink has no turn-on transient (`doc/model.md`).

`make sweep` (run of 2026-12-21) runs the model over 30, 45, 60, 75 and 95 uA into 30, 40, 50, 60 and 70 kOhm at each corner, each corner with its own extracted parameters, writes `build/review/sweep/sweep.csv` and draws `doc/efficiency_sweep.png`. The points that kept the band and the load current were 20, 18 and 21 of 25 at tt, slow_cold and fast_hot, and the lowest output efficiency among them was 71.39, 71.13 and 71.60 %, at 30 uA into 30 kOhm, where the load has only 0.9 V across it. The points lost were those where the input peak lies 0.4 V or less above I·R + 0.35 V (datasheet, "Operating range"). Where the same point was also run on transistors, the report prints the difference in output efficiency. At 30 uA into 30 kOhm (the first point of `make range`, drawn core, run of 2026-12-21) the model reads +0.04, +0.19 and -0.02 points from the transistors at tt, slow_cold and fast_hot (71.39 against 71.35 %, 71.13 against 70.94 %, 71.60 against 71.62 %), and at 95 uA into 30 kOhm at slow_cold -0.04 points (88.70 against 88.74 %, `channel` bench at slow_cold, run of 2026-12-21). At 95 uA into 30 kOhm the model reads 88.76, 88.70 and 88.85 % against 88.6, 88.7 and 88.8 % in the `output_efficiency_95u_30k` row of the CI run of commit 80f2b98. The other points of `make range` (30 uA into 70 kOhm and 60 uA into 70 kOhm) were not run again on this day, so the report did not compare them. In the sweep of 2026-12-20, against the operating-range runs of commit 80f2b98, the model was within 0.25 points of the transistors at both points and every corner, except 60 uA into 70 kOhm at slow_cold (+0.93 points), where both lose the band.

## Layout

The five blocks of the core are drawn by `layout/core.py` (device and wiring functions) with the placement of each block in `layout/blocks.py`, `layout/power.py` and `layout/crossing.py`. `make layout` writes one GDS a block into `build/gds/`. Each drawn block has a configuration of kind `analog` in `signoff/` that checks it with KLayout's and Magic's DRC, matches it with netgen and simulates one row on its extracted netlist. The channel's own configuration, `signoff/pegtrim.toml`, simulates every row with the extracted netlists of these blocks (capacitance only), and keeps `sink_dac` and `output_cap` as schematics.

| Block | Drawn size | Area | Matching and protection |
|---|---|---|---|
| `rect_switch` | 51.6 x 38.5 um | 1988 um² | Mp inside an n-well ring on `vmax` and a p+ ring on `vss`, reservoir MIM beside it |
| `gate_driver` | 45.5 x 37.8 um | 1720 um² | turn-off nets kept in one routing channel, thin-oxide pull-down beside the NAND |
| `crossing_comparator` | 86.9 x 54.6 um | 4747 um² | bulk switches inside an n-well ring on `vmax` and a p+ ring on `vss` |
| `headroom_comparator` | 48.4 x 70.7 um | 3424 um² | input pair ABBAABBA and pass devices ABBA with dummies, loads and mirrors common-centroid, feed-forward MIM above the pair with the two lead MIMs beside it |
| `offset_trim` | 42.1 x 84.0 um | 3535 um² | 31 units and the reference in a 5 x 7 array with every bit centred, ring of dummies |
| drawn core | | 15414 um² | |

The areas are the `area_um2` figures of the `analog` configurations. `output_cap` (55 MIM units of 30 x 30 um, 49,500 um² of plate) and `sink_dac` are not drawn, so the channel's area is not known yet.

![The drawn core](doc/core.png)

`python3 layout/plot_core.py doc/core.png` draws the plot above from the GDS files, and `make plots` runs it after `make layout`.

## Running it

The kit, ngspice 45, Icarus Verilog, OpenVAF, Magic, netgen, KLayout, OpenROAD with its stock flow at `$FLOW_HOME` and Yosys, the Python packages gdstk and numpy (matplotlib for the plots), and the sign-off command `signoff` must be installed (`signoff` is a tool that the project needs, not part of it). Only the last line of `signoff run`, when it reads SIGNOFF PASS, is a sign-off. SIGNOFF OPEN means that every item that fails is listed in `signoff/pending`.

Run the main job, the `channel` bench at tt, which prints its figures:

    make channel

Run the tests (pytest on the measurements, then `signoff run` on each configuration in `signoff/`):

    make check

`make tables` rebuilds the device tables in `pegtrim/tables/`. The review runs write into `build/review/` and stop at no missed row:

| Target | Runs |
|---|---|
| `make review` | the cases of the first review of the plan, and the current limit at the lowest output of the second |
| `make pads` | the pad on `sense` at 1, 2, 5 and 10 pF, at tt and fast_hot, 95 uA into 30 kOhm and 50 uA into 70 kOhm |
| `make range` | the channel at four load points and three corners, with the band, output efficiency and load current of each |
| `make power-up` | a cold start at each corner, with the peak of `vmax`, the forward bias of the switch's junctions and the worst voltage across each class of device (`pegtrim/stress.py`) |
| `make crossings` | each block's shortest bench at the crossings of the corners |
| `make mismatch` | the window path with 10 samples at slow_cold, and the sink's full scale with 20 samples at every corner |
| `make plots` | the `channel`, `step` and `calibration` benches at tt into `build/plots/`, and the plots in `doc/` |
| `make noise` | the headroom comparator's input-referred noise from `.noise` at every corner, an estimate |
| `make trains` | trains of 100 us pulses with 1 us gaps on the model at every corner, with the recovery, band and load current of each pulse |
| `make sweep` | output and total efficiency on the model over 30 to 95 uA and 30 to 70 kOhm at every corner, into `build/review/sweep/sweep.csv` and `doc/efficiency_sweep.png` |
| `make model-efficiency` | the model's efficiency deck at tt with its default parameters |
| `make model-comparator` | the comparator's delay against the ramp rate, on the transistors and on the model |
| `make flow` | `trim_cal` through the OpenROAD flow into `build/flow/` |

`make model` compiles the model into `build/model/pegtrim_channel.osdi`, and `make all` builds it with the logic, the device tables and the layout.

## Documents

The datasheet, `doc/datasheet.md`, is the user guide of the channel: pins, operating conditions, electrical characteristics over the corners, curves, areas, noise and what was not verified. `doc/model.md` describes the model and its parameters. The design review in `doc/` keeps each finding of the review of the plan with the run that covers it, and the design notes beside it keep the failures met during design, with their causes and fixes. The pending list in `signoff/` names every row that is not met yet and every part that is not built yet.
