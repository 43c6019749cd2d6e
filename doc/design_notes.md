# Design notes

Each note gives a failure met during design, its cause and the fix. Figures come from schematic simulations at tt unless a corner is named, and each names the bench that made it. Attempts at a budget or limit that is still missed are numbered.

## Rectifier switch and bulk pair

**Charge pumped into vout with the switch off.** The budget of the architecture plan is at most 0.2 pC per cycle. With the plan's bulk pair (`vmax` = the higher of `vin` and `vout`) and 1 pF from `vmax` to `vout`, the `power_path` bench with `demand` held low measured 0.75 pC at tt and 0.59 pC at fast_hot, and the whole channel with `en` high and `stim` low let `vout` rise 0.83 V in 10 us at tt (`review_channel`). `vmax` swings between `vout` and the input peak in every cycle. The `vin`-side bulk device charges the `vmax` capacitor from `vin`, its bottom plate passes that charge into `vout`, and the `vout`-side device then returns `vmax` to `vout`. About C·(vin_peak − vout) reaches `vout` each cycle, so returning the capacitor to `vout` does not remove the pumping that the plan attributed to the well alone.

1. `vout`-side bulk device W 10 um, L 0.5 um: 0.68 pC at fast_hot.
2. W 0.42 um, L 8 um: 0.15, -0.04 and 0.10 pC at tt, slow_cold and fast_hot. `vmax` then fell to 3.2 V at slow_cold, 0.7 V below `vout`, which forward-biases the switch's drain junction. Rejected.
3. W 0.42 um, L 2 um: 0.33 pC at fast_hot, `vmax` 3.25 V at slow_cold. Rejected.
4. Held `vmax`. Both bulk switches take their gate from `bulk_gate`, one diode drop below `vmax`, so each conducts only toward `vmax`, and `vmax` holds the input peak instead of falling back to `vout`. The `vmax` capacitor (now 2.9 pF to `vout`) only carries the 0.36 pC that a turn-off takes from the gate. On the way, a 1 pF reservoir let the turn-off pull `vmax` 0.19 V below `vout`, and the `vin` edge coupled through the wide `vin`-side device lifted `bulk_gate` until `vmax` stopped recharging, which a 0.52 pF capacitor from `bulk_gate` to `vmax` fixed. The pumped charge is now -0.17, -0.15 and -0.19 pC (tt, slow_cold, fast_hot; the negative sign is the comparator's 2.5 uA bias), net charge at slow_cold 11.5 pC, and `vout` falls 0.21 V in the 10 us gap at tt. Kept.

**vmax above the input peak.** With the reservoir on `vout`, every rise of `vout` at start-up lifted the held `vmax`, to 5.79 V at tt and 6.23 V at fast_hot, past the 5.5 V rating of Mp's gate and the chain. The reservoir now returns to `vss`, and `vmax` peaks at 4.30 to 5.31 V from a cold start over the corners (`make power-up`), 0.17 to 0.19 V below the input peak.

The held `vmax` changes the plan. The bulk switches need a bias and ground, so they sit in `crossing_comparator` beside its sinks, and `rect_switch` keeps Mp and the reservoir. This change has not been reviewed. It also leaves two open points. At a cold start with `vout` at 0 V, `vin` runs about 1 V above `vmax` for the first 3 to 5 input cycles (the plan's pair lagged by 0.92 V in the first cycle only), and at turn-off near the peak `vin` still rises 0.52 V (tt) and 0.63 V (fast_hot) above `vmax` (the plan's pair reached 1.01 and 0.78 V). Both forward-bias Mp's source junction, whose vertical PNP the MOS models do not show.

**Input overhead.** At 60 uA into 50 kOhm the first cut took 85 uA from `vin` for a 55 uA load, against the plan's 15 uA of overhead. The `efficiency` bench prints `overhead_ua`, the input current that reaches neither the load nor the output capacitor's stored charge, and a copy of it with a meter in each block's supply lead splits that current by block (14 whole input cycles from 19.51 us, tt, drawn core). Attempts:

1. The crossing comparator's 60 uA sink from `vin` ran for the whole window. It now sinks 2.5 uA until a peak latch arms a 40 uA sink, once `vin` comes within about 0.12 V of `vmax`, and `detectb` clears the latch when the window closes. The block's `vin` current at `vout` = 3.3 V (`power_path`, tt) fell from 31.2 to 27.7 uA while conducting and from 24.8 to 20.0 uA idle. `overhead_ua` read 33.1, 29.0 and 37.1 uA at tt, slow_cold and fast_hot. At tt the crossing comparator drew 21.5 uA of its own from `vin`, the gate driver 5.4 uA from `vin` through its current limit and 3.7 uA from `vmax`.
2. A second detector that armed the strong sink only once `vin` fell back from `vmax` saved 2.7 uA on the schematic, but the drawn block then turned the window off after 8.5 to 8.8 ns at slow_cold. The detector followed `vin` down and was emptied only by a 5 uA sink on about 20 fF of wiring, so the strong sink started after the crossing. Not kept.
3. A 25 uA strong sink with a 1.25 uA reference read 26.9 uA at tt, but the drawn window turn-off slowed to 2.69 ns at tt and 3.06 ns at fast_hot, and the reverse charge at fast_hot rose from 2.94 to 3.38 pC. Not kept.
4. Kept: the reference sink at 1.25 uA (L 4 um), so that `detect` starts to fall just before `vin` crosses `vout`, with a 30 uA strong sink and the bulk-gate bias at 0.5 uA; and in the gate driver a least-width replica with a 90 uA limit sink (see "Current limit"). `overhead_ua` read 28.1, 24.6 and 31.6 uA at tt, slow_cold and fast_hot with the crossing comparator changed alone, and reads 28.0, 23.9 and 32.3 uA with every change of this list and of the loop delay in place (row `input_overhead`, CI run of commit 80f2b98), with total efficiency 38.9, 45.2 and 33.1 %. The crossing comparator draws 18.1 uA of its own from `vin` at tt. Of that, the strong sink from the peak latch to the end of the window takes about 6 uA, the power-up pull-down of `bulk_in`, which fires at every peak, about 3 uA with its recharge, the window and latch inverters about 3.5 uA, and the references and leakage about 2 uA. The gate driver takes 2.4 uA from `vin` and 4.7 uA from `vmax`.
5. Attempts 5 to 9 were run on the schematic of every block, with the drawn blocks unchanged, where the row reads 30.3, 24.1 and 34.8 uA at tt, slow_cold and fast_hot. Attempt 5 halved the front end: `xpin` at W 6 um, `xnarm` at W 2 um, a 15 uA strong sink and a 1.25 uA weak sink. At tt (`power_path`) the block drew 20.4 uA from `vin` while conducting and 11.9 uA idle, against 23.7 and 14.8 uA, but the turn-off rose from 1.50 to 2.34 ns and the reverse charge from 0.77 to 1.81 pC. Not kept.
6. Regenerative turn-off. An inverter supplied from `vout` reads `detect` and drives an NMOS from `tail` to `vss`, so that once `detect` is a PMOS threshold below `vout` the armed path pulls it down hard. The figures are from `power_path` at slow_cold, where the unchanged schematic draws 18.5 uA from `vin` while conducting and 11.1 uA idle, turns the window on in 2.35 ns and off in 0.93 ns, and reads 1.18 ns in `window_off`. With a 15 uA strong sink the idle current fell to 9.3 uA, but the turn-off took 1.57 ns, and with 8 uA it took 2.98 ns. With the inverter's PMOS in a well of its own on `vout` and a long NMOS, the inverter output was still high when `arm` rose, and the window opened and closed four times in each input cycle. With a 22 uA sink and a 2 um PMOS the turn-off held (0.95 ns, `window_off` 1.25 ns), but the extra gate on `detect` delayed the turn-on to 2.47 ns, and the block drew 1.0 uA less from `vin` and 0.75 uA more from `vout`. Together with the half front end of attempt 5 it drew 8.8 uA idle with the turn-on held, but turned off in 1.54 ns (`window_off` 1.72 ns). Not kept.
7. A second, small common-gate device (W 2 um, with a 5 uA sink switched by `arm`) to trigger the regenerative path without loading `detect`. Its node fell no faster than `detect`, because it follows the same transfer from `vin`, and the turn-off took 3.34 ns. `xpin` and `xpref` at L 1 um made the stage trip earlier, and the turn-off fell to 0.50 ns, but the turn-on rose to 2.81 ns. Not kept.
8. Smaller side currents. `cref`, the peak trip and the pull-down threshold at half current saved 1.1 uA idle but slowed `window_off` from 1.18 to 1.31 ns. `xparm` at L 2 um saved 0.3 uA and slowed it to 1.21 ns, because its gate loads `arm`. A 0.1 mA limit on the pull-down saved nothing and slowed the turn-off at tt from 1.50 to 1.70 ns. Not kept.
9. In the gate driver, `xph` as two L 20 um devices in series. The driver's `vmax` current with `demand` high fell from 7.02 to 6.65, from 6.00 to 5.71 and from 8.09 to 7.59 uA at tt, slow_cold and fast_hot, with the window edges, the net charge, `power_path_start` and the hold without `vdd` unchanged. The row read 30.4, 25.8 and 34.8 uA. At slow_cold both runs conducted in 11 of the 14 cycles but ended with `vout` 18 mV apart, so the row cannot resolve a saving of this size, and the change was not kept.

The crossing comparator's own `vin` current splits as follows in an idle cycle at tt with `vout` held at 3.37 V (15.8 uA in all, a copy of `power_path` that saves each device's drain current, schematic). The parts supplied from `vmax` reach `vin` through `xbin`.

| Part | Current (uA) |
|---|---|
| strong sink (`xnstrong`) | 6.4 |
| pull-down of `bulk_in` (`xnlimit`) | 2.0 |
| pull-down sense (`xcharge`) | 0.9 |
| first inverter (`xn1`) | 1.1 |
| window inverter (`xn2`) | 1.1 |
| arm inverter (`xnarmb`) | 0.9 |
| clear of `arm` (`xnclear`) | 0.7 |
| bias of `cref` | 1.0 |
| bulk-gate biases | 1.0 |
| weak sink | 0.8 |
| peak trip (`xpeak`) | 0.75 |

The remaining 9 to 17 uA above the budget sit in the strong sink and the `vmax` keeper. Gating either one by a slower detector lost the window turn-off once drawn, and every cut of the strong sink on the schematic cost turn-off or turn-on time at slow_cold, where the drawn turn-on has no margin left (2.97 ns against 3 ns, see "Window turn-on near its budget"). A regenerative turn-off was tried in attempt 6. A latched comparator clocked by the crossing itself has not been tried.

**Power-up pull-down on the vin-side bulk switch.** Attempts, each in `power_path_start` or `power_path` (cold start into 100 pF, 2 pF and 30 kOhm):

1. A pull-down on `bulk_gate` tripped by a device whose gate came from `bulk_gate` itself. `bulk_gate` is tied to `vmax` by 0.52 pF and biased by 1 uA, so the trip rode up with `vmax` and never fired; cycles 2 to 4 of a cold start read 0.70, 0.59 and 0.53 V of forward bias at tt.
2. A pull-down held by a large-swing node and a 2.1 uA sink. It stayed on after the peak, `vmax` fell 1.15 V below `vout`, and 16.8 pC per cycle left `vout`.
3. A pull-down with no threshold, acting from `vin` = `vmax`. It fired at every peak and left the gate up to 0.13 V low, so `xbin` leaked about 20 uA back into `vin` for 10 ns and `vmax` swung 0.33 V per cycle.
4. Kept: `xbin` has its own diode-biased gate `bulk_in`. The current of a sense device from `vin`, above a 4.2 uA threshold, is mirrored ten times onto `bulk_in` and limited to 0.25 mA, so it acts only while `vin` is more than about 0.2 V above `vmax`. Its trip is referred to `cref`, a small diode below `vmax` with no capacitor. Cycle 2 of a cold start now reads 0.33 to 0.47 V.

The budget of 0.4 V is still missed in two places. In the first input cycle of a cold start `vmax` starts at 0 V and no PMOS conducts until `vin` is a threshold above it, so `vin` − `vmax` reaches 0.93 to 1.09 V. At each turn-off near the peak `vin` rises by the drop across the 50 ohm source while `xbin` refills `vmax` only with 0.3 to 0.5 V of forward bias, which gives 0.43 V (slow_cold), 0.50 V (tt) and 0.56 V (fast_hot). 2.9 pF more on `vmax`, pull-down trips at 0.12, 0.2 and 0.45 V, a stronger keeper and a later peak latch did not change it.

5. A native NMOS (nfet_05v0_nvt, L 0.9 um) with gate and drain on `vin` and source on `vmax`, for the first cycle. At W 40 um the first-cycle forward bias fell from 0.90 to 0.85 V, and at W 200 um to 0.67 and 0.71 V at tt and fast_hot (`power_path_start`, schematic). At W 200 um it passed about 1.5 uA per 10 um back from `vmax` into `vin` at Vgs 0 whenever the input was low, so the idle `vin` current rose by 1 uA at tt and 3.5 uA at fast_hot, and the forward bias at each peak at fast_hot rose from 0.43 to 0.56 V. Turning its gate off once `vmax` is up needs a supply that does not exist at that time. Not kept.
6. An actively switched refill: a PMOS of W 10 to 20 um and L 0.5 um from `vin` to `vmax`, driven by a current-mode comparison of `vin` with `cref` and an inverter chain. On the schematic the forward bias in regulation fell from 0.66 to 0.43 V at tt, but not at fast_hot (0.68 V), and the block drew 2 to 10 uA more from `vin`. Drawn, at slow_cold, `vmax` followed `vin` down by 0.4 V, below `vout`, because the comparison's bleed of a few uA took 1 to 3 ns to open the switch once `vin` fell below `vmax`. Not kept.

`power_up` now reads 1.005, 1.072 and 0.912 V before `en` and 0.733, 0.583 and 0.826 V after it at tt, slow_cold and fast_hot (drawn), with `vout` − `vmax` at most 0.13 V. Since the halved bulk-gate bias of input-overhead attempt 4 the figure after `en` is 8 to 25 mV worse. The worst case after `en` falls in the first conduction cycles, with `vout` at 0.6 to 1.6 V, where `vmax` sags to 4.2 to 4.3 V while `vin` peaks at 4.96 V (tt). Meeting the budget needs a refill switch whose turn-off does not wait on a bleed current, such as a one-shot or a latched comparator, and a first-cycle device whose leakage can be switched off.

**Window turn-off of the drawn power path.** With its first 40 uA strong sink the drawn crossing comparator turned `window` off in 2.02 ns at slow_cold (its own row, 2.2 ns), but 2.45 ns at tt and 2.60 ns at fast_hot, because the sink slews `detect` at about 0.05 ns per fF. With the 1.25 uA reference of input-overhead attempt 4 it reads 2.12, 1.34 and 2.45 ns at tt, slow_cold and fast_hot, and the window turns on 0.4 to 0.5 ns later (1.47, 1.68 and 1.36 ns), while the net charge at slow_cold rises from 10.56 to 11.28 pC because the reverse charge falls from 1.66 to 0.56 pC. The figures below come from the 40 uA design. In `power_path` with every power block drawn, the crossing of `vin` through `vout` to the switch off took 2.65 ns at slow and 85 C, 2.67 ns at slow_cold with a 5.5 V peak, 2.83 ns at fast and 1.62 V, 2.83 ns at fast_hot with a 4.5 V peak and 2.71 to 2.79 ns at tt with high and low passives (`make crossings`), against the plan's 2.5 ns, which it names at slow_cold. The net charge still holds at those crossings (7.9 pC at slow and 85 C against 7.4 pC). A 50 uA strong sink and a first receiver PMOS of W 0.84 um brought the block alone to 1.89, 1.42 and 2.07 ns on a copy of its extracted netlist (tt, slow_cold, fast_hot), at a cost in input overhead that was not measured, and were not adopted.

**Window turn-on near its budget.** The plan allows 3 ns from `vin` rising through `vout` to the switch on at slow_cold. The 1.25 uA reference of input-overhead attempt 4 delays `window` by 0.4 to 0.5 ns, and the narrower `xp1` of loop-delay attempt 7 slows the driver's turn-on by about 0.7 ns. In `power_path` (drawn, commit 80f2b98) the turn-on now takes 2.78, 2.97 and 2.76 ns at tt, slow_cold and fast_hot, 2.89 to 3.11 ns over 10 mismatch samples at slow_cold, and 3.42 ns at slow and 85 C. The net charge that the budget protects still holds, 10.4 to 10.5 pC at slow_cold and 7.68 pC at slow and 85 C against 7.4 pC, but the margin at slow and 85 C fell from 0.5 to 0.28 pC. No attempt has been made yet.

**Slow window turn-on.** The first crossing comparator took 2.9 ns to turn on at slow_cold. The `vin` edge coupled through the input device's gate capacitance into the common gate and moved it by about 0.13 V. A 53 fF capacitor from the common gate to `vout` holds it, and the turn-on is now 2.46 ns.

**Receiver threshold.** The common-gate output `detect` rises only to `vin`, which can sit up to 1.6 V below `vmax`. The first inverter is ratioed to a low threshold and the `vin`-side sink runs at 60 uA, which keeps the window turn-off within 2.5 ns (1.89 ns at slow_cold).

## Headroom loop

**Pad on sense.** With 2 pF on `sense` and on `vout` (the pad, its ESD devices and the electrode lead), `sense` follows each top-up of `vout` with the load's time constant, 60 ns at 30 kOhm and 140 ns at 70 kOhm, so the comparator saw each top-up about one input period late. The `channel` bench at tt (95 uA into 30 kOhm) then swung between one-cycle means of 0.345 and 0.541 V, with a top-up of about 0.35 V every 0.7 us. A capacitor across the load would carry the sink current after each gap, so the fix is inside the comparator. A 1 pF MIM from `vout` and an 80 kOhm poly resistor from the pass device now meet at the pair's gate (`sense_in`). A fast rise of `vout` reaches the pair at about 80 %, and the resistor hands the input back to `sense` over about 50 ns. When `vout` and `sense` move together, as they do while the sink discharges the output, the pair follows `sense` with no lag. The same run then read one-cycle means of 0.368 to 0.373 V, with a top-up of 0.125 V every second cycle.

**Load current after a gap.** With the feed-forward resistor at 80 kOhm (100 ns), `sense` stayed near 0.1 V for about 1.2 us after the gap of the `step` bench and then overshot to 0.73 V, because each top-up lifted the pair's input by 80 % of its step and the loop waited for that to decay before the next one. The load current from 1 us after the gap was 2.00 % from the programmed current at fast_hot and 1.71 % at tt, against the project's limit of 2 %, and `recover_us` read 2.95 us at tt. At 40 kOhm (50 ns) the same runs read 1.03 % and 0.61 %, and 2.36 and 2.29 us.

**Benches that hold vout.** The feed-forward makes the pair follow a change of `sense` alone with a 100 ns lag. The `loop_delay`, `comparator` and `calibration` benches held `vout` while they ramped `sense`, which no longer happens in the channel, and `loop_delay` found no edge. Each now moves `vout` with `sense`, 2.85 V or 3.55 V above it, as the load does.

**Current limit.** The switch's on-current was set by its resistance alone, so at the lowest `vout` it was largest: 10.2 mA at `vout` = 1.25 V and fast_hot in the `power_path` bench. The turn-on edge of the gate driver now pulls the gate down through a 200 uA sink and a replica of the switch from `vin`, a 22nd of its width, so the gate sits one replica Vsg below `vin`. The peak current at `vout` = 1.25 V is now 4.6, 5.5 and 6.4 mA at slow_cold, tt and fast_hot (replica at a 22nd, drawn blocks), about 62 mV/ns on 102 pF at fast_hot, and the net charge at slow_cold with `vout` held at 3.92 V is 10.8 pC against 11.5 pC before. That sink ran from `vin` for as long as the switch conducted and drew 5.4 uA at 60 uA into 50 kOhm (tt), none of which reaches `vout`. The replica is now at the least width, a 48th of the switch, with a 90 uA sink. The driver then draws 2.4 uA from `vin`, and the peak current is 4.6, 5.4 and 6.0 mA at slow_cold, tt and fast_hot (drawn driver, `vout` held at 1.25 V).

**Level-shifter node above vmax.** The cold-start stress run at fast_hot found `lsb` 0.9 V above `vmax` for about 1 ns at the end of each window, and 5.85 V across the level shifter's NMOS. The series pair of the NAND had `lsb` on top, so its channel followed `offh` up when `window` fell and coupled into `lsb`, which only a weak PMOS holds. `window` is now on top of the stack, and the `lsb` device keeps the middle node at `vss`.

**Loop delay past 2.5 ns.** The `loop_delay` bench (100 mV/ns ramp on `sense`, switch gate to `vmax` - 1 V) gave 2.42, 2.82 and 2.56 ns at tt, slow_cold and fast_hot with the first comparator, and 3.04, 3.69 and 2.95 ns with the third, against the plan's 2.5 ns at every corner. The comparator takes 2.5 to 2.9 ns of it, and the gate path 0.5 to 0.7 ns. Once drawn, the comparator took 1.0 to 1.25 ns more and the gate driver 0.17 to 0.31 ns more (their own rows, below). The band held with a wide margin even then (the feed-forward note above). Attempts 7 and 10 met the budget: the drawn loop now takes 1.78, 2.11 and 1.68 ns at tt, slow_cold and fast_hot, and 1.03, 1.22 and 0.92 ns on the schematics (`loop_delay`, commit 80f2b98). Attempts:

1. Comparator with a 1:1 push-pull output stage and clamps on its output node (the third comparator): 3.04 ns at tt.
2. Output mirrors at 1:1.5 (`xout_n` W 3 um, `xout_p` W 6 um): the comparator's delay moved from 2.42 to 2.47 ns at tt and from 2.80 to 2.48 ns at slow_cold, for 3.7 uA more from `vdd`, but the threshold at code 16 moved to -14.3 mV (tt) and -19.0 mV (slow_cold), which eats the trim range. Not kept.
3. Drawn gate driver with the turn-off nets in one channel, gates taken from one side and 0.31 um source and drain columns: 0.66 ns at tt against 0.46 ns on the schematic, a gain of only 0.03 ns over the first placement. Removing all wiring capacitance gives 0.47 ns, so the rest needs a faster circuit.
4. Gate driver with a nand2_2, the level shifter's `lsb` pull-down at W 8 um, the `lsb` device of the window NAND at W 1.5 um and the chain's first NMOS at W 8 um (`driver_delay`, schematic): 0.36, 0.50 and 0.32 ns at tt, slow_cold and fast_hot against 0.455, 0.626 and 0.399 ns. The drawn block adds 0.2 to 0.3 ns, so it would still miss 0.5 ns at slow_cold, and it was not redrawn. The `lsb` pull-down alone at W 8 um, with the nand2_1, was slower (0.70 ns), because the NAND then drives a larger gate.
5. As 4 with the `lsb` pull-down at W 12 um and the window NAND's PMOS at W 4 um: 0.35, 0.51 and 0.30 ns, and the turn-on slower by 0.3 ns. Not kept.
6. A thick-oxide NMOS from `onh` to ground with its gate on `offb`, W 8 to 16 um: 0.82 to 0.91 ns at slow_cold on the schematic, slower than before. Its gate loaded the NAND, so `offb` took 0.24 to 0.35 ns, and at 1.62 V it sank only about 50 uA/um against `xp1`.
7. Kept for the driver: `offb` pulls `onh` down through a thin-oxide NMOS (W 6 um, L 0.15 um) under a thick-oxide cascode (W 24 um) whose gate sits on `vdd`, so the turn-off edge passes neither the level shifter nor the window NAND, and the cascode keeps the thin device below `vdd`. The NAND is a nand2_2, the shifter's inputs are at W 2 um and `xp1` at W 1 um. `driver_delay` reads 0.299, 0.447 and 0.244 ns drawn (0.229, 0.333 and 0.190 ns on the schematic) at tt, slow_cold and fast_hot, and the loop delay falls from 3.88 to 4.63 ns to 3.54 to 4.16 ns. The turn-on slowed to 2.4 to 2.75 ns, and the window turn-on at slow_cold to 2.42 ns, within its 3 ns. The turn-off now fights `xp1` for about 0.5 ns, which with the cascode's drain capacitance costs 1.05 uA more from `vmax`. A PMOS from `vmax` to `offh` driven from `onh`, meant to end that fight early, changed the delay by 5 ps and was not kept.
8. A clamp that parked the comparator's output one p-channel Vsg below `vdd`, near the first inverter's threshold: 1.97 ns at slow_cold on the schematic against 2.29 ns, but 12.5 uA more and a 16 mV shift of the threshold at tt, and no trip at all at fast_hot. The first inverter draws 0.6 uA at its threshold at slow_cold and 38 uA at fast_hot, so no one clamp level suits every corner. Not kept.
9. A tail of 15 or 20 uA gave 2.01 and 1.86 ns at slow_cold on the schematic for 10 and 20 uA more. Two copies of each output device were slower (2.42 ns), because `fold` then carries four gates, and an LVT first inverter gained 0.07 ns. Not kept.
10. Kept for the comparator: two 72 fF MIM capacitors from `vout` to `loadn` and to `fold` lift both mirror nodes as soon as `vout` rises, so the output node is pulled down without waiting for the diode nodes to follow the pair. In the channel `vout` rises with every top-up and moves with `sense` while the sink discharges it, as the feed-forward to the pair already assumes. On the schematic at slow_cold the output node had spent about 1 ns slewing 0.74 V from its clamp with a current that grew at 2.7 uA/ns, and drawn, the wiring on `out` alone cost 0.55 ns. `comparator_delay` now reads 1.50, 1.60 and 1.48 ns drawn at tt, slow_cold and fast_hot (0.78, 0.84 and 0.72 ns on the schematic). The capacitors carry no current at DC, so the threshold at code 16, the trim step and the hysteresis moved by less than 0.2 mV. The loop now tops up about 60 times in 5 us at tt instead of 34, so the band at tt moved from 0.376 to 0.382 V to 0.351 to 0.370 V, the control current rose from 32.7 to 34.1 uA with the extra switching of the driver, and the load-current error after a gap at fast_hot rose from 0.90 to 1.39 %.

Before attempt 7, the level shifter's pull-down of `lsb` in the drawn driver at slow_cold, a thick-oxide NMOS driven from 1.62 V against the cross-coupled PMOS, took 0.36 ns of the 0.93 ns, and the NAND with `window` another 0.25 ns. Before attempt 10 the comparator, drawn, took 3.2 to 3.5 ns, of which the wiring on its output node alone cost 0.44 ns at tt.

**Trim zero above code 16.** The threshold at code 16 sits at -4.2 mV (-20 C) and -2.7 mV (85 C) in the `comparator` bench at slow_cold, where the plan puts zero half a step below code 16 (about +1.5 mV). The offset is systematic, from the output stage's mirrors. With the p mirror at L 1 um (W 8 um) in place of L 0.5 um it moved to -2.9 and -1.8 mV, but the delay rose by 0.5 ns, so it was not kept. The search still ends within 3.9 mV of the reference at every corner on nominal devices, so the zero costs only a few mV of trim range.

## Efficiency

**Total efficiency below the stretch limit.** At 60 uA into 50 kOhm, tt, the `efficiency` bench of run full2 gives 33.5 % against a stretch limit of 40 %. Over the 14 measured cycles the `vin` pin takes 392 uW and `vdd` 52 uW, while the output takes 171 uW and the load 149 uW. The mean input current is 85 uA for a 55 uA load. The crossing comparator's 60 uA sink from `vin`, which runs while `vin` is above `vout`, and the 6 uA of the held `vmax` account for most of the difference, and the rest is the drop across Mp during conduction. A smaller sink slows the window turn-off, which the reverse-charge budget needs at slow_cold. The attempts at the overhead are under "Input overhead" above, and total efficiency now reads 38.9, 45.2 and 33.1 % at tt, slow_cold and fast_hot (drawn, CI run of commit 80f2b98), so the stretch limit is still missed at tt and fast_hot.

## Headroom comparator and offset trim

**Input pair in triode.** The first cut used an LVT pair of 7/0.35 um on diode loads, and its Vsd was 0.07 V, so the delay was 4.7 ns. The pair was moved to moderate inversion at L 1 um, which leaves about 0.3 V across it and 0.45 V across the tail at slow_cold.

**Hysteresis too small.** One steering switch was driven from the analog output node, so the hysteresis current sat on neither side while it switched and the hysteresis was 0.55 mV. Both switches now follow `demand` and its complement, and the hysteresis is 2.0 to 3.8 mV over the corners.

**Untrimmed offset spread.** The row threshold_after_trim needs the search to end within 12 mV of the reference, and the trim reaches about ±62 mV, so the untrimmed 3σ offset must stay near 30 mV. The first cut has σ = 41 mV over 5 mismatch samples at tt (`comparator` bench, `--samples 5`). A 20-sample probe of matched pairs gave a gate-voltage σ of 45.6 mV for an nfet_01v8 of 0.5/0.25 um, 4.3 mV at 1/2 um and 1.6 mV at 2/4 um, and 9.9 mV for the pfet_01v8_lvt pair of 3/1 um. The small diode loads and output-stage mirrors, chosen for speed, set the spread.

1. First cut: 0.5/0.25 um diode loads, push-pull output stage. σ 41 mV, delay 1.6 to 2.1 ns, 20 uA.
2. Loads of 2/1 um, a wider pair and a 2/0.5 um second stage: σ about 20 mV over 5 samples, delay 1.73 and 1.89 ns, 32 uA, and +10.4 mV at code 16. Cross-coupled positive-feedback loads latched on the way (the losing node fell to ground and took 8 ns to recover), and a current-mirror load with a common-source second stage took 3.6 to 4.9 ns. The LVT pair's sources sit at 0.85 to 0.9 V at tt, which leaves the loads about 0.7 V of gate voltage. Not adopted, because it is not better on every count.
3. LVT pair of 32/1 um, diode loads and mirrors of 2/1 um at 0.75 V, a 1:1 push-pull stage of 2/1 um n and 4/0.5 um p devices, 10 uA tail, output clamps from the tail and bias nodes so that the idle output stays off the rails, and a 60 nA hysteresis source at L 8 um. The trim's common current now stays in the loads, because sinks that removed it let the losing side collapse. σ 3.96 mV over 5 samples at tt. Over 40 samples at slow_cold (-20 C and 85 C) the residual after the search was 1.7 to 6.2 mV. The cost is speed: 2.31 and 2.42 ns at tt, up to 3.8 ns at slow_cold and 85 C, and 30.9 uA at tt. The output node sets the delay, because it must slew from near a rail with a current that grows as the pair's gm (about 57 uS in circuit, gm/ID near 11 with body effect) times the ramp. Kept, because the binding row needs the spread and the band holds with the slower loop.

**Trim current mirrored into the output.** In the first cut the DAC's common current flowed through the loads and was mirrored three times into the output stage, so constant sinks on each load removed it. The third attempt has a 1:1 output stage and keeps the current in the loads, because with the sinks the losing load node collapsed to ground.

**Hysteresis read differently by two benches.** The `calibration` bench read 1.3 to 1.9 times the hysteresis of the `comparator` bench for the same design (4.95 against 3.37 mV for the first cut at slow_cold, -20 C). The cause is the ramp rate, 50 mV/us against 1 mV/us. Near its threshold the comparator takes about 15 ns to trip, so a fast ramp carries each trip point 0.75 mV further, which reads as 1.5 mV more hysteresis. At tt the two benches read 3.73 and 2.21 mV, with both trip points moved by 0.7 to 0.8 mV in opposite directions. The `calibration` bench now ramps at 10 mV/us over ±45 mV and reads 2.52 mV against 2.21 mV. At slow_cold and 85 C the `comparator` bench then read 1.97 mV, below the 2 mV that the calibration budget assumes, so the hysteresis source was shortened from L 8 to L 7 um.

**Hysteresis of the drawn comparator.** On its extracted netlist the comparator reads 2.14 mV of hysteresis in the `comparator` bench at tt, against 2.57 mV on its schematic, and 1.56 and 1.12 mV at tt with high and with low passives (`make crossings`), below the 2 mV that the calibration budget assumes. The `calibration` bench reads 2.77 and 2.75 mV at the same two crossings. The loss was in the bench. It read `vref` at the instant that `demand` crossed half, and the output edge kicks `ref_in` and `vref` through the pass device by up to 1.3 mV for a few ns. Read 200 ns before each trip, the same netlist gives 2.65 and 2.59 mV at tt with low and high passives, and 2.48 to 3.02 mV over the three corners. The `comparator` bench now reads `vref` 200 ns before each trip.

## Calibration logic and its harness

**Decisions one clock early.** Some calibration runs took their next decision one rising edge early when `demand` changed a few ns after a rising clock edge, and `done_us` read 5.49 us at slow_cold where 5.99 us was expected. The clock's analog-to-digital bridge had separate low and high thresholds (0.8 and 1.0 V), so a slow edge could pass through the unknown state, and Verilog counts 0 to X and X to 1 as two rising edges. Both thresholds are now at `vdd`/2, and `done_us` then read 5.99 us at all three corners (`calibration`, run full2 and the review runs).

**Unknown outputs counted on known values.** On its first run the logic testbench counted every clock edge as an unknown output, and its comparator model stayed unknown, so every search failed. In Icarus 13, `$isunknown` of a concatenation of variables returned 1 even when every bit was known. The testbench now reduces the outputs with `^` and compares the result with `1'bx` (`===`), and the comparator model checks its inputs the same way.

**Platform cell layouts in the routed GDS.** Magic's DRC of the first routed `trim_cal` found 18 licon.8a errors, two in each of the nine `sky130_fd_sc_hd__clkdlybuf4s15_1` port buffers. The stock flow streams out from the platform's own copy of the cell layouts, which differs from the PDK's in 11 cells, and its `clkdlybuf4s15_1` has poly and contacts 10 nm off and fails the rule on its own. The flow now takes `GDS_FILES` from the PDK's `sky130_fd_sc_hd.gds`, and Magic DRC, KLayout DRC and netgen LVS of the routed block were then clean (checked once by hand, outside CI).

## Sink DAC

**Compliance at 0.25 V.** The first sink mirrored `nbias` straight into L 2 um segments at an overdrive of about 0.44 V, so at the regulated headroom they were in triode: 94.9 uA at 1 V, 86.3 uA at 0.35 V and 76.7 uA at 0.25 V at tt (`sink` bench), and 47.2 uA in the load of the channel for a programmed 51.0 uA. The sink is now a set of nfet_01v8 triode segments (W 0.42 um, L 9 um a unit) on a shared `foot`, held at a 0.1 V reference by an amplifier that drives an nfet_01v8 cascode, behind a thick-oxide pass device whose gate is the enable. The reference is one segment unit with its gate on `vdd`, fed with a 1.05 uA copy of the bias, so each segment draws its share of that current whatever `sense` does above about 0.2 V. Compliance (0.25 V against 1 V, worse of codes 0 and 31) is now 0.065, 0.107 and 0.044 % at tt, slow_cold and fast_hot, and full scale at 0.30 V is 95.04, 94.26 and 96.03 uA. On the way:

1. A regulated thick-oxide cascode on `sense` coupled each `sense` edge through its gate-drain capacitance into the high-impedance gate. A 5 V step moved the gate 0.5 V, and `sense` saw 1.0 to 1.3 pF at 10 MHz. A thick-oxide pass device on the enable, with the regulated 1.8 V cascode behind it, brought that to 87 to 91 fF.
2. The first amplifier reached the cascode gate through a PMOS follower, for 37 dB of loop gain, 36 degrees of phase margin and 1.1 % compliance at fast_hot. With the 1.8 V cascode a single stage drives the gate directly (41 dB, 62 degrees, compliance at most 0.11 %).
3. With every segment off, `foot` had only femtofarads to ground and jumped to 5 V at turn-on, while the replica foot dipped to -0.6 V. A 1.15 pF capacitor on `foot`, and joining `foot` to a replica from `vdd` during the gap, keep the loop closed with the sink off.
4. With its drain at `vdd`, the replica's drain-induced threshold shift left the cascode gate 40 to 50 mV low, and turn-on took 1.1 us. A low-threshold replica pass device and trimmed replica sizes give 120 to 308 ns at the three corners.
5. The input pair's gate capacitance coupled tail movement into the 95 kOhm reference node, a 3 % error that decayed over about 0.5 us. A 5 pF PMOS gate capacitor now holds `reference`.

6. At the crossing of the slow corner with 85 C (`make crossings`) the compliance at code 31 was 5.7 %, because the thick-oxide pass device, driven from 1.62 V, lost its overdrive at high temperature and took the headroom of the cascode. At W 20 um in place of 10 um it is 0.53 % there, and 0.062, 0.101 and 0.041 % at tt, slow_cold and fast_hot, with 108 to 111 fF on `sense` at 10 MHz.

The bench drives `sense` with an ideal source through 50 ns edges, and uses gear integration because the trapezoidal rule rang by about 3 % in the source current while every node was steady.

**Current above the programmed value while sense rises.** While `sense` is below about 0.1 V, at start-up and after a gap, the sink cannot hold its foot at the reference, and its amplifier drives the cascode gate up to about 1.0 V, 0.2 V above where it rests at full scale. When `sense` then rises, the cascode is a closed switch and the foot follows `sense` until the amplifier has slewed the gate back down through its 0.4 pF with a 0.65 uA tail. In the cold-start run at tt (`power_up`, 95 uA into 30 kOhm) the foot reached 0.13 V against 0.1 V, so the load carried about 125 uA for 0.6 us and `vout` rose to 4.27 V, 1 V above its final value, before `sense` settled back into the band from 12 us on. In the `step` bench the same effect lifts the one-cycle means of `sense` to about 0.7 V for 1 us after the gap, which sets `recover_us` (1.92 to 2.21 us, against 5 us). A bench that raises `sense` from 0.03 to 0.9 V within 2 us at code 31 (tt) reads a peak of 189 uA.

1. Amplifier tail three times larger (1.95 uA): peak 177 uA, with 1.2 uA more from `vdd`. Not kept.

A clamp on the cascode gate a little above its full-scale level at every corner, or a faster amplifier that does not cost the loop its phase margin, has not been tried.

**Full-scale spread.** The first sink's reference diode (W 2 um, L 2 um) alone spreads 4.1 mV, about 1.7 % of full scale, so 20 samples at tt reached 3.29 % against the stretch limit of 3 %. The regulated sink is worse: 5.51, 5.27 and 6.25 % at tt, slow_cold and fast_hot over 20 samples. Of that, the bias diode gives 1.4 %, and the amplifier's offset (1.8 mV on a 95 mV foot) 1.9 %. Larger amplifier loads halved the offset but raised the capacitance on `sense` to 114 to 140 fF and the settling to about 460 ns, so they were not kept.

1. First sink, L 2 um segments on the bias diode: 3.29 %.
2. Regulated foot with amplifier loads of W 0.5 um, L 10 um: 5.51 %.
3. The same with larger loads: about 3.6 % (offset 0.88 mV), rejected for its settling and capacitance.

**Capacitance on sense.** The sink now puts 87 to 91 fF on `sense` at 10 MHz. At 1 MHz it looks like 3.5 to 5.2 pF, because its loop is slower than 1 MHz. Both are small against the 2 pF pad at the frequencies of the headroom loop.

## Layout

**Comparator slower once drawn.** The first layout put every net on a long track to a trunk at the block edge, and the comparator's delay on a 100 mV/ns ramp rose from 1.92 ns (schematic) to 9.7 ns at tt. The output node is slewed by a few uA, so each fF on it costs about 0.14 ns, and its coupling to `fold` acts as Miller capacitance. Trunks over each net's own taps, the output stage facing the pair across one channel, contacts only at the channel end of each column, and a supply track between `out` and `fold` brought it to 3.16 ns at tt, still above the 2.0 ns that the loop budget leaves it.

**Latch-up in the unit array.** Magic's LU.3 rule (p-diffusion within 15 um of an n-tap) failed in the nine-row trim array, which had well taps only at its top and bottom. A well tap now runs after every row.

**Supplies shorted through a strap.** A `vss` strap from a substrate tap crossed the `vdd` strap of the well tap beside it, and LVS reported `vdd` and `vss` shorted. The substrate tap now connects up to its row's own `vss` track.

**Poly contact near p-diffusion.** The kit's rules need 0.235 um from a poly contact to p-diffusion, so the gate bars moved from 0.15 to 0.2 um off the diffusion.


## Channel model

**Comparator with a fixed delay.** The first model delayed `demand` by a fixed 1.51 ns, the comparator's delay at 100 mV/ns. The transistor comparator takes 10.8 ns at 1 mV/ns, because its first stage must slew back from where a long stay on one side left it, so no fixed delay fits the comparator benches over the rates that the loop sees. The first stage is now an internal state with a pole of `tau_amp` (10 ns at tt) and a linear range of ±4 mV, clamped outside it, followed by the output stage's `t_cmp`. On the two comparator benches it reads within 0.6 ns of the transistors from 1 to 100 mV/ns (the model's description, "Parameters"). The output efficiency at tt hardly moved (89.25 % with the fixed delay).

**Wrong start state in the first fit.** The first grid search of the comparator's parameters started the first stage from the wrong state. The fit was run again from the state at the start of the benches, and its values were then checked in ngspice (the table in the model's description).

**Input overhead drawn over the whole half-wave.** The model first drew `i_vin` whenever `vin` was above 0.3 V, which put the overhead at a mean `vin` of 3.3 V, and its total efficiency at tt read 3.8 points above the transistors'. The transistor channel draws most of its overhead near the input peak, where the peak latch and the `vmax` keeper act. Drawn above 0.8 of the peak, the same current sees a mean `vin` of 4.7 V, and the total efficiency at tt reads within 0.6 point of the transistors'.

**A comparison read as a redirection.** On a `let` line ngspice reads `>` as a redirection of the output into a file and assigns the left part alone, so `let b = a > 9` sets `b` to `a` and writes a file named `9`. The model's decks compare with `gt`. On an `if` line `>` compares as expected.

**Logic left at reset in two runs by hand.** Two runs of `benches/model_efficiency.sp` by hand, with the gap and stop times overridden on the command line, ended with `trim_cal` still at reset and `done` low. The deck's own check on `done` failed both runs. The cause was not found, and the runs through the benches with their own parameters have not shown it.

**Top-ups of the model half the size.** In regulation the model tops up by 47 mV of `vout` on average and the transistors by 85 mV, and the model's mean `sense` sits about 10 mV lower. The comparator, driven alone with the transistor channel's waveforms, turns `demand` off within 0.6 ns of the transistors, so the difference lies in the loop as a whole. It was not found. The output efficiency agrees within 0.3 point at tt (`model` bench), so it was left open.

## Run time

**Channel runs past their time-out.** On the machine of 2026-12-21 (8 cores at 2.0 GHz), eight parallel runs of the `channel`, `step` and `efficiency` benches took 19 to more than 25 minutes each, against about 8 minutes each on the machine of the earlier CI runs. With the time-outs below, the CI run of commit ebc7ba3 read 25 to 31 minutes for each `channel` and `step` run and 19 to 24 minutes for each `efficiency` run. The first release run of that day (`signoff run signoff/pegtrim.toml --release`) stopped the `channel` runs at tt and fast_hot and all three `step` runs at the benches' 25-minute time-out, and the CI run of commit f284835, which shared the machine with the pulse trains, lost the tt runs of `channel`, `step` and `efficiency` the same way. The time-outs of the `channel`, `step`, `efficiency` and `model` benches are now 60 minutes. No figure or limit changed.
