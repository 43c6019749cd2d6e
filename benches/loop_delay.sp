Headroom loop delay, sense crossing to switch off on a 100 mV/ns ramp

* supplies, bias and reference
vvdd vdd 0 {vdd}
iiref vdd iref 10u
vvref vref_source 0 0.35
rvref vref_source vref 1k
xsink sink_drain iref nbias 0 0 0 0 0 0 vdd 0 sink_dac
vsinkdrain sink_drain 0 1

* input at its peak, so that window is high
vvin vin_source 0 {vin_peak}
rvin vin_source vin 50

* trim code 16 and cal low through kit buffers
vhigh high 0 {vdd}
xbtrim4 high 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_1
xbtrim0 0 0 0 vdd vdd trim_low sky130_fd_sc_hd__buf_1
xbcal 0 0 0 vdd vdd cal sky130_fd_sc_hd__buf_1
xbactive high 0 0 vdd vdd active sky130_fd_sc_hd__buf_1

* Ramp vout and sense together at 100 mV/ns through the threshold, as a top-up
* and the sink's discharge move them, then back down
vvout vout 0 pwl(0 3.8 20n 3.8 22n 4.0 60n 4.0 62n 3.8)
vsense sense_source 0 pwl(0 0.25 20n 0.25 22n 0.45 60n 0.45 62n 0.25)
rsense sense_source sense 1k

* loop: comparator, trim, driver, switch
xcomparator sense vout vref cal demand loadp loadn nbias vdd 0 headroom_comparator
xtrim trim4 trim_low trim_low trim_low trim_low loadp loadn nbias vdd 0 offset_trim
xdriver active demand window gate vin vmax nbias vdd 0 gate_driver
xcrossing vin vout vmax window nbias 0 crossing_comparator
xswitch vin vout gate vmax 0 rect_switch
xbdemand demand 0 0 vdd vdd demand_out sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(sense) v(demand) v(gate) v(vmax)
tran 5p 100n
meas tran vmax_idle find v(vmax) at=19n
let off_level = vmax_idle - 1
let on_level = vmax_idle / 2
meas tran t_cross_up when v(sense)=0.35 rise=1
meas tran t_gate_off when v(gate)=$&off_level rise=1 from=20n
meas tran t_cross_down when v(sense)=0.35 fall=1
meas tran t_gate_on when v(gate)=$&on_level fall=1 from=60n
meas tran t_demand_fall when v(demand)=0.9 fall=1 from=20n
let delay_off_ns = (t_gate_off - t_cross_up) * 1e9
let delay_on_ns = (t_gate_on - t_cross_down) * 1e9
let comparator_ns = (t_demand_fall - t_cross_up) * 1e9
echo "delay_off_ns = $&delay_off_ns"
echo "delay_on_ns = $&delay_on_ns"
echo "comparator_ns = $&comparator_ns"
.endc
.end
