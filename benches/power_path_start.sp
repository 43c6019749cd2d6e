Power path start-up testbench: cold start into 100 pF and 30 kOhm

.param period=73.746n
.param demand_fall={20.25*period}
.param t_stop={30*period}
.param t_settled={10*period}
.csparam stop_time={t_stop} fall_time={demand_fall} settled_time={t_settled}

* supplies and bias
vvdd vdd 0 {vdd}
iref 0 nbias 10u
xbias nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=2 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* half-wave input behind 50 ohm
bsrc src 0 v=max(0, {vin_peak}*sin(2*pi*13.56e6*time))
rsrc src vin 50

* logic inputs through kit buffers
* Drop demand at an input peak, where a turn-off leaves vin furthest above
* vmax.
vact active_in 0 {vdd}
vdem demand_in 0 pwl(0 {vdd} {demand_fall} {vdd} {demand_fall+100p} 0)
xbufa active_in 0 0 vdd vdd active sky130_fd_sc_hd__buf_1
xbufd demand_in 0 0 vdd vdd demand sky130_fd_sc_hd__buf_1

* power path
xsw vin vout gate vmax 0 rect_switch
xdrv active demand window gate vin vmax nbias vdd 0 gate_driver
xcmp vin vout vmax window nbias 0 crossing_comparator

* output capacitor, pad and load
xcout vout 0 output_cap
cpad vout 0 2p
rload vout 0 30k

* start cold
.ic v(vout)=0 v(vmax)=0

.save v(vin) v(vout) v(vmax)

.control
set num_threads=1
option method=gear
tran 20p $&stop_time 0 50p

* find the peak of vmax against the input peak
meas tran vmax_peak_v max v(vmax)
meas tran vin_peak_v max v(vin)
let vmax_above_input_v = vmax_peak_v - vin_peak_v
echo "vmax_above_input_v = $&vmax_above_input_v"

* find the highest forward bias of the p+ junctions on vmax
let vin_over = v(vin) - v(vmax)
let vout_over = v(vout) - v(vmax)
meas tran vin_over_vmax_v max vin_over
meas tran vout_over_vmax_v max vout_over

* split the forward bias into the first ten cycles and the rest
meas tran vin_over_vmax_start_v max vin_over to=$&settled_time
meas tran vin_over_vmax_late_v max vin_over from=$&settled_time

* report the output reached with demand high
meas tran vout_end_v find v(vout) at=$&fall_time
.endc

.end
