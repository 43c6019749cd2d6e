Power path testbench: rectifier switch, gate driver and crossing comparator

.param vdd_off=0
.param vout_hold=3.92
.param period=73.746n
.param demand_fall={4.25*period}

* Integrate the off charge in the last cycle, well after demand falls. vmax
* takes about ten cycles to settle at its held level once the switch stops.
.param off_cycle=19
.csparam cycle_time={period} last_cycle={off_cycle}

* supplies and bias
vvdd vdd 0 {vdd*(1-vdd_off)}
vflag flag 0 {vdd_off}
iref 0 nbias 10u
xbias nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=2 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* half-wave input behind 50 ohm
bsrc src 0 v=max(0, {vin_peak}*sin(2*pi*13.56e6*time))
rsrc src vin 50

* output held by a source
vvout vout 0 {vout_hold}

* logic inputs through kit buffers
vact active_in 0 {vdd*(1-vdd_off)}
vdem demand_in 0 pwl(0 {vdd*(1-vdd_off)} {demand_fall} {vdd*(1-vdd_off)} {demand_fall+100p} 0)
xbufa active_in 0 0 vdd vdd active sky130_fd_sc_hd__buf_1
xbufd demand_in 0 0 vdd vdd demand sky130_fd_sc_hd__buf_1

* power path
vsw vout switch_out 0
xsw vin switch_out gate vmax 0 rect_switch
xdrv active demand window gate vin vmax nbias vdd 0 gate_driver
vcmpin vin comparator_in 0
vcmpout vout comparator_out 0
vcmpvmax comparator_vmax vmax 0
xcmp comparator_in comparator_out comparator_vmax window nbias 0 crossing_comparator

* Start the level shifter in its on state, so that the run without vdd
* shows the latch leaving it.
.ic v(xdrv.lsb)={vout_hold} v(xdrv.lsa)=0

.save v(vin) v(vout) v(gate) v(vmax) v(window) v(demand) v(vdd) v(flag) i(vvout) i(vsw) i(vcmpin) i(vcmpout) i(vcmpvmax) i(vvdd)

.control
set num_threads=1
option method=gear
let t_last = last_cycle * cycle_time
let t_end = (last_cycle + 1) * cycle_time
let t_stop = t_end + 0.1n
tran 10p $&t_stop 0 20p

let current = i(vvout)
let forward = (current + abs(current)) / 2
let reverse = (abs(current) - current) / 2
let gate_off = v(gate) - v(vmax) + 1
let gate_on = v(gate) - v(vmax) / 2
let gate_margin = v(gate) - v(vmax)
let vin_over = v(vin) - v(vout)

* report the run without vdd
if v(flag)[0] > 0.5
  meas tran gate_low min gate_margin from=$&cycle_time to=$&t_end
  echo "gate_minus_vmax_v = $&gate_low"
  quit
end

* integrate charge over the fourth cycle
meas tran qf integ forward from=221.24n to=294.98n
meas tran qr integ reverse from=221.24n to=294.98n
let q_forward_pc = qf * 1e12
let q_reverse_pc = qr * 1e12
let q_net_pc = (qf - qr) * 1e12
echo "q_forward_pc = $&q_forward_pc"
echo "q_reverse_pc = $&q_reverse_pc"
echo "q_net_pc = $&q_net_pc"

* peak switch current in the same cycle, the current limit at a low vout
meas tran i_peak max forward from=221.24n to=294.98n
let i_peak_ma = i_peak * 1e3
echo "i_peak_ma = $&i_peak_ma"

* time the window edges
meas tran t_rise when vin_over=0 rise=1 td=221.24n
meas tran t_on when gate_on=0 fall=1 td=$&t_rise
meas tran t_fall when vin_over=0 fall=1 td=$&t_rise
meas tran t_off when gate_off=0 rise=1 td=$&t_fall
let t_window_on_ns = (t_on - t_rise) * 1e9
let t_window_off_ns = (t_off - t_fall) * 1e9
echo "t_window_on_ns = $&t_window_on_ns"
echo "t_window_off_ns = $&t_window_off_ns"

* time a demand edge during conduction
let demand_mid = v(demand) - v(vdd) / 2
meas tran t_demand when demand_mid=0 fall=1 td=300n
meas tran t_gate when gate_off=0 rise=1 td=$&t_demand
let t_demand_off_ns = (t_gate - t_demand) * 1e9
echo "t_demand_off_ns = $&t_demand_off_ns"

* integrate charge into vout with demand low
let switch_current = -i(vsw)
let comparator_current = -i(vcmpout)
meas tran qo integ switch_current from=$&t_last to=$&t_end
meas tran qc integ comparator_current from=$&t_last to=$&t_end
let q_off_pc = (qo + qc) * 1e12
let q_off_switch_pc = qo * 1e12
let q_off_comparator_pc = qc * 1e12
echo "q_off_pc = $&q_off_pc"
echo "q_off_switch_pc = $&q_off_switch_pc"
echo "q_off_comparator_pc = $&q_off_comparator_pc"

* find the lowest vmax against both power nets
let vmax_over_vout = v(vmax) - v(vout)
let vmax_over_vin = v(vmax) - v(vin)
meas tran vmax_low_vout min vmax_over_vout from=$&cycle_time to=$&t_end
meas tran vmax_low_vin min vmax_over_vin from=$&cycle_time to=$&t_end
echo "vmax_minus_vout_v = $&vmax_low_vout"
echo "vmax_minus_vin_v = $&vmax_low_vin"

* average the comparator's currents over the fourth cycle and the last
meas tran iin_on avg i(vcmpin) from=221.24n to=294.98n
meas tran iout_on avg i(vcmpout) from=221.24n to=294.98n
meas tran ivmax_on avg i(vcmpvmax) from=221.24n to=294.98n
meas tran iin_off avg i(vcmpin) from=$&t_last to=$&t_end
meas tran iout_off avg i(vcmpout) from=$&t_last to=$&t_end
meas tran ivmax_off avg i(vcmpvmax) from=$&t_last to=$&t_end
let iin_ua = iin_on * 1e6
let iout_ua = iout_on * 1e6
let ivmax_ua = ivmax_on * 1e6
let iin_idle_ua = iin_off * 1e6
let iout_idle_ua = iout_off * 1e6
let ivmax_idle_ua = ivmax_off * 1e6
echo "iin_ua = $&iin_ua"
echo "iout_ua = $&iout_ua"
echo "ivmax_ua = $&ivmax_ua"
echo "iin_idle_ua = $&iin_idle_ua"
echo "iout_idle_ua = $&iout_idle_ua"
echo "ivmax_idle_ua = $&ivmax_idle_ua"

* average the control supply current
meas tran idd avg i(vvdd) from=73.746n to=442.48n
let ivdd_ua = -idd * 1e6
echo "ivdd_ua = $&ivdd_ua"
.endc

.end
