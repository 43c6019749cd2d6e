Trim step of the headroom comparator at codes 15 and 16

.param vref_level=0.35
.param span=0.04
.param slope=1e4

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

* Sense ramps at 10 mV/us, up and down at code 15, then up and down at code 16
* The span covers untrimmed offsets of up to 40 mV.
.param ramp={2*span/slope}
vsense_source sense_drive 0 pwl(
+ 0 {vref_level-span}
+ 2u {vref_level-span}
+ {2u+ramp} {vref_level+span}
+ {3u+ramp} {vref_level+span}
+ {3u+2*ramp} {vref_level-span}
+ 22u {vref_level-span}
+ {22u+ramp} {vref_level+span}
+ {23u+ramp} {vref_level+span}
+ {23u+2*ramp} {vref_level-span})
rsense sense_drive sense 1k

* Regulated output, 2.85 V above the sense ramps as the load holds it
vout_offset vout_base 0 2.85
eout vout_drive vout_base sense_drive 0 1
rout vout_drive vout 1k

* Trim code through buffers, 15 until 20 us, then 16
vlow_bits low_drive 0 pulse({vdd} 0 20u 100p 100p 1 2)
vhigh_bit high_drive 0 pulse(0 {vdd} 20u 100p 100p 1 2)
vcal cal_drive 0 0
xbuf4 high_drive vss vss vdd_bench vdd_bench trim4 sky130_fd_sc_hd__buf_1
xbuf3 low_drive vss vss vdd_bench vdd_bench trim3 sky130_fd_sc_hd__buf_1
xbuf2 low_drive vss vss vdd_bench vdd_bench trim2 sky130_fd_sc_hd__buf_1
xbuf1 low_drive vss vss vdd_bench vdd_bench trim1 sky130_fd_sc_hd__buf_1
xbuf0 low_drive vss vss vdd_bench vdd_bench trim0 sky130_fd_sc_hd__buf_1
xbuf_cal cal_drive vss vss vdd_bench vdd_bench cal sky130_fd_sc_hd__buf_1

* Device under test
xcomparator sense vout vref cal demand loadp loadn nbias vdd vss headroom_comparator
xtrim trim4 trim3 trim2 trim1 trim0 loadp loadn nbias vdd vss offset_trim

* Channel load on demand
xdriver_nand demand vdd_bench vss vss vdd_bench vdd_bench driver_off sky130_fd_sc_hd__nand2_2
xbuf_cmp demand vss vss vdd_bench vdd_bench cmp sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(sense) v(demand) v(vref) v(vdd)
tran 2n 40u 0 2n

let half = v(vdd)[0]/2
let t_up15 = -1
let t_down15 = -1
let t_up16 = -1
let t_down16 = -1

* Find the four trip points
meas tran t_up15 when v(demand)=half fall=1 from=2u to=10.5u
meas tran t_down15 when v(demand)=half rise=1 from=10.5u to=20u
meas tran t_up16 when v(demand)=half fall=1 from=22u to=30.5u
meas tran t_down16 when v(demand)=half rise=1 from=30.5u to=40u
if t_up15 < 0 or t_down15 < 0 or t_up16 < 0 or t_down16 < 0
  echo "error: a ramp found no trip point"
  quit 1
end
meas tran sense_up15 find v(sense) at=t_up15
meas tran sense_down15 find v(sense) at=t_down15
meas tran sense_up16 find v(sense) at=t_up16
meas tran sense_down16 find v(sense) at=t_down16
meas tran vref15 find v(vref) at=t_up15
meas tran vref16 find v(vref) at=t_up16

* Mean of the trip points at each code, and the step between them
let offset15_mv = 1000*((sense_up15 + sense_down15)/2 - vref15)
let offset16_mv = 1000*((sense_up16 + sense_down16)/2 - vref16)
let hysteresis_mv = 1000*(sense_up16 - sense_down16)
let step_mv = offset16_mv - offset15_mv
echo "offset15_mv = $&offset15_mv"
echo "offset16_mv = $&offset16_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "step_mv = $&step_mv"
.endc

.end
