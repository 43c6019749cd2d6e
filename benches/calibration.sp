Headroom comparator calibration with trim_cal
.include $ROOT/benches/logic_harness.sp

* ramp and pgood times are repeated in the measures below
.param span=0.15 ramp=6u
.param tpgood=12.51u tsecond=20.5u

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

* regulated output, quiet while the comparator is calibrated
vvout vout_source 0 3.2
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
xdriverload vbench demand 0 0 vdd vdd driver_in sky130_fd_sc_hd__nand2_1

.tran 2n {tsecond + 2 * ramp + 0.2u}

.control
set num_threads=1
save v(sense) v(vref) v(demand) v(done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
run
let difference = v(sense) - v(vref)
let code = 16 * (v(trim4) gt 0.9) + 8 * (v(trim3) gt 0.9) + 4 * (v(trim2) gt 0.9) + 2 * (v(trim1) gt 0.9) + (v(trim0) gt 0.9)

* untrimmed trip points at the reset code
meas tran t_rise_before when v(demand)=0.9 fall=1 from=0.5u to=6.5u
meas tran t_fall_before when v(demand)=0.9 rise=1 from=6.5u to=12.5u
meas tran rise_before find difference at=t_rise_before
meas tran fall_before find difference at=t_fall_before
let untrimmed_mv = 1000 * max(abs(rise_before), abs(fall_before))
echo "untrimmed_mv = $&untrimmed_mv"

* calibration
meas tran t_done when v(done)=0.9 rise=1
let done_us = (t_done - 12.51e-6) * 1e6
echo "done_us = $&done_us"
meas tran trim_code find code at=20.4u

* trip points after calibration
meas tran t_rise_after when v(demand)=0.9 fall=1 from=20.5u to=26.5u
meas tran t_fall_after when v(demand)=0.9 rise=1 from=26.5u to=32.5u
meas tran rise_after find difference at=t_rise_after
meas tran fall_after find difference at=t_fall_after
let residual_mv = 1000 * max(abs(rise_after), abs(fall_after))
let hysteresis_mv = 1000 * (rise_after - fall_after)
echo "residual_mv = $&residual_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
