Output capacitor value

* Ramp the capacitor through 1 kOhm and divide the charge by the swing.
vsource drive 0 pwl(0 0 0.5u 0 2.5u 3 3u 3)
rsource drive top 1k
vmeter top cap_top 0
xcap cap_top 0 output_cap

.control
set num_threads=1
save v(top) i(vmeter)
tran 1n 3u
meas tran charge integ i(vmeter) from=0.4u to=2.9u
meas tran v_start find v(top) at=0.4u
meas tran v_end find v(top) at=2.9u
let capacitance_pf = 1e12 * charge / (v_end - v_start)
echo "capacitance_pf = $&capacitance_pf"
.endc
.end
