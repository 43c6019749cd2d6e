# Pegtrim regulating rectifier channel

Pegtrim is one channel of a regulating rectifier in SKY130 for the wireless-power chip of a multichannel neurostimulator implant. It takes a half-wave rectified 13.56 MHz input and supplies the channel's stimulation current sink from an output that follows the load. A phase-controlled PMOS switch conducts in each input cycle only while the sink's headroom (`sense`) is below a 350 mV reference, so the output settles near Vref + I·R for whatever electrode load is connected and no divider of the output is needed. At power-good the channel trims its own headroom comparator offset with a 5-bit successive-approximation search, and then regulates.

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
 vout pad --- [output_cap] 100 pF                   level shifter, chain
  |                                                        ^ demand
 electrode load                                            |
  |                                        [headroom_comparator] <-- vref, cal
 sense pad ------------------------------------+      ^ loadp, loadn
  |                                                   |
 [sink_dac] <-- iref, code[4:0], stim AND done   [offset_trim] <-- trim[4:0]

 [trim_cal] logic: clk 2 MHz, pgood, cmp (= demand) -> trim[4:0], cal, done
```

The electrode and tissue load sits between `vout` and `sense`. The sink pulls the programmed current out of `sense`, and the loop charges the 100 pF output capacitor from the input only as much as it needs to hold `sense` near the reference. While `vout` is below the input, the crossing comparator opens a window, and the gate driver turns the switch on when the channel is active, the headroom comparator asks for charge and the window is open. The switch turns off as soon as either falls, and its on-current is limited to about 5 mA.

## Pins

| Pin | Direction | Range | Description |
|---|---|---|---|
| `vin` | power in | 0 to 5.5 V | Half-wave rectified input, 4.5 to 5.5 V peak through 50 ohm |
| `vout` | power out | 0 to 5.5 V | Regulated output, top of the load, a pad |
| `sense` | analog in | 0 to 5.5 V | Bottom of the load, sink drain and comparator input, a pad |
| `vref` | analog in | 350 mV | Headroom reference |
| `iref` | analog in | 10 uA | Reference current of the sink and the biases, into a diode to `vss` |
| `vdd`, `vss` | supply | 1.62 to 1.98 V | Control supply and ground |
| `en` | logic in | `vdd` | Regulation enable |
| `stim` | logic in | `vdd` | Sink enable, low during a gap between pulses |
| `code4` to `code0` | logic in | `vdd` | Sink code, I = 30 uA + code·65/31 uA |
| `trim4` to `trim0`, `cal`, `done` | logic in | `vdd` | From `trim_cal` |
| `demand` | logic out | `vdd` | Headroom comparator output, the `cmp` input of `trim_cal` |

`trim_cal` has the ports `clk` (2 MHz), `pgood`, `cmp`, `trim[4:0]`, `cal` and `done`. Its outputs hold their reset values (trim 16, `cal` and `done` low) while `pgood` is low.

## Operating conditions

| Quantity | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| Input peak, through 50 ohm | 4.5 | 5.0 | 5.5 | V |
| Control supply `vdd` | 1.62 | 1.8 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| Load current (programmed) | 30 | | 95 | uA |
| Load resistance | 30 | | 70 | kOhm |
| Capacitance on `sense` outside the IP (pad, ESD, lead) | 2 | | 10 | pF |
| Capacitance on `vout` outside the IP | | 2 | | pF |
| Calibration clock | | 2 | | MHz |

The output must reach Vref + I·R from the input peak less the drop across the switch and the 50 ohm source, which limits the load points at the lowest input peak (see "Operating range").

### Operating range

The output must reach I·R + 0.35 V, and the switch can charge it only from the top of each input cycle, through the 50 ohm source, the switch and the window's turn-on delay. `make sweep` (run of 2026-12-21) ran the model over 30, 45, 60, 75 and 95 uA into 30, 40, 50, 60 and 70 kOhm at each corner, with the parameters extracted from the blocks at that corner and the input peak of the corner (5.0 V at tt, 4.5 V at slow_cold, 5.5 V at fast_hot). Every point whose input peak lay 0.45 V or more above I·R + 0.35 V kept every one-cycle mean of `sense` within 0.30 to 0.55 V and the load current within 2 % of the programmed current, and every point with 0.35 V or less lost them. At 0.4 V, 75 uA into 50 kOhm at slow_cold kept them and 95 uA into 50 kOhm at fast_hot did not. So plan for

    I·R ≤ Vpeak − 0.35 V − 0.45 V

which at the lowest input peak of 4.5 V is 3.7 V: 95 uA up to 38 kOhm, 75 uA up to 49 kOhm, 60 uA up to 61 kOhm, and 45 uA and below over the whole 30 to 70 kOhm. The points kept were 20, 18 and 21 of 25 at tt, slow_cold and fast_hot. The transistor channel agrees: the operating-range runs of the design review (`make range`) lost the band at 60 uA into 70 kOhm at slow_cold (I·R 4.2 V from a 4.5 V peak) and kept it at 30 uA into 30 and 70 kOhm and at 95 uA into 30 kOhm at every corner. Outside this range `sense` sits below 0.30 V and the sink runs short of headroom, so the stimulation current falls below its programmed value.

## Operation

1. Power-up. `vmax` charges toward the input peak through the crossing comparator's bulk switches, and the switch is held off with its gate at `vmax`. The level shifter settles with the switch off even while `vdd` is absent.
2. Calibration. `pgood` rises, and after a two-flop synchroniser `trim_cal` asserts `cal`. The comparator's sense input is tied to `vref`, and the logic decides one trim bit every second rising clock edge, sampling `demand` on the falling edge and again on the rising edge. `done` rises within 13 rising edges of `pgood`, and `cal` falls.
3. Regulation. Regulation runs while `en` and `done` are both high, and the sink runs while `stim` and `done` are both high. A recalibration after a dip of `pgood` therefore always runs with the sink off.
4. Gaps. A gap between pulses is `stim` low with `en` high. The load and the code can change during a gap.

The loop is hysteretic and skips input cycles. Each conduction tops `sense` up past the upper threshold by the loop delay times the slope of `vout`, and the sink pulls it down by I·T/Co in each input period until a window opens below the lower threshold.

## Electrical characteristics

Over the three corners of the specification: tt (1.8 V, 27 C, 5.0 V input peak), slow_cold (slow devices, 1.62 V, -20 C, 4.5 V peak) and fast_hot (fast devices, 1.98 V, 85 C, 5.5 V peak), with 2 pF on `sense` and on `vout` outside the IP. Minimum and maximum are the extremes over the corners, or over the samples where the row names mismatch, and typical is the tt figure. The view says where a figure comes from: "extracted" is the channel with its five core blocks drawn and extracted (capacitance only) and `sink_dac` and `output_cap` as schematics, "block, extracted" is one drawn block alone on its extracted netlist, "schematic" is the schematic alone, and "model" is the Verilog-A model. The runs:

- CI: the CI run of commit 80f2b98 (`signoff run signoff/pegtrim.toml` and the blocks' configurations). The circuits have not changed since, and the CI run of commit f284835 gave the same figures wherever its runs finished.
- CI2: the CI run of commit f284835, for the model, logic and flow rows.
- Review: the review runs of the design review on the design of commit 80f2b98 (`make review`, `make pads`, `make range`, `make power-up`, `make mismatch`).
- Noise: `make noise`, run of 2026-12-21.

| Characteristic | Conditions | Min | Typ | Max | Limit | Unit | Run, view |
|---|---|---|---|---|---|---|---|
| Headroom, one-cycle means of `sense` | 95 uA into 30 kOhm, from 10 us after `en` | 0.357 | 0.366 | 0.366 | 0.30 to 0.55 | V | CI, extracted |
| Headroom, mean of `sense` | the same, 10 to 15 us after `en`, tt | | 0.366 | | 0.30 to 0.55 | V | CI, extracted |
| Headroom, highest one-cycle mean of `sense`, 10 pF on `sense` | 95 uA into 30 kOhm, tt and fast_hot | | 0.366 | 0.366 | at most 0.55 | V | Review (`make pads`), extracted |
| Load current from programmed | 95 uA into 30 kOhm | 0.13 | 0.13 | 0.93 | 2 (own row) | % | CI, extracted |
| Load current from programmed | 60 uA into 50 kOhm | 0.01 | 0.01 | 1.03 | 2 (own row) | % | CI, extracted |
| Control current, mean from `vdd` while regulating | 95 uA into 30 kOhm | 27.4 | 34.5 | 49.1 | 40 at tt | uA | CI, extracted |
| Load step recovery | 50 uA, 30 to 70 kOhm in a 1 us gap | 2.07 | 2.51 | 2.66 | 5 | us | CI, extracted |
| Load current from programmed after the step | from 1 us after the gap | 0.72 | 1.00 | 1.61 | 2 (own row) | % | CI, extracted |
| Output efficiency | 60 uA into 50 kOhm | 89.0 | 89.1 | 89.3 | at least 80 | % | CI, extracted |
| Output efficiency | 95 uA into 30 kOhm | 88.6 | 88.6 | 88.8 | at least 80 | % | CI, extracted |
| Total efficiency (stretch) | 60 uA into 50 kOhm | 33.1 | 38.9 | 45.2 | at least 40 | % | CI, extracted; missed at tt and fast_hot |
| Input overhead, input current that reaches neither the load nor `vout` | 60 uA into 50 kOhm | 23.9 | 28.0 | 32.3 | 15 (own row) | uA | CI, extracted; not met |
| Threshold after trim, from `vref` | 20 samples at -20 C and 20 at 85 C, slow_cold | 1.52 | | 6.68 | 12 | mV | CI2, extracted |
| Threshold before trim, at the reset code (stretch) | the same | | | 22.2 | 12 | mV | CI, extracted; missed |
| Calibration time, `pgood` to `done` | 2 MHz clock | 5.99 | 5.99 | 5.99 | 8 | us | CI, extracted |
| Sink full scale spread (stretch) | code 31 at 0.30 V, 20 samples, tt | | | 5.51 | 3 | % | CI, schematic; missed |
| Sink full scale | code 31 at 0.30 V | 94.26 | 95.05 | 96.03 | | uA | CI2, schematic |
| Sink compliance, current at 0.25 V against 1 V | worse of codes 0 and 31 | 0.041 | 0.062 | 0.101 | 1 (own row) | % | CI, schematic |
| Sink capacitance on `sense` | 10 MHz | 107.5 | 108.0 | 111.3 | | fF | CI2, schematic |
| Forward bias of the switch's source junction, `vin` - `vmax` | cold start into 100 pF, 2 pF and 30 kOhm | 0.912 | 1.005 | 1.072 | 0.4 (own row) | V | CI, extracted; not met |
| Forward bias of the switch's drain junction, `vout` - `vmax` | the same | 0.079 | 0.124 | 0.169 | 0.4 (own row) | V | CI, extracted |
| Peak of `vmax` in a cold start | | 4.30 | 4.82 | 5.31 | below the input peak | V | Review (`make power-up`), extracted |
| Switch on-resistance | Vsg 3.5 V | 313 | 340 | 369 | 500 (own row) | ohm | CI, block, extracted |
| Switch current limit | `vout` held at 1.25 V | 4.62 | 5.42 | 6.02 | | mA | Review, extracted |
| Gate driver turn-off, `demand` falling to the gate at `vmax` - 1 V | | 0.24 | 0.30 | 0.45 | 0.5 (own row) | ns | CI, block, extracted |
| Window turn-off, `vin` falling through `vout` to `window` falling | slow_cold | | | 1.34 | 2.2 (own row) | ns | CI, block, extracted |
| Headroom comparator delay | 100 mV/ns ramp of `sense` | 1.49 | 1.51 | 1.61 | 2.0 (own row) | ns | CI, block, extracted |
| Loop delay, `sense` to the switch gate at `vmax` - 1 V | 100 mV/ns ramp | 1.68 | 1.78 | 2.11 | 2.5 (plan) | ns | Review, extracted |
| Trim step, code 15 to 16 | | 2.65 | 3.18 | 3.99 | 2 to 4.8 (own row) | mV | CI, block, extracted |
| Comparator hysteresis | `vref` read 200 ns before each trip | 2.50 | 2.61 | 3.06 | 2 to 4 (plan) | mV | Review, extracted |
| Comparator input-referred noise, an estimate | `.noise`, 1 kHz to 10 GHz | 0.59 | 0.65 | 0.75 | | mV rms | Noise, block, extracted |
| Model against transistors, output efficiency | 60 uA into 50 kOhm, tt | | 0.30 | | 3 | points | CI2, model and extracted |
| Logic: searches beyond LSB + h or later than 13 edges | 10,920 searches in Icarus | | 0 | | 0 | | CI2, RTL |
| Logic: X or Z on an output from reset to `done` | every edge | | 0 | | 0 | | CI2, RTL |
| `trim_cal` routing violations, setup slack, hold slack | sky130hd, slow and fast corners, 5 % derate | | 0, 149.06, 0.157 | | 0, at least 0, at least 0 | -, ns, ns | CI2, routed |

The largest pad run on `sense`, 10 pF, keeps the highest one-cycle mean at 0.368 V or below and the lowest at 0.357 V or above at 95 uA into 30 kOhm and 50 uA into 70 kOhm, at least 0.13 V inside the band (`make pads`, 1, 2, 5 and 10 pF at tt and fast_hot). Larger pads were not run. "Own row" marks a limit of the project's own, taken from the plan's budgets, and "plan" a budget of the plan that no row judges. The control current is judged at tt only, as the specification names it. The noise row is not simulated in any transient run (see "Noise").

## Curves

The curves below are drawn by committed scripts. `make plots` runs the `channel`, `step` and `calibration` benches of `signoff/pegtrim.toml` at tt into `build/plots/` and draws the first three with `python3 -m pegtrim.plot`, and the drawn core with `python3 layout/plot_core.py`. The three waveform plots come from such a run on the design of commit 29e9e35, with the five core blocks extracted (capacitance only) and `sink_dac` and `output_cap` as schematics. The circuits have not changed since. `make sweep` draws the efficiency plot with `python3 -m pegtrim.sweep report` from its model runs.

![Start-up and regulation at tt](startup_tt.png)

Start-up, 95 uA into 30 kOhm, 2 pF on each pad, tt. `pgood` rises at 0.51 us, `done` at 6.50 us, `en` at 9.51 us. `vout` overshoots to 4.35 V at 10.9 us, because the sink carries more than its programmed current while `sense` rises out of the start-up, and every one-cycle mean of `sense` is inside the 0.30 to 0.55 V band from 12.1 us on. `vout` settles at 3.21 V with `sense` at 0.366 V.

![Load step at tt](step_tt.png)

Load step, 50 uA, 30 to 70 kOhm in the middle of a 1 us gap from 17.51 us, tt. While the sink is off, `sense` follows `vout`. After the gap the one-cycle means of `sense` fall to 0.08 V, overshoot to 0.67 V while `vout` rises from 1.84 to 4.55 V, and stay in the band from 2.51 us after the gap on. `vout` settles at 3.93 V.

![Calibration at tt](calibration_tt.png)

Calibration, tt. `sense` is ramped through `vref` at 10 mV/us at the reset code 16, held at `vref` while `trim_cal` searches, and ramped again at the trimmed code. `demand` trips at +0.4 and -2.5 mV at code 16 and at -2.8 and -5.7 mV at the trimmed code, so the search ends within LSB + h of the reference. The code after each rising clock edge is 16, 8, 12, 14, 15, and `done` rises 5.99 us after `pgood`.

![Output and total efficiency over load current and resistance](efficiency_sweep.png)

Output (top) and total (bottom) efficiency on the model over 30 to 95 uA and 30 to 70 kOhm, each corner with the parameters that the `model` bench extracted from its blocks at that corner (`make sweep`, run of 2026-12-21, see "Operating range"). Only the points that keep the band and the load current are drawn. The dashed lines are the 80 % limit of output efficiency and the 40 % stretch limit of total efficiency, which the specification sets at 60 uA into 50 kOhm and 95 uA into 30 kOhm.

![The drawn core](core.png)

The five drawn blocks of the core, from the GDS files that `make layout` writes.

## Area

| Block | View | Size | Area |
|---|---|---|---|
| `rect_switch` | drawn | 51.6 x 38.5 um | 1,988 um² |
| `gate_driver` | drawn | 45.5 x 37.8 um | 1,720 um² |
| `crossing_comparator` | drawn | 86.9 x 54.6 um | 4,747 um² |
| `headroom_comparator` | drawn | 48.4 x 70.7 um | 3,424 um² |
| `offset_trim` | drawn | 42.1 x 84.0 um | 3,535 um² |
| drawn core | drawn | | 15,414 um² |
| `trim_cal` | placed and routed, sky130hd | 50.4 x 50.4 um die | 2,544 um² (core 2,002 um²) |
| `output_cap` | schematic | 55 MIM units of 30 x 30 um | 49,500 um² of plate |
| `sink_dac` | schematic | not drawn | 2,050 um² of device and resistor area and 1,708 um² of MIM |

The drawn areas are the `area_um2` figures of the blocks' `analog` configurations (`make layout`), and the area of `trim_cal` is the die of `make flow` (`flow/run.sh`, stock OpenROAD flow, 115 instances). The drawn core, the logic and the output capacitor's plate add up to 67,458 um², of which the capacitor is nearly three quarters. The channel is not drawn as a whole, so its area with the sink and the wiring between the blocks is not known.

## Noise

ngspice has no periodic noise analysis and its devices are silent in a transient run, so the noise of the headroom comparator is an estimate from `.noise`. `make noise` (run of 2026-12-21) runs `benches/comparator_noise.sp` on the drawn comparator and trim (extracted, code 16). It finds the rising trip point with a slow DC sweep, biases `sense` 0.2 mV below it, and integrates the output noise of the input stage (`loadp` to `loadn`) from 1 kHz to 10 GHz, referred to `sense` by the stage's low-frequency gain. The bench's source resistances (1 kOhm on `sense`, 10 kOhm on `vref`) are included.

| Corner | Input-referred noise (rms) | Bandwidth of the input stage |
|---|---|---|
| tt | 0.65 mV | 174 MHz |
| slow_cold | 0.59 mV | 273 MHz |
| fast_hot | 0.75 mV | 91 MHz |

ngspice's own input-referred total (2.2, 1.8 and 3.1 mV) divides the output noise by the gain at each frequency, so it counts noise far above the stage's bandwidth that the stage never passes, and is not used. Nearly all of the figure above is thermal noise over the input stage's wide bandwidth (about 44 nV/√Hz at 10 MHz at tt), and the flicker noise above 1 kHz adds less than 0.1 mV. The threshold therefore moves by about 0.65 mV rms from one decision to the next, a quarter of the 2.6 mV hysteresis. Where `sense` falls slowly between top-ups (about 0.93 mV/ns at 95 uA on 102 pF, 0.29 mV/ns at 30 uA), that is a timing jitter of the switch turn-on of about 0.7 ns rms at 95 uA and 2.2 ns rms at 30 uA, against an input period of 73.75 ns. On a top-up, where `vout` rises at up to 55 mV/ns, it is about 12 ps. The output stage, the hysteresis loop and the sink's noise are not in the estimate. The pass device in front of the pair is a fully-on nfet_g5v0d10v5, to which the kit's model gives negative thermal noise, so its own contribution is not counted correctly; at 4kT·R with R of 5 kOhm or less it would add at most 0.12 mV rms in quadrature over the same band.

## Model

`model/pegtrim_channel.va` is a Verilog-A model of the whole channel with the same pins as `pegtrim_channel`, compiled by OpenVAF (`make model`) and run in ngspice with `trim_cal` through d_cosim, so that it calibrates and regulates from a cold start. It is written with smooth functions and internal states, without events. `doc/model.md` describes its equations and parameters. The `model` bench of the sign-off takes every parameter that a block bench gives from the block benches at the corner it runs, on the same extracted netlists that the rows judge, and then runs the model and the transistor channel at 60 uA into 50 kOhm. Use the model for records that are too long for transistors: `make trains` and `make sweep` run it at tt, slow_cold and fast_hot, each corner with its own extracted parameters.

### Load changes between pulses

`make trains` (model, run of 2026-12-21) ran nine 100 us pulses with 1 us gaps in which the current and the load changed, at each corner. Where the new load needs a higher `vout`, every one-cycle mean of `sense` was back in the band 0.30 to 1.5 us after the gap. Where it needs a lower `vout`, the loop has to wait for the load current to discharge the 102 pF on `vout`, about C·ΔV/I: 1.0 to 1.2 us from 60 uA into 70 kOhm to 95 uA into 30 kOhm, 3.4 to 4.2 us from 50 uA into 70 kOhm to 50 uA into 30 kOhm, and 5.7 to 7.2 us from 60 uA into 50 kOhm to 30 uA into 30 kOhm. Meanwhile `sense` sits above the band and the sink keeps its current. At slow_cold, 60 uA into 70 kOhm lies outside the operating range and never reached the band. The README gives every pulse.

## What was not verified

- `sink_dac` and `output_cap` are not drawn, so their rows and the channel's area come from their schematics, and the channel has no LVS or DRC as a whole.
- The drawn blocks were extracted with capacitance only. Wire resistance was not extracted.
- The forward bias of the switch's p+ junctions, and the vertical PNP current into the substrate that it drives, are not in the MOS models. The bias itself is measured (see the limits above) and misses the plan's 0.4 V.
- The routed `trim_cal` was checked by Magic DRC, KLayout DRC and netgen LVS once by hand outside CI. Its gate-level netlist was not simulated.
- Noise is an estimate from `.noise` on the comparator alone. No noise was simulated in the channel.
- Mismatch was run only where the rows ask for it (calibration at slow_cold, sink full scale at tt) and in the review runs (window path at slow_cold, sink at every corner). The channel benches ran without mismatch.
- Antenna rules were not checked on the drawn blocks.
- The pad on `sense` was run at 1, 2, 5 and 10 pF, and the pad on `vout` at 2 pF only. Neither larger pads nor other pads on `vout` were run.
- The model leaves out `vmax`, the junctions and the first input cycles of a cold start, and it has no noise or mismatch (`doc/model.md`).
- The pulse trains and the efficiency sweep ran on the model only. The model's agreement with the transistors was measured at 60 uA into 50 kOhm at tt (the `model` bench, the corner that the specification names), and at the sweep points that transistor runs also cover. Its top-ups are about half the size of the transistors' and its sink has no turn-on transient, so its recovery after a gap is shorter than the transistors'.
- Two rows of the project's own are not met: the input overhead (24 to 32 uA against 15 uA) and the forward bias of the switch's source junction in a cold start (0.91 to 1.07 V against 0.4 V). The design notes record nine and six attempts. Total efficiency, a stretch row, is missed at tt and fast_hot because of the input overhead.
