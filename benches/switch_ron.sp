On-resistance of the rectifier switch at Vsg 3.5 V

.param vin_level=4.5
.param vsg=3.5
.param vds=0.1

* Input behind the 50 ohm source
vin_source vin_drive 0 {vin_level}
rin vin_drive vin 50

* Gate and n-well from the driver's supply, through the resistance of its last stage
vgate_source gate_drive 0 {vin_level-vsg}
rgate gate_drive gate 1k
vmax_source vmax_drive 0 {vin_level}
rmax vmax_drive vmax 100

* Output held just below the input, as the output capacitor holds it within one cycle
vout_source vout 0 {vin_level-vds}

xswitch vin vout gate vmax 0 rect_switch

.control
set num_threads=1
save v(vin) v(vout) v(gate) i(vout_source)
tran 1n 2u 0 10n

* Read the settled point at the end
meas tran v_in find v(vin) at=1.99u
meas tran v_gate find v(gate) at=1.99u
meas tran v_out find v(vout) at=1.99u
meas tran i_out find i(vout_source) at=1.99u
if i_out <= 0
  echo "error: no current flows from vin to vout"
  quit 1
end
let ron_ohm = (v_in - v_out) / i_out
let vsg_v = v_in - v_gate
echo "ron_ohm = $&ron_ohm"
echo "vsg_v = $&vsg_v"
.endc

.end
