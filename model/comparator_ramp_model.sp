Headroom comparator of the channel model against the ramp rate of sense
.include $ROOT/model/parameters_tt.inc
.include $ROOT/model/pegtrim_channel.sp

.param trim=16
.param vref_level=0.35
.param span=0.03
.param slope=1e4
.param edge=0.15
.param rate=0.1e9

* The comparator alone: no output capacitor, switch and sink off
.param model_c_out=1p

* Supplies, reference and bias
vvdd vdd 0 {vdd}
vvref vref_drive 0 {vref_level}
rvref vref_drive vref 10k
iiref 0 iref 10u

* Sense ramps, as in the transistor bench
* Find the trip points at 10 mV/us, then cross them at the rate up and down.
.param ramp={2*span/slope}
vsense_source sense_drive 0 pwl(
+ 0 {vref_level-span}
+ 2u {vref_level-span}
+ {2u+ramp} {vref_level+span}
+ {3u+ramp} {vref_level+span}
+ {3u+2*ramp} {vref_level-span}
+ {4u+2*ramp} {vref_level-span}
+ {4u+2*ramp+1n} {vref_level-edge}
+ {5u+2*ramp} {vref_level-edge}
+ {5u+2*ramp+2*edge/rate} {vref_level+edge}
+ {6u+2*ramp} {vref_level+edge}
+ {6u+2*ramp+2*edge/rate} {vref_level-edge}
+ {7u+2*ramp} {vref_level-edge})
rsense sense_drive sense 1k

* Force time points through the fast edges
.param ticks={floor((edge/rate + 40n)/80p)}
vtick_rise tick_rise 0 pulse(0 1 {5u+2*ramp} 20p 20p 20p 80p {ticks})
vtick_fall tick_fall 0 pulse(0 1 {6u+2*ramp} 20p 20p 20p 80p {ticks})

* Output 2.85 V above the sense ramps, as the load holds it
vout_offset vout_base 0 2.85
eout vout_drive vout_base sense_drive 0 1
rout vout_drive vout 10

* Trim code, and every other logic input low
vlow low 0 0
vtrim4 trim4 0 {vdd*(floor(trim/16)-2*floor(trim/32))}
vtrim3 trim3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
vtrim2 trim2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vtrim1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim0 trim0 0 {vdd*(trim-2*floor(trim/2))}
rvin vin 0 1k

* Channel model with demand loaded by the driver's NAND and the logic's buffer
xchannel vin vout sense vref iref vdd 0 low low low low low low low
+ trim4 trim3 trim2 trim1 trim0 low low demand pegtrim_channel
xdriver_nand demand vdd 0 0 vdd vdd driver_off sky130_fd_sc_hd__nand2_2
xbuf_cmp demand 0 0 vdd vdd cmp sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(sense) v(demand) v(vdd)
tran 1n 19u 0 10n

let half = v(vdd)[0]/2
let t_rise = -1
let t_fall = -1

* Find the slow trip points
meas tran t_rise when v(demand)=half fall=1 from=2u to=8.5u
meas tran t_fall when v(demand)=half rise=1 from=8.5u to=16u
if t_rise < 0 or t_fall < 0
  echo "error: a slow ramp found no trip point"
  quit 1
end
meas tran sense_rise find v(sense) at=t_rise
meas tran sense_fall find v(sense) at=t_fall

* Time the fast edges from the slow trip points
let rise_level = sense_rise
let fall_level = sense_fall
let delay_fall = -1
let delay_rise = -1
meas tran delay_fall trig v(sense) val=$&rise_level rise=1 td=16.5u targ v(demand) val=$&half fall=1 td=16.5u
meas tran delay_rise trig v(sense) val=$&fall_level fall=1 td=17.5u targ v(demand) val=$&half rise=1 td=17.5u
if delay_fall <= 0 or delay_fall > 500n
  echo "error: the fast rising ramp found no edge"
  quit 1
end
if delay_rise <= 0 or delay_rise > 500n
  echo "error: the fast falling ramp found no edge"
  quit 1
end
let delay_fall_ns = 1e9*delay_fall
let delay_rise_ns = 1e9*delay_rise
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_rise_ns = $&delay_rise_ns"
.endc

.end
