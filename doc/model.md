# Channel model

The channel model is a Verilog-A module, `pegtrim_channel_model` in `model/pegtrim_channel.va`, that you compile with OpenVAF and run in ngspice in place of the transistor channel. It has the ports of `pegtrim_channel` in the same order, so a bench that includes `model/pegtrim_channel.sp` instead of `cells/pegtrim_channel.sp` runs the same set-up, with the calibration logic co-simulated through d_cosim as before. A 20 us efficiency run takes 20 to 35 s on the model against 8 minutes on the transistors, and a 110 us run about 2 minutes.

The model follows the channel's blocks:

- The switch Mp carries `gate · ilim · tanh(V(vin, vout) / (ron · ilim))` from `vin` to `vout`. It behaves as `ron` at small drops, is limited to `ilim` in either direction, and passes reverse current while it is still on after the crossing.
- The crossing comparator's window follows `vin` > `vout` with its own turn-on and turn-off delays (`t_win_on`, `t_win_off`).
- The headroom comparator raises `demand` while its input is below `vref + offset + (trim - 15.5) · trim_step`, and its own output moves that threshold by ±`hyst`/2. Its input is `sense` seen through the feed-forward of the transistor comparator (`c_ff` from `vout`, `r_ff` from `sense`, `c_pair` to `vss`), and while `cal` is high the input is tied to `vref`. The first stage is a pole of `tau_amp` with a linear range of ±`v_lin`, clamped outside it, and the output stage adds `t_cmp`.
- The gate turns on when `en`, `done`, `demand` and the window are all high, after `t_drv_on`, and off after `t_drv_off`.
- The sink pulls `(i_zero + code · i_step) · tanh(V(sense) / v_knee)` from `sense` while `stim` and `done` are high.
- `c_out` is placed from `vout` to `vss`. The pads stay in the bench, as for the transistors.
- `vdd` supplies `i_vdd` while it is above 1 V, and `q_drv` at every turn-on of the gate. `vin` supplies `i_vin`, the input overhead that never reaches `vout`, while it is above `vin_on · vin_peak`, scaled so that its mean over a half-wave of `vin_peak` equals `i_vin`.

Every logic input is read with a smooth threshold at `vdd`/2 and loads its driver with 2 fF. `demand` is driven from 0 to `vdd` through 1 kOhm, so the logic harness reads it as it reads the transistor comparator's buffer. The `iref` pin is terminated by 125 kOhm to `vss`, so the bench's 10 uA source sees 1.25 V, the gate voltage of the reference diode at 5 uA/um in the nfet_g5v0d10v5 table. The model takes no current from `vref`.

## Timing states

OpenVAF compiles continuous-time Verilog-A only, and `cross`, `timer`, `transition` and `absdelay` give wrong results in it, so the model uses none of them. Each delay is an internal node `x` that follows its target through a first-order lag, `tau · dx/dt + x = target`, with `tau = delay / ln 2`, and a smooth threshold at `x` = 0.5, so a step of the target comes through after the delay. Where the two edges have different delays, `tau` is blended between them by the sign of `target - x`, which keeps `x` continuous. The hysteresis is taken from the comparator's own output state, so it is continuous too.

The comparator's first stage is the node `compare_amp`, which follows `(threshold - input) / v_lin` with the time constant `tau_amp` and stops at -1 and 1. A crossing that comes after a long stay on one side must first slew it back from the clamp, so the delay grows as the input ramp slows, as it does on the transistors (1.5 ns at 100 mV/ns, 10.8 ns at 1 mV/ns). An earlier version with a fixed delay of 1.51 ns read the same output efficiency (89.25 % at tt) and topped up in 66 of 82 cycles by 39 mV, so the first stage matters more to the comparator benches than to the efficiency.

In the efficiency run at tt ngspice takes 149 time points per input cycle after `en` and 92 before it, against 220 and 196 on the transistors. 32 of the 22,630 steps after `en` are shorter than 10 ps (the shortest 1.8 ps), and none of the edges stalls the run.

## Parameters

Each parameter is set in the subcircuit `model/pegtrim_channel.sp` from a `.param` of the same name with the prefix `model_` (for example `.param model_ron=340`). `model/parameters_tt.inc` holds defaults for runs by hand. The `model` bench (`python3 -m pegtrim.model_bench`, a command bench of `signoff/pegtrim.toml`) replaces them at the corner it runs: it simulates the block benches below on the same netlists that the rows judge (the drawn blocks extracted), writes `model_parameters.inc` into its run folder, and prints every parameter as `model_NAME`.

| Parameter | Unit | Default | Meaning | Source in the `model` bench |
|---|---|---|---|---|
| `ron` | ohm | 340 | On-resistance of Mp at Vsg 3.5 V | `switch_ron`, `ron_ohm` |
| `ilim` | A | 5.4 m | Current limit of the switch | `power_path` with `vout_hold` = 1.25, `i_peak_ma` |
| `t_win_on` | s | 1.47 n | `vin` rising through `vout` to `window` high | `window_off`, `delay_on_ns` |
| `t_win_off` | s | 2.12 n | `vin` falling through `vout` to `window` low | `window_off`, `delay_ns` |
| `offset` | V | -2.8 m | Threshold less `vref`, midway between trim codes 15 and 16 | `trim_step`, `offset16_mv` less half of `step_mv` |
| `trim_step` | V | 3.18 m | Threshold step per trim code | `trim_step`, `step_mv` |
| `hyst` | V | 2.6 m | Total hysteresis | `comparator`, `hysteresis_mv` |
| `tau_amp` | s | 10 n | Pole of the comparator's first stage | tt fit, scaled by `comparator_delay`, `delay_fall_ns` over 1.51 ns |
| `t_cmp` | s | 0.4 n | Delay of the comparator's output stage | the same |
| `v_lin` | V | 4 m | Linear input range of the first stage | tt fit, fixed |
| `c_pair` | F | 0.15 p | Input capacitance of the pair to `vss` | tt fit, fixed |
| `c_ff` | F | 1 p | Feed-forward from `vout` to the comparator input | `headroom_comparator` netlist, `xfeed_c`, fixed |
| `r_ff` | ohm | 40 k | Feed-forward resistor from `sense` to the comparator input | `headroom_comparator` netlist, `xfeed_r`, fixed |
| `t_drv_on` | s | 1.3 n | `window` to the switch on | `power_path`, `t_window_on_ns`, less `t_win_on` |
| `t_drv_off` | s | 0.30 n | `demand` falling to the switch off | `driver_delay`, `delay_off_ns` |
| `i_zero` | A | 30 u | Sink current at code 0 | `sink`, `zero_scale_ua` |
| `i_step` | A | 2.097 u | Sink current per code | `sink`, `fullscale_ua` less `zero_scale_ua`, over 31 |
| `v_knee` | V | 0.06 | Knee of the sink's compliance, tanh(V(sense)/`v_knee`) | `sink`, `low31_ua` over `high31_ua` |
| `c_sense` | F | 0.11 p | Sink capacitance on `sense` | `sink`, `sense_cap_ff` |
| `c_out` | F | 100 p | Output capacitor | `output_cap`, `capacitance_pf` |
| `i_vdd` | A | 31.3 u | Control current with the switch idle | `comparator`, `sink` and `power_path`, `ivdd_ua` |
| `q_drv` | C | 0.27 p | Charge from `vdd` at each turn-on of the gate | fixed, from the channel's control current |
| `i_vin` | A | 28.0 u | Input overhead, mean over a half-wave | `power_path`, `iin_ua` |
| `vin_on` | | 0.8 | Share of `vin_peak` above which the overhead is drawn | fixed, from the channel's input current |

`vin_peak` comes from the corner's parameter of the same name. The comparator's first stage was fitted at tt and its shape is kept at every corner, while its two time constants follow the comparator's delay at 100 mV/ns. `c_ff`, `r_ff`, `q_drv` and `vin_on` are not extracted. `i_vin` is the crossing comparator's own `vin` current in a conducting cycle (26.4 uA at tt), which leaves out the gate driver's share of the input overhead (about 2.4 uA at tt).

The default of `q_drv` comes from the control current rising by 1.4 uA when the top-ups rose from 34 to 60 in 5 us (design notes, "Loop delay past 2.5 ns", attempt 10). In the cycles without a top-up the transistor channel draws 19.8 uA from `vin` at a mean `vin` of 4.9 V, because the peak latch and the `vmax` keeper act near the input peak. Drawn above 0.8 of the peak, the model's overhead sees a mean `vin` of 4.7 V. An earlier version drew it above 0.3 V, at a mean of 3.3 V, and read the total efficiency 3.8 points high.

The four comparator parameters come from two transistor benches of the drawn comparator with its trim at code 16, and from the same benches on the model. `model/comparator_ramp.sp` ramps `sense` with `vout` 2.85 V above it, as the load holds it, through the slow trip points at the rate `rate`, and prints `delay_fall_ns` and `delay_rise_ns`. `model/comparator_lead.sp` holds `sense` 2 mV below the reference and ramps `vout` alone, as a top-up does before the pad lets `sense` follow, and prints `delay_ns`. `model/comparator_ramp_model.sp` and `model/comparator_lead_model.sp` are the same benches on the model. The values were fitted by a grid search over a Python copy of the model's comparator equations and then checked in ngspice (tt):

| Bench | Rate (mV/ns) | Transistors (ns) | Model (ns) |
|---|---|---|---|
| `comparator_ramp`, `delay_fall_ns` | 100 | 1.51 | 1.28 |
| | 30 | 2.85 | 2.34 |
| | 10 | 4.86 | 4.33 |
| | 3 | 7.95 | 8.01 |
| | 1 | 10.77 | 11.31 |
| `comparator_lead`, `delay_ns` | 100 | 0.98 | 1.05 |
| | 30 | 1.56 | 1.59 |
| | 10 | 2.52 | 2.49 |
| | 3 | 4.49 | 4.39 |
| | 1 | 7.98 | 7.89 |

The slow trip points agree within 0.03 mV (0.35028 and 0.34727 V on the transistors, 0.35026 and 0.34730 V on the model).

## Running it

Compile the model, and build the calibration logic:

    make rtl model

The compiled model is `build/model/pegtrim_channel.osdi`. A `signoff` configuration loads it with `[spice] osdi = ["build/model/pegtrim_channel.osdi"]`, and a plain ngspice deck with `pre_osdi build/model/pegtrim_channel.osdi` in its `.control` block or in `.spiceinit`. It must be loaded before `model/pegtrim_channel.sp` is parsed.

`benches/model_efficiency.sp` is the efficiency set-up on the model: a cold start, the calibration through d_cosim, then `en` and `stim`, 60 uA into 50 kOhm by default (parameters `iload` and `rload`). It fails unless `done` rose before `en`, prints `done_us` and the `trim_code` that the search found, and writes `efficiency.txt` with the columns of the transistor bench. `model/review.toml` runs it with kit cells only:

    make model-efficiency

which is

    signoff sim model/review.toml model_efficiency --corner tt --samples 0 --out build/model/efficiency

The post script `python3 -m pegtrim.measure efficiency 19.51e-6 14` then prints `output_pct`, `total_pct`, `iload_ua`, `iload_error_pct` and `overhead_ua`. Add `--at iload=95u --at rload=30k` for the other load point, and `--at tstop=110.51u` for a 100 us pulse. `make model-comparator` runs the comparator benches on the transistors (`model/comparator.toml`, drawn comparator and trim) and on the model.

## Results

The `model` bench of the CI run of commit f284835 (tt, drawn blocks extracted) extracted the parameters below and ran the model and the transistor channel at 60 uA into 50 kOhm. The model read 89.36 % output and 39.40 % total efficiency, and the transistors 89.06 % and 38.86 %, so `efficiency_error_pts` is 0.30 against the 3 points of the row `model_agreement`. The model calibrated to code 16, with `done` 5.99 us after `pgood`.

| Parameter | tt | Parameter | tt |
|---|---|---|---|
| `ron` | 339.9 ohm | `t_drv_on` | 1.311 ns |
| `ilim` | 5.417 mA | `t_drv_off` | 0.295 ns |
| `t_win_on` | 1.465 ns | `i_zero` | 30.11 uA |
| `t_win_off` | 2.115 ns | `i_step` | 2.095 uA |
| `t_cmp` | 0.400 ns | `v_knee` | 48.8 mV |
| `tau_amp` | 9.99 ns | `c_sense` | 108 fF |
| `offset` | -3.04 mV | `c_out` | 100.0 pF |
| `trim_step` | 3.19 mV | `i_vdd` | 33.83 uA |
| `hyst` | 2.61 mV | `i_vin` | 26.39 uA |

`make sweep` extracts the same parameters at tt, slow_cold and fast_hot, runs the model over the load grid and compares it with the transistor runs of the same points. The output efficiency of the model differed from the transistors' by +0.04, +0.19 and -0.02 points at 30 uA into 30 kOhm (tt, slow_cold, fast_hot) and by -0.04 points at 95 uA into 30 kOhm at slow_cold (Pegtrim, "Long records on the model").

### With the default parameters

The figures below come from `signoff sim model/review.toml model_efficiency --corner tt,slow_cold,fast_hot --samples 0`, with every parameter at its tt default, so only the supply, the temperature of the kit's buffers and the input peak follow the corner. The transistor column at tt is a run of the `efficiency` bench of `signoff/pegtrim.toml` on the same commit (drawn core extracted), which reproduced the CI figures of Pegtrim, "Results", to the digits given there. The other two transistor columns are those CI figures.

| Figure, 60 uA into 50 kOhm | Model, tt | Transistors, tt | Model, slow_cold | Transistors, slow_cold | Model, fast_hot | Transistors, fast_hot |
|---|---|---|---|---|---|---|
| `output_pct` | 89.32 % | 89.06 % | 89.33 % | 89.0 % | 89.40 % | 89.3 % |
| `total_pct` | 39.35 % | 38.86 % | 42.08 % | 45.2 % | 37.09 % | 33.1 % |
| `overhead_ua` | 27.82 uA | 27.99 uA | 27.90 uA | 23.9 uA | 27.55 uA | 32.3 uA |
| `iload_error_pct` | 0.004 % | 0.010 % | 0.000 % | 0.82 % | 0.007 % | 1.03 % |
| one-cycle means of `sense` over the 14 measured cycles | 0.349 to 0.357 V | 0.364 to 0.366 V | 0.353 to 0.356 V | | 0.351 to 0.353 V | |
| `done_us`, trim code | 5.99 us, 15 | 5.99 us, 16 | 5.99 us, 15 | | 5.99 us, 15 | |

At tt the model's output efficiency is 0.26 points above the transistors', against the 3 points that the specification allows. At 95 uA into 30 kOhm (tt) the model reads 88.84 % output and 46.02 % total efficiency, with one-cycle means of 0.357 to 0.359 V.

The model's top-ups do not repeat exactly, so the 14 measured cycles catch a different pattern whenever a parameter moves slightly. With `c_out` at 99.98, 99.99, 100.01 and 100.02 pF the tt run read 89.30 to 89.38 % output efficiency, 38.0 to 39.7 % total efficiency and 27.7 to 28.1 uA of overhead. The output efficiency is therefore good to about ±0.1 point, and the total efficiency only to about ±1 point.

In the tt run the calibration ends at 6.5 us, and the small step of `sense` there is the comparator input's charge, held at `vref` during the calibration, returning through `r_ff` to `sense`. After `en` at 9.51 us the model charges `vout` to 3.3 V within about 0.6 us, without the overshoot of the transistors. In regulation both skip cycles and top up, but differently. The transistors top up in every second input cycle by 85 mV of `vout`, about 3.7 ns of conduction, and hold the one-cycle means within 2 mV. The model tops up in 61 of 82 cycles by 47 mV on average, now and then late in the window, and its one-cycle means range from 0.339 to 0.358 V between 5 us after `en` and the end of the run. Its mean `sense` sits about 10 mV below the transistors'. About 3 mV of that is the trim code (15 against 16, both within LSB + h of the reference), and the rest comes from the smaller top-ups.

## What the model leaves out

The model has no `vmax` node. The bulk switches, the reservoir and the forward bias of Mp's junctions are not modelled, and their current is only part of `i_vin`. The switch has no junctions and no body effect, and its current limit is symmetric, while the transistor limits only the turn-on edge.

The first input cycles of a cold start are not modelled. The transistor channel conducts only once `vmax` has risen, and its sink carries more than its programmed current while `sense` rises out of the start-up, which lifts `vout` to about 4.3 V after `en` (95 uA into 30 kOhm). The model's sink follows its code at once, so `vout` rises straight to its regulated level.

The delays do not depend on supply or temperature, and the comparator has no noise, drift or mismatch. The comparator has no path from `vout` into its output stage beyond `c_ff`, because the two comparator benches needed none. Driven with the `vout` and `sense` waveforms of the transistor channel (tt, 60 uA into 50 kOhm, three top-ups), the model's comparator at code 16 lets `demand` fall within 0.6 ns of the transistor comparator in the channel and rise 3 to 4 ns later. The top-ups of the model are still about half the size of the transistors', so the difference lies in the loop as a whole and has not been found. The sink has no turn-on settling (120 to 308 ns on the transistors). With its default parameters every parameter is a tt figure, so the slow_cold and fast_hot columns of the table with the default parameters show the model at other supplies and input peaks, not a model of those corners. The `model` bench, `make trains` and `make sweep` extract the parameters at each corner instead.
