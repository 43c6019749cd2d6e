Pegtrim channel review cases: no vdd at start, stim gap, pgood dip
.include $ROOT/cells/pegtrim_channel.sp
.include $ROOT/benches/logic_harness.sp
.include $ROOT/benches/channel_setup.sp

* load, 95 uA into 30 kOhm
.param iload=95u rload=30k
.param code={max(0,min(31,floor((iload-30u)/(65u/31)+0.5)))}
rload vout load_bottom {rload}
vloadmeter load_bottom sense 0

* the cases use vdd_off=1, or tgap=14.51u with gap=10u, or tdip=14.51u
.tran 0.1n 24.56u 0 0.5n

.control
set num_threads=1
save v(sense) v(vout) v(vin_pin) v(xchannel.gate) v(xchannel.vmax) v(cal) v(done) i(vloadmeter)
run

* switch held off while vdd is absent
let gate_gap = v(xchannel.vmax) - v(xchannel.gate)
meas tran gate_below_vmax_v max gate_gap from=0.2u to=1.99u

* output drift with en high and stim low
meas tran vout_gap_start find v(vout) at=14.51u
meas tran vout_gap_end find v(vout) at=24.51u
let vout_drift_v = vout_gap_end - vout_gap_start

* sink current during a recalibration after the pgood dip
let load_ua = 1e6 * i(vloadmeter)
meas tran sink_during_cal_ua max load_ua from=17u to=20u
meas tran cal_after_dip max v(cal) from=17u to=20u

echo "vout_drift_v = $&vout_drift_v"
.endc
.end
