Delay of the headroom comparator on a ramp of vout with sense held

.param code=16
.param vref_level=0.35
.param rate=25e6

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

* Sense held below the threshold, vout ramped above it
* The load holds vout 2.85 V above sense until the ramp, which lifts vout by swing
* at the rate, as a top-up does while the sense pad still holds sense.
.param below=2m
.param swing=0.15
.param tramp=2u
vsense_source sense_drive 0 {vref_level - below}
rsense sense_drive sense 1k
vout_source vout_drive 0 pwl(0 {vref_level - below + 2.85} {tramp} {vref_level - below + 2.85}
+ {tramp + swing/rate} {vref_level - below + 2.85 + swing})
rout vout_drive vout 10

* Force time points through the ramp
.param ticks={floor((swing/rate + 40n)/80p)}
vtick tick 0 pulse(0 1 {tramp} 20p 20p 20p 80p {ticks})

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
save v(vout) v(demand) v(vdd)
tran 1n 2.3u 0 10n

* Check that demand was high before the ramp
let half = v(vdd)[0]/2
meas tran demand_before find v(demand) at=1.99u
if demand_before < half
  echo "error: demand was low before the ramp"
  quit 1
end

* Time the ramp to demand falling
let t_demand = -1
meas tran t_demand when v(demand)=half fall=1 from=2u
if t_demand < 0
  echo "error: demand did not fall on the ramp"
  quit 1
end
let delay_ns = 1e9 * (t_demand - 2u)
let vout_start = v(vout)[0]
meas tran vout_at_trip find v(vout) at=t_demand
let lift_mv = 1000 * (vout_at_trip - vout_start)
echo "delay_ns = $&delay_ns"
echo "lift_mv = $&lift_mv"
.endc

.end
