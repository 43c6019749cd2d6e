Delay of the headroom comparator against the ramp rate of sense

.param code=16
.param vref_level=0.35
.param span=0.03
.param slope=1e4
.param edge=0.15
.param rate=0.1e9

* Supplies
vdut vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vgnd vss 0 0

* Bias reference
iref vdd_bench nbias 10u
xbias_diode nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=2 ad=0.5 as=1 pd=3 ps=6

* Reference through its source resistance
vref_source vref_drive 0 {vref_level}
rref vref_drive vref 10k

* Sense ramps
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
* These unconnected sources put a corner every 20 ps from the start of each
* fast ramp until it has passed the threshold by 40 ns.
.param ticks={floor((edge/rate + 40n)/80p)}
vtick_rise tick_rise 0 pulse(0 1 {5u+2*ramp} 20p 20p 20p 80p {ticks})
vtick_fall tick_fall 0 pulse(0 1 {6u+2*ramp} 20p 20p 20p 80p {ticks})

* Regulated output, 2.85 V above the sense ramps as the load holds it
vout_offset vout_base 0 2.85
eout vout_drive vout_base sense_drive 0 1
rout vout_drive vout 1k

* Trim code and calibration through buffers
vbit4 bit4_drive 0 {vdd*(floor(code/16)-2*floor(code/32))}
vbit3 bit3_drive 0 {vdd*(floor(code/8)-2*floor(code/16))}
vbit2 bit2_drive 0 {vdd*(floor(code/4)-2*floor(code/8))}
vbit1 bit1_drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
vbit0 bit0_drive 0 {vdd*(code-2*floor(code/2))}
vcal cal_drive 0 0
xbuf4 bit4_drive vss vss vdd_bench vdd_bench trim4 sky130_fd_sc_hd__buf_1
xbuf3 bit3_drive vss vss vdd_bench vdd_bench trim3 sky130_fd_sc_hd__buf_1
xbuf2 bit2_drive vss vss vdd_bench vdd_bench trim2 sky130_fd_sc_hd__buf_1
xbuf1 bit1_drive vss vss vdd_bench vdd_bench trim1 sky130_fd_sc_hd__buf_1
xbuf0 bit0_drive vss vss vdd_bench vdd_bench trim0 sky130_fd_sc_hd__buf_1
xbuf_cal cal_drive vss vss vdd_bench vdd_bench cal sky130_fd_sc_hd__buf_1

* Device under test
xcomparator sense vout vref cal demand loadp loadn nbias vdd vss headroom_comparator
xtrim trim4 trim3 trim2 trim1 trim0 loadp loadn nbias vdd vss offset_trim

* Channel load on demand
xdriver_nand demand vdd_bench vss vss vdd_bench vdd_bench driver_off sky130_fd_sc_hd__nand2_2
xbuf_cmp demand vss vss vdd_bench vdd_bench cmp sky130_fd_sc_hd__buf_1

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
