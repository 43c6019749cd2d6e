Turn-off delay of the gate driver into the rectifier switch

.param vout_hold=3.9
.param t_on=20n
.param t_off=80n
.csparam start_off={t_off}

* Supplies and bias
vvdd vdd 0 {vdd}
iref 0 nbias 10u
xbias nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=2 w=2 ad=1 as=1 pd=5 ps=5

* Input at its peak behind 50 ohm, vmax held through the bulk switch
vin_source vin_drive 0 {vin_peak}
rin vin_drive vin 50
vmax_source vmax_drive 0 {vin_peak}
rmax vmax_drive vmax 1k

* Output held by its capacitor within one edge
vout_source vout 0 {vout_hold}

* Window high from the crossing comparator's output stage
vwindow window_drive 0 {vin_peak}
rwindow window_drive window 2k

* Enable and demand through kit buffers, demand also loading the logic buffer
vactive active_in 0 {vdd}
vdemand demand_in 0 pwl(0 0 {t_on} 0 {t_on+100p} {vdd} {t_off} {vdd} {t_off+100p} 0)
xbuf_active active_in 0 0 vdd vdd active sky130_fd_sc_hd__buf_1
xbuf_demand demand_in 0 0 vdd vdd demand sky130_fd_sc_hd__buf_1
xbuf_cmp demand 0 0 vdd vdd demand_out sky130_fd_sc_hd__buf_1

* Driver and switch
xdriver active demand window gate vin vmax nbias vdd 0 gate_driver
xswitch vin vout gate vmax 0 rect_switch

.control
set num_threads=1
save v(demand) v(gate) v(vmax) v(vdd)
tran 2p 120n 0 5p

let half = v(vdd)[0] / 2
let gate_off = v(gate) - v(vmax) + 1
let gate_on = v(gate) - v(vmax) / 2
let t_demand_rise = -1
let t_demand_fall = -1
let t_gate_on = -1
let t_gate_off = -1
meas tran t_demand_rise when v(demand)=$&half rise=1
meas tran t_demand_fall when v(demand)=$&half fall=1 from=$&start_off
meas tran t_gate_on when gate_on=0 fall=1 from=$&t_demand_rise
meas tran t_gate_off when gate_off=0 rise=1 from=$&t_demand_fall
if t_demand_rise < 0 or t_demand_fall < 0
  echo "error: demand found no edge"
  quit 1
end
if t_gate_on < t_demand_rise or t_gate_off < t_demand_fall
  echo "error: the gate found no edge"
  quit 1
end
let delay_on_ns = (t_gate_on - t_demand_rise) * 1e9
let delay_off_ns = (t_gate_off - t_demand_fall) * 1e9
echo "delay_on_ns = $&delay_on_ns"
echo "delay_off_ns = $&delay_off_ns"
.endc

.end
