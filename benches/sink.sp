Sink DAC full scale, zero scale and compliance

.param sense_high=1.0 sense_low=0.25 sense_regulated=0.35

* supplies and reference
Vdd vdd 0 {vdd}
Iref 0 iref 10u

* code and enable through kit buffers
Vcode code_drive 0 pwl(0 {vdd} 5u {vdd} 5.01u 0 8u 0 8.01u {vdd})
Von on_drive 0 pwl(0 {vdd} 7u {vdd} 7.01u 0 9u 0 9.01u {vdd})
Xbuffer4 code_drive 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_1
Xbuffer3 code_drive 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_1
Xbuffer2 code_drive 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_1
Xbuffer1 code_drive 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_1
Xbuffer0 code_drive 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_1
Xbuffer_on on_drive 0 0 vdd vdd on sky130_fd_sc_hd__buf_1

* sense held by the bench: regulated level, full scale, compliance, zero scale, off at 5.5 V
Vsense sense 0 dc {sense_regulated} ac 1 pwl(0 {sense_regulated} 1u {sense_regulated} 1.01u {sense_high}
+ 3u {sense_high} 3.01u {sense_low} 5u {sense_low} 5.01u {sense_high} 7u {sense_high} 7.01u 5.5
+ 9u 5.5 9.01u {sense_high})

Xdut sense iref nbias code4 code3 code2 code1 code0 on vdd 0 sink_dac

.control
set num_threads=1

* load on sense at the regulated level, code 31
op
ac lin 1 10meg 10meg
let sense_cap_ff = -imag(i(vsense))/(2*pi*10e6)*1e15
let sense_kohm = -1/real(i(vsense))/1e3

* time constant with 70 kOhm and 20 fF of route
let load_kohm = 70
let wire_ff = 20
let sense_tau_ns = (sense_cap_ff + wire_ff)*1e-3/(1/sense_kohm + 1/load_kohm)
echo "sense_cap_ff = $&sense_cap_ff"
echo "sense_kohm = $&sense_kohm"
echo "sense_tau_ns = $&sense_tau_ns"

* currents at each sense level, then turn-on from off
tran 2n 10u
meas tran regulated_a avg i(vsense) from=0.8u to=1u
meas tran fullscale_a avg i(vsense) from=2.8u to=3u
meas tran compliance_a avg i(vsense) from=4.8u to=5u
meas tran zero_a avg i(vsense) from=6.8u to=7u
meas tran off_a avg i(vsense) from=8.8u to=9u
meas tran nbias_idle avg v(nbias) from=8.8u to=9u
meas tran nbias_low min v(nbias) from=9u to=9.5u
meas tran gate_idle avg v(xdut.mirror_gate) from=8.8u to=9u
meas tran gate_low min v(xdut.mirror_gate) from=9u to=9.5u
meas tran final_a avg i(vsense) from=9.8u to=10u
let settle_level = 0.99*final_a
meas tran settle_at when i(vsense)=$&settle_level cross=last from=9u to=10u

* report
let fullscale_ua = -fullscale_a*1e6
let zero_scale_ua = -zero_a*1e6
let regulated_ua = -regulated_a*1e6
let fullscale_error_pct = abs(fullscale_ua - 95)/95*100
let compliance_pct = compliance_a/fullscale_a*100
let off_na = -off_a*1e9
let nbias_dip_mv = (nbias_idle - nbias_low)*1e3
echo "fullscale_ua = $&fullscale_ua"
echo "fullscale_error_pct = $&fullscale_error_pct"
echo "zero_scale_ua = $&zero_scale_ua"
echo "compliance_pct = $&compliance_pct"
echo "regulated_ua = $&regulated_ua"
echo "off_na = $&off_na"
let gate_dip_mv = (gate_idle - gate_low)*1e3
let settle_ns = (settle_at - 9.01e-6)*1e9
echo "nbias_dip_mv = $&nbias_dip_mv"
echo "gate_dip_mv = $&gate_dip_mv"
echo "settle_ns = $&settle_ns"
.endc

.end
