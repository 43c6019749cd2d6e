Headroom comparator calibration with trim_cal
.include $ROOT/benches/logic_harness.sp

* Ramp at 10 mV/us. The comparator takes some 15 ns to trip at a small
* overdrive, so a faster ramp reads that delay as hysteresis (0.75 mV each way
* at 50 mV/us).
.param span=0.045 ramp=9u
.param tpgood={0.51u + 2 * ramp} tsecond={tpgood + 8u}
.csparam ramp={ramp} tpgood={tpgood} tsecond={tsecond}

* supplies: vdd for the comparator, vbench for the bench drivers
vvdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* reference current and voltage
iiref vbench iref 10u
vvref vref_source 0 0.35
rvref vref_source vref 1k

* sense ramps at the reset code, then after calibration
vsense sense_source 0 pwl(0 {0.35 - span} 0.5u {0.35 - span} {0.5u + ramp} {0.35 + span}
+ {0.5u + 2 * ramp} {0.35 - span} {0.6u + 2 * ramp} 0.35
+ {tsecond - 0.1u} 0.35 {tsecond} {0.35 - span} {tsecond + ramp} {0.35 + span}
+ {tsecond + 2 * ramp} {0.35 - span})
rsense sense_source sense 1k

* Move vout with the sense ramps, 2.85 V above them, as the load does in the
* channel. A held vout would read the feed-forward's 100 ns lag as threshold.
vvout_offset vout_base 0 2.85
evout vout_source vout_base sense_source 0 1
rvout vout_source vout 1k

* clock 2 MHz and power-good 10 ns after a rising edge
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
rclock clock_source clock 1k
vpgood pgood_source 0 pwl(0 0 {tpgood} 0 {tpgood + 1n} {vdd})
rpgood pgood_source pgood 1k

* bias from the sink, which stays off
xsink sink_drain iref nbias 0 0 0 0 0 0 vdd 0 sink_dac
vsinkdrain sink_drain 0 1

* comparator, trim and logic
xbufcal cal 0 0 vbench vbench cal_core sky130_fd_sc_hd__buf_1
xcomparator sense vout vref cal_core demand loadp loadn nbias vdd 0 headroom_comparator
xtrim trim4 trim3 trim2 trim1 trim0 loadp loadn nbias vdd 0 offset_trim
xlogic clock pgood demand trim4 trim3 trim2 trim1 trim0 cal done vbench 0 logic_harness

* channel load on demand
xdriverload demand vbench 0 0 vdd vdd driver_in sky130_fd_sc_hd__nand2_2

.tran 2n {tsecond + 2 * ramp + 0.2u}

.control
set num_threads=1
save v(sense) v(vref) v(demand) v(done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
run
let difference = v(sense) - v(vref)
let code = 16 * (v(trim4) gt 0.9) + 8 * (v(trim3) gt 0.9) + 4 * (v(trim2) gt 0.9) + 2 * (v(trim1) gt 0.9) + (v(trim0) gt 0.9)

* waveforms for the calibration plot
wrdata calibration.txt v(sense) v(vref) v(demand) v(done) code

* window edges of each ramp
let first_top = 0.5e-6 + ramp
let first_end = 0.5e-6 + 2 * ramp
let second_top = tsecond + ramp
let second_end = tsecond + 2 * ramp
let code_time = tsecond - 0.1e-6

* untrimmed trip points at the reset code
meas tran t_rise_before when v(demand)=0.9 fall=1 from=0.5u to=$&first_top
meas tran t_fall_before when v(demand)=0.9 rise=1 from=$&first_top to=$&first_end
meas tran rise_before find difference at=t_rise_before
meas tran fall_before find difference at=t_fall_before
let untrimmed_mv = 1000 * max(abs(rise_before), abs(fall_before))
echo "untrimmed_mv = $&untrimmed_mv"

* calibration
meas tran t_done when v(done)=0.9 rise=1
let done_us = (t_done - tpgood) * 1e6
echo "done_us = $&done_us"
meas tran trim_code find code at=$&code_time

* trip points after calibration
meas tran t_rise_after when v(demand)=0.9 fall=1 from=$&tsecond to=$&second_top
meas tran t_fall_after when v(demand)=0.9 rise=1 from=$&second_top to=$&second_end
meas tran rise_after find difference at=t_rise_after
meas tran fall_after find difference at=t_fall_after
let residual_mv = 1000 * max(abs(rise_after), abs(fall_after))
let hysteresis_mv = 1000 * (rise_after - fall_after)
echo "residual_mv = $&residual_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
