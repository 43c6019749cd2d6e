Pegtrim output and total efficiency
.include $ROOT/cells/pegtrim_channel.sp
.include $ROOT/benches/logic_harness.sp
.include $ROOT/benches/channel_setup.sp

* load
.param iload=95u rload=30k
.param code={max(0,min(31,floor((iload-30u)/(65u/31)+0.5)))}
rload vout load_bottom {rload}
vloadmeter load_bottom sense 0

* 14 input cycles from 10 us after en
.param tstop={ten + 11.2u}
.tran 0.1n {tstop} 0 0.5n

.control
set num_threads=1
save v(vout) v(sense) i(vloadmeter) v(vin_pin) i(vinmeter) v(vdd) i(vvdd)
run
let iin = i(vinmeter)
let ivdd = -i(vvdd)
let programmed = 0 * time + iprog
wrdata efficiency.txt v(vout) v(sense) i(vloadmeter) v(vin_pin) iin v(vdd) ivdd programmed
.endc
.end
