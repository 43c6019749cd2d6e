Pegtrim output and total efficiency on the channel model
.include $ROOT/model/parameters_tt.inc
.include $ROOT/model/pegtrim_channel.sp
.include $ROOT/benches/logic_harness.sp
.include $ROOT/benches/channel_setup.sp

* load
.param iload=60u rload=50k
.param code={max(0,min(31,floor((iload-30u)/(65u/31)+0.5)))}
rload vout load_bottom {rload}
vloadmeter load_bottom sense 0

* 14 input cycles from 10 us after en
.param tstop={ten + 11.2u}
.tran 0.1n {tstop} 0 1n

.control
set num_threads=1
save v(vout) v(sense) i(vloadmeter) v(vin_pin) i(vinmeter) v(vdd) i(vvdd) v(done)
+ v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
run

* Check that calibration ended before en
let done_time = -1
meas tran done_time when v(done)=0.9 rise=1
if done_time <= 0 or done_time > 9.51e-6
  echo "error: done did not rise before en"
  quit 1
end
let done_us = (done_time - 0.51e-6) * 1e6
echo "done_us = $&done_us"

* Read the trim code that the search found
let trim_bits = (v(trim4) gt 0.9) * 16 + (v(trim3) gt 0.9) * 8 + (v(trim2) gt 0.9) * 4 + (v(trim1) gt 0.9) * 2 + (v(trim0) gt 0.9)
let trim_code = trim_bits[length(trim_bits) - 1]
echo "trim_code = $&trim_code"

* Write the efficiency waveforms
let iin = i(vinmeter)
let ivdd = -i(vvdd)
let programmed = 0 * time + iprog
wrdata efficiency.txt v(vout) v(sense) i(vloadmeter) v(vin_pin) iin v(vdd) ivdd programmed
.endc
.end
