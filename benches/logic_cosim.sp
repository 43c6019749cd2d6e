Trim calibration logic through d_cosim

.param pgood_phase=10n
.param offset=-9m step=4m
.param period=500n first_edge=100n

Vdd vdd 0 {vdd}

* clock and power-good with real edges
Vclock clock_source 0 pulse(0 {vdd} {first_edge} 2n 2n {period/2 - 2n} {period})
Rclock clock_source clock 1k
Vpgood pgood_source 0 pwl(0 0 {first_edge + 2*period + pgood_phase} 0 {first_edge + 2*period + pgood_phase + 2n} {vdd})
Rpgood pgood_source pgood 1k

* comparator stand-in: threshold moves by one step per code and is zero half a step below code 16
Bcode code 0 v = (v(trim4) > {vdd/2})*16 + (v(trim3) > {vdd/2})*8 + (v(trim2) > {vdd/2})*4
+ + (v(trim1) > {vdd/2})*2 + (v(trim0) > {vdd/2})
Bcompare compare_source 0 v = {vdd}*0.5*(1 + tanh(({offset} + (v(code) - 15.5)*{step})/0.5m))
Rcompare compare_source compare 1k
Bexpected expected 0 v = max(0, min(31, floor(15.5 - {offset}/{step})))
Xcompare compare 0 0 vdd vdd demand sky130_fd_sc_hd__buf_1

* logic inputs
Xclock_in clock 0 0 vdd vdd clock_buffered sky130_fd_sc_hd__buf_1
Xpgood_in pgood 0 0 vdd vdd pgood_buffered sky130_fd_sc_hd__buf_1
Xdemand_in demand 0 0 vdd vdd demand_buffered sky130_fd_sc_hd__buf_1
Ainputs [clock_buffered pgood_buffered demand_buffered] [clock_digital pgood_digital demand_digital] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)

Alogic [clock_digital pgood_digital demand_digital] [trim_digital4 trim_digital3 trim_digital2 trim_digital1 trim_digital0 cal_digital done_digital] trim_cal_logic
.model trim_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_cal"]

* logic outputs
Aoutputs [trim_digital4 trim_digital3 trim_digital2 trim_digital1 trim_digital0 cal_digital done_digital] [trim_drive4 trim_drive3 trim_drive2 trim_drive1 trim_drive0 cal_drive done_drive] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=200p t_fall=200p)
Xtrim_out4 trim_drive4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_1
Xtrim_out3 trim_drive3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
Xtrim_out2 trim_drive2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
Xtrim_out1 trim_drive1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
Xtrim_out0 trim_drive0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1
Xcal_out cal_drive 0 0 vdd vdd cal sky130_fd_sc_hd__buf_1
Xdone_out done_drive 0 0 vdd vdd done sky130_fd_sc_hd__buf_1

* loads standing in for the trim DAC and channel inputs
Xtrim_load4 trim4 0 0 vdd vdd trim_sink4 sky130_fd_sc_hd__inv_1
Xtrim_load3 trim3 0 0 vdd vdd trim_sink3 sky130_fd_sc_hd__inv_1
Xtrim_load2 trim2 0 0 vdd vdd trim_sink2 sky130_fd_sc_hd__inv_1
Xtrim_load1 trim1 0 0 vdd vdd trim_sink1 sky130_fd_sc_hd__inv_1
Xtrim_load0 trim0 0 0 vdd vdd trim_sink0 sky130_fd_sc_hd__inv_1
Xcal_load cal 0 0 vdd vdd cal_sink sky130_fd_sc_hd__inv_1
Xdone_load done 0 0 vdd vdd done_sink sky130_fd_sc_hd__inv_1

.control
set num_threads=1
tran 1n 8.5u
let half = v(vdd)[0]/2
meas tran pgood_at when v(pgood)=$&half rise=1
meas tran done_at when v(done)=$&half rise=1
meas tran cal_at when v(cal)=$&half rise=1
meas tran code_final avg v(code) from=8.3u to=8.5u
meas tran code_expected avg v(expected) from=8.3u to=8.5u
let done_us = (done_at - pgood_at)*1e6
let cal_us = (cal_at - pgood_at)*1e6
let trim_code = code_final
echo "done_us = $&done_us"
echo "cal_us = $&cal_us"
let trim_expected = code_expected
echo "trim_code = $&trim_code"
echo "trim_expected = $&trim_expected"
.endc

.end
