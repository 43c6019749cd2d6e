Sink DAC compliance, full scale, code steps and turn-on

.param sense_high=1.0 sense_low=0.25 sense_full=0.30 sense_regulated=0.35 sense_off=5.5

* Supply the block and its reference
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Iref 0 iref 10u

* Drive the code bits and the enable through kit buffers
* Hold code 31 to 7 us and code 0 to 13.5 us, then code 31 again. Drop on from 13 to 14 us
* for the gap before the turn-on. The dc values serve the code sweep after the transient.
Vcode4 code4_drive 0 dc {vdd} pwl(0 {vdd} 7u {vdd} 7.01u 0 13.5u 0 13.51u {vdd})
Vcode3 code3_drive 0 dc {vdd} pwl(0 {vdd} 7u {vdd} 7.01u 0 13.5u 0 13.51u {vdd})
Vcode2 code2_drive 0 dc {vdd} pwl(0 {vdd} 7u {vdd} 7.01u 0 13.5u 0 13.51u {vdd})
Vcode1 code1_drive 0 dc {vdd} pwl(0 {vdd} 7u {vdd} 7.01u 0 13.5u 0 13.51u {vdd})
Vcode0 code0_drive 0 dc {vdd} pwl(0 {vdd} 7u {vdd} 7.01u 0 13.5u 0 13.51u {vdd})
Von on_drive 0 dc {vdd} pwl(0 {vdd} 13u {vdd} 13.01u 0 14u 0 14.01u {vdd})
Rcode4 code4_drive code4_in 1k
Rcode3 code3_drive code3_in 1k
Rcode2 code2_drive code2_in 1k
Rcode1 code1_drive code1_in 1k
Rcode0 code0_drive code0_in 1k
Ron on_drive on_in 1k
Xbuffer4 code4_in 0 0 vbench vbench code4 sky130_fd_sc_hd__buf_1
Xbuffer3 code3_in 0 0 vbench vbench code3 sky130_fd_sc_hd__buf_1
Xbuffer2 code2_in 0 0 vbench vbench code2 sky130_fd_sc_hd__buf_1
Xbuffer1 code1_in 0 0 vbench vbench code1 sky130_fd_sc_hd__buf_1
Xbuffer0 code0_in 0 0 vbench vbench code0 sky130_fd_sc_hd__buf_1
Xbuffer_on on_in 0 0 vbench vbench on sky130_fd_sc_hd__buf_1

* Hold sense from the bench
* Step through the regulated level, 1 V, 0.30 V and 0.25 V at each code, hold 5.5 V
* through the gap, return to the regulated level before the turn-on, then 5.5 V with the
* sink on. Each swing takes 50 ns, about the pad's time constant, away from any edge of on.
Vsense sense 0 dc {sense_regulated} ac 1 pwl(0 {sense_regulated}
+ 1u {sense_regulated} 1.05u {sense_high} 3u {sense_high} 3.05u {sense_full}
+ 5u {sense_full} 5.05u {sense_low} 7u {sense_low} 7.05u {sense_high}
+ 9u {sense_high} 9.05u {sense_full} 11u {sense_full} 11.05u {sense_low}
+ 13.1u {sense_low} 13.15u {sense_off} 13.85u {sense_off} 13.9u {sense_regulated}
+ 16u {sense_regulated} 16.05u {sense_off} 17u {sense_off})

Xdut sense iref nbias code4 code3 code2 code1 code0 on vdd 0 sink_dac

* Pass levels to the code sweep
.csparam vdd_level={vdd}
.csparam sense_full_level={sense_full}

.control
set num_threads=1
save i(vsense) i(vdd) v(vdd) v(xdut.foot) v(xdut.mid) v(xdut.cascode_gate) v(xdut.tail)
+ v(xdut.reference) v(xdut.enable_base) v(xdut.enable4) v(xdut.replica_drain)
+ v(xdut.replica_mid) v(xdut.replica_foot)

* Measure the load on sense at the regulated level, code 31
* The 1 MHz figure includes the loop, which is slower than 1 MHz, so it reads far above
* the 10 MHz one.
op
ac lin 1 1meg 1meg
let sense_cap_1mhz_ff = -imag(i(vsense))/(2*pi*1e6)*1e15
echo "sense_cap_1mhz_ff = $&sense_cap_1mhz_ff"
ac lin 1 10meg 10meg
let sense_cap_ff = -imag(i(vsense))/(2*pi*10e6)*1e15
let sense_conductance_us = -real(i(vsense))*1e6
echo "sense_cap_ff = $&sense_cap_ff"
echo "sense_conductance_us = $&sense_conductance_us"

* Run the levels of sense, the gap and the turn-on
* Integrate with gear, because the trapezoidal rule rings in the current of the ideal
* source that holds sense, by several percent from one step to the next.
option method=gear
* A failed meas leaves its vector undefined, so the let that uses it raises an error,
* and an ngspice error voids the run.
tran 2n 17u
meas tran high31_a avg i(vsense) from=2.5u to=3u
meas tran full31_a avg i(vsense) from=4.5u to=5u
meas tran low31_a avg i(vsense) from=6.5u to=7u
meas tran high0_a avg i(vsense) from=8.5u to=9u
meas tran full0_a avg i(vsense) from=10.5u to=11u
meas tran low0_a avg i(vsense) from=12.5u to=13u
meas tran off_a avg i(vsense) from=13.5u to=13.85u
meas tran regulated31_a avg i(vsense) from=15.5u to=16u
meas tran on_high_a avg i(vsense) from=16.5u to=17u
meas tran vdd_a avg i(vdd) from=4.5u to=5u

* Time the settling after the gap to the last 1 % error
let error_fraction = abs(i(vsense)/regulated31_a - 1)
meas tran settled_at when error_fraction=0.01 cross=last from=14.01u to=16u
let settle_ns = (settled_at - 14.01e-6)*1e9

* Find the largest voltage across the 1.8 V devices behind the pass device
* Take the worst of the pairs that can meet a supply-level terminal and a node that swings.
let cascode_drain = abs(v(xdut.mid) - v(xdut.foot))
let cascode_gate_source = abs(v(xdut.cascode_gate) - v(xdut.foot))
let pair_source_gate = abs(v(xdut.tail) - v(xdut.foot))
let base_gate_drain = abs(v(xdut.enable_base) - v(xdut.foot))
let bit4_gate_drain = abs(v(xdut.enable4) - v(xdut.foot))
let replica_pass_drain = abs(v(xdut.replica_drain) - v(xdut.replica_mid))
let replica_gate_source = abs(v(xdut.cascode_gate) - v(xdut.replica_foot))
let replica_drain_source = abs(v(xdut.replica_mid) - v(xdut.replica_foot))
let reference_cap = abs(v(vdd) - v(xdut.reference))
let stress_a = (cascode_drain + cascode_gate_source + abs(cascode_drain - cascode_gate_source))/2
let stress_b = (pair_source_gate + base_gate_drain + abs(pair_source_gate - base_gate_drain))/2
let stress_c = (bit4_gate_drain + replica_pass_drain + abs(bit4_gate_drain - replica_pass_drain))/2
let stress_d = (replica_gate_source + replica_drain_source + abs(replica_gate_source - replica_drain_source))/2
let stress_ab = (stress_a + stress_b + abs(stress_a - stress_b))/2
let stress_cd = (stress_c + stress_d + abs(stress_c - stress_d))/2
let stress_abcd = (stress_ab + stress_cd + abs(stress_ab - stress_cd))/2
let stress_all = (stress_abcd + reference_cap + abs(stress_abcd - reference_cap))/2
meas tran stress_1v8_v max stress_all from=0 to=17u
meas tran foot_min_v min v(xdut.foot) from=0 to=17u
meas tran mid_max_v max v(xdut.mid) from=0 to=17u

* Report the transient
let fullscale_ua = -full31_a*1e6
let zero_scale_ua = -full0_a*1e6
let fullscale_error_pct = abs(fullscale_ua - 95)/95*100
let compliance31_pct = abs(high31_a - low31_a)/abs(high31_a)*100
let compliance0_pct = abs(high0_a - low0_a)/abs(high0_a)*100
let compliance_pct = (compliance31_pct + compliance0_pct + abs(compliance31_pct - compliance0_pct))/2
let high31_ua = -high31_a*1e6
let low31_ua = -low31_a*1e6
let regulated_ua = -regulated31_a*1e6
let on_high_ua = -on_high_a*1e6
let off_na = -off_a*1e9
let ivdd_ua = -vdd_a*1e6
echo "fullscale_ua = $&fullscale_ua"
echo "fullscale_error_pct = $&fullscale_error_pct"
echo "zero_scale_ua = $&zero_scale_ua"
echo "compliance_pct = $&compliance_pct"
echo "compliance31_pct = $&compliance31_pct"
echo "compliance0_pct = $&compliance0_pct"
echo "high31_ua = $&high31_ua"
echo "low31_ua = $&low31_ua"
echo "regulated_ua = $&regulated_ua"
echo "on_high_ua = $&on_high_ua"
echo "off_na = $&off_na"
echo "settle_ns = $&settle_ns"
echo "ivdd_ua = $&ivdd_ua"
echo "stress_1v8_v = $&stress_1v8_v"
echo "foot_min_v = $&foot_min_v"
echo "mid_max_v = $&mid_max_v"

* Sweep every code at 0.30 V with on held high
* Keep the results in shell variables, since each op makes a new plot.
alter vsense dc = $&sense_full_level
set code = 0
set min_step = 1e9
set max_step = -1e9
repeat 32
  let level4 = floor($code/16)*$&vdd_level
  let level3 = (floor($code/8) - 2*floor($code/16))*$&vdd_level
  let level2 = (floor($code/4) - 2*floor($code/8))*$&vdd_level
  let level1 = (floor($code/2) - 2*floor($code/4))*$&vdd_level
  let level0 = ($code - 2*floor($code/2))*$&vdd_level
  alter vcode4 dc = $&level4
  alter vcode3 dc = $&level3
  alter vcode2 dc = $&level2
  alter vcode1 dc = $&level1
  alter vcode0 dc = $&level0
  op
  let code_ua = -i(vsense)*1e6
  if $code = 0
    set zero_ua = "$&code_ua"
  else
    let step_ua = code_ua - $previous_ua
    if step_ua < $min_step
      set min_step = "$&step_ua"
    end
    if step_ua > $max_step
      set max_step = "$&step_ua"
    end
  end
  set previous_ua = "$&code_ua"
  let next_code = $code + 1
  set code = "$&next_code"
end
let sweep_zero_ua = $zero_ua
let sweep_full_ua = $previous_ua
let lsb_ua = (sweep_full_ua - sweep_zero_ua)/31
let min_step_lsb = $min_step/lsb_ua
let max_step_lsb = $max_step/lsb_ua
echo "sweep_zero_ua = $&sweep_zero_ua"
echo "sweep_full_ua = $&sweep_full_ua"
echo "min_step_lsb = $&min_step_lsb"
echo "max_step_lsb = $&max_step_lsb"
.endc

.end
