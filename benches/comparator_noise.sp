Headroom comparator input-referred noise

.param code=16
.param vref_level=0.35

* Supplies and bias
vdut vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vgnd vss 0 0
iref vdd_bench nbias 10u
xbias_diode nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=2 ad=0.5 as=1 pd=3 ps=6

* Reference and sense through their source resistances, vout 2.85 V above sense
vref_source vref_drive 0 {vref_level}
rref vref_drive vref 10k
vsense_source sense_drive 0 dc {vref_level} ac 1
rsense sense_drive sense 1k
eout vout_drive vout_base sense_drive 0 1
vout_offset vout_base 0 2.85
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

* Find the rising trip point with a slow sweep, and bias sense just below it
dc vsense_source 0.32 0.38 0.05m
let half = v(vdd)[0]/2
meas dc trip when v(demand)=half fall=1
if trip < 0.32
  echo "error: demand found no trip point"
  quit 1
end
let bias = trip - 0.2m
alter vsense_source dc = $&bias
echo "trip_v = $&trip"

* Gain of the input stage at low frequency
ac dec 10 1k 10g
let stage = mag(v(loadp) - v(loadn))
meas ac gain_lf find stage at=1k
let ratio = stage/gain_lf
meas ac f_3db when ratio=0.7071 fall=1
let bandwidth_mhz = f_3db/1e6
echo "stage_gain = $&gain_lf"
set stage_gain = "$&gain_lf"
echo "stage_bandwidth_mhz = $&bandwidth_mhz"

* Output noise of the input stage, referred to the input by its low-frequency gain
* The totals of the noise plot are rms voltages, not mean squares.
noise v(loadp, loadn) vsense_source dec 20 1k 10g
setplot noise2
let input_rms_uv = 1e6*onoise_total/$stage_gain
let total_input_rms_uv = 1e6*inoise_total
echo "total_input_rms_uv = $&total_input_rms_uv"
echo "input_rms_uv = $&input_rms_uv"
.endc
.end
