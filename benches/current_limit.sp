Current limit of the switch at a low output

.param vout_hold=1.25
.param period=73.746n

* supplies and bias
vvdd vdd 0 {vdd}
iref 0 nbias 10u
xbias nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=2 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* half-wave input behind 50 ohm
bsrc src 0 v=max(0, {vin_peak}*sin(2*pi*13.56e6*time))
rsrc src vin 50

* output held at its lowest operating point
vvout vout 0 {vout_hold}

* enable and demand high through kit buffers
vact active_in 0 {vdd}
xbufa active_in 0 0 vdd vdd active sky130_fd_sc_hd__buf_1
xbufd active_in 0 0 vdd vdd demand sky130_fd_sc_hd__buf_1

* power path, with meters in the driver's vin and vmax leads
vsw vout switch_out 0
xsw vin switch_out gate vmax 0 rect_switch
vdrvin vin driver_vin 0
vdrvmax vmax driver_vmax 0
xdrv active demand window gate driver_vin driver_vmax nbias vdd 0 gate_driver
xcmp vin vout vmax window nbias 0 crossing_comparator

.save v(vin) v(vout) v(gate) v(vmax) i(vsw) i(vdrvin) i(vdrvmax)

.control
set num_threads=1
option method=gear
tran 10p 300n 0 20p

* peak switch current and the driver's charge per cycle, fourth cycle
let switch_current = -i(vsw)
meas tran i_peak max switch_current from=221.24n to=294.98n
meas tran q_driver_vin integ i(vdrvin) from=221.24n to=294.98n
meas tran q_driver_vmax integ i(vdrvmax) from=221.24n to=294.98n
meas tran q_switch integ switch_current from=221.24n to=294.98n
let i_peak_ma = i_peak * 1e3
let q_driver_vin_pc = q_driver_vin * 1e12
let q_driver_vmax_pc = q_driver_vmax * 1e12
let q_switch_pc = q_switch * 1e12
echo "i_peak_ma = $&i_peak_ma"
echo "q_driver_vin_pc = $&q_driver_vin_pc"
echo "q_driver_vmax_pc = $&q_driver_vmax_pc"
echo "q_switch_pc = $&q_switch_pc"
.endc

.end
