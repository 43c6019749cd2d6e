Headroom comparator with offset trim

.param code=16
.param vref_level=0.35
.param span=0.08
.param edge=0.15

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

* Regulated output, 2.85 V above the sense ramps as the load holds it
vout_offset vout_base 0 2.85
eout vout_drive vout_base sense_drive 0 1
rout vout_drive vout 1k

* Sense ramps
* Ramp slowly up and down at 1 mV/us, then at 100 mV/ns, then hold the pin at 5 V for calibration.
vsense_source sense_drive 0 pwl(
+ 0 {vref_level-span}
+ 5u {vref_level-span}
+ 165u {vref_level+span}
+ 170u {vref_level+span}
+ 330u {vref_level-span}
+ 340u {vref_level-span}
+ 340.0005u {vref_level-edge}
+ {340.0005u+2*edge/0.1e9} {vref_level+edge}
+ 350.0005u {vref_level+edge}
+ {350.0005u+2*edge/0.1e9} {vref_level-edge}
+ 360u {vref_level-edge}
+ 360.1u 5
+ 380u 5)
rsense sense_drive sense 1k

* Trim code and calibration through buffers
vbit4 bit4_drive 0 pulse(0 {vdd*(floor(code/16)-2*floor(code/32))} 100n 100p 100p 1 2)
vbit3 bit3_drive 0 pulse(0 {vdd*(floor(code/8)-2*floor(code/16))} 100n 100p 100p 1 2)
vbit2 bit2_drive 0 pulse(0 {vdd*(floor(code/4)-2*floor(code/8))} 100n 100p 100p 1 2)
vbit1 bit1_drive 0 pulse(0 {vdd*(floor(code/2)-2*floor(code/4))} 100n 100p 100p 1 2)
vbit0 bit0_drive 0 pulse(0 {vdd*(code-2*floor(code/2))} 100n 100p 100p 1 2)
vcal cal_drive 0 pulse(0 {vdd} 365u 100p 100p 1 2)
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
save v(sense) v(demand) v(vref) v(vdd) i(vdut)
tran 1n 380u 0 20n

let half = v(vdd)[0]/2
let t_rise = -1
let t_fall = -1

* Find the slow trip points
meas tran t_rise when v(demand)=half fall=1 from=5u to=165u
meas tran t_fall when v(demand)=half rise=1 from=170u to=330u
if t_rise < 0
  echo "error: demand did not fall on the slow rising ramp"
  quit 1
end
if t_fall < 0
  echo "error: demand did not rise on the slow falling ramp"
  quit 1
end
meas tran sense_rise find v(sense) at=t_rise
meas tran sense_fall find v(sense) at=t_fall

* Read the reference 200 ns before each trip
* The output edge kicks vref through the pass device by up to 1.3 mV for a few
* ns, so the reading at the trip is not what the pair compared against.
let t_before_rise = t_rise - 200n
let t_before_fall = t_fall - 200n
meas tran vref_at_rise find v(vref) at=t_before_rise
meas tran vref_at_fall find v(vref) at=t_before_fall
let trip_rise_mv = 1000*(sense_rise - vref_at_rise)
let trip_fall_mv = 1000*(sense_fall - vref_at_fall)
let hysteresis_mv = trip_rise_mv - trip_fall_mv
let offset_mv = (trip_rise_mv + trip_fall_mv)/2
echo "trip_rise_mv = $&trip_rise_mv"
echo "trip_fall_mv = $&trip_fall_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "offset_mv = $&offset_mv"

* Time the fast edges from the slow trip points
let rise_level = sense_rise
let fall_level = sense_fall
let delay_fall = -1
let delay_rise = -1
meas tran delay_fall trig v(sense) val=$&rise_level rise=1 td=340u targ v(demand) val=$&half fall=1 td=340u
meas tran delay_rise trig v(sense) val=$&fall_level fall=1 td=350u targ v(demand) val=$&half rise=1 td=350u
if delay_fall <= 0 or delay_fall > 5e-6
  echo "error: the fast rising ramp found no edge"
  quit 1
end
if delay_rise <= 0 or delay_rise > 5e-6
  echo "error: the fast falling ramp found no edge"
  quit 1
end
let delay_fall_ns = 1e9*delay_fall
let delay_rise_ns = 1e9*delay_rise
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_rise_ns = $&delay_rise_ns"

* Average the supply over both slow ramps
meas tran ivdd_avg avg i(vdut) from=5u to=330u
let ivdd_ua = -1e6*ivdd_avg
echo "ivdd_ua = $&ivdd_ua"

* Read demand during calibration
meas tran cal_demand find v(demand) at=378u
echo "cal_demand = $&cal_demand"
.endc

.end
