Pegtrim channel, 95 uA into 30 kOhm from a cold start
.include $ROOT/cells/pegtrim_channel.sp
.include $ROOT/benches/logic_harness.sp
.include $ROOT/benches/channel_setup.sp

* load
.param iload=95u rload=30k
.param code={max(0,min(31,floor((iload-30u)/(65u/31)+0.5)))}
rload vout load_bottom {rload}
vloadmeter load_bottom sense 0

.param tstop={ten + 15.05u}
.tran 0.1n {tstop} 0 0.5n

.control
set num_threads=1
save v(sense) v(vout) i(vvdd) v(done) i(vloadmeter)
run
let ivdd = -i(vvdd)
let programmed = 0 * time + iprog
wrdata channel.txt v(sense) ivdd v(vout) i(vloadmeter) programmed
meas tran done_time when v(done)=0.9 rise=1
let done_us = (done_time - 0.51e-6) * 1e6
echo "done_us = $&done_us"
.endc
.end
