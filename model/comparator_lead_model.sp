Headroom comparator of the channel model on a ramp of vout with sense held
.include $ROOT/model/parameters_tt.inc
.include $ROOT/model/pegtrim_channel.sp

.param trim=16
.param vref_level=0.35
.param rate=25e6

* The comparator alone: no output capacitor, switch and sink off
.param model_c_out=1p

* Supplies, reference and bias
vvdd vdd 0 {vdd}
vvref vref_drive 0 {vref_level}
rvref vref_drive vref 10k
iiref 0 iref 10u

* Sense held below the threshold, vout ramped above it, as in the transistor bench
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
