Pegtrim pulse trains on the channel model
.include $ROOT/model/parameters_tt.inc
.include $ROOT/model/pegtrim_channel.sp
.include $ROOT/benches/logic_harness.sp
.include $ROOT/benches/channel_setup.sp

* first pulse, until the schedule changes code, load and stim
.param iload=50u code={max(0,min(31,floor((iload-30u)/(65u/31)+0.5)))}
.param tstop={ten + 20u}

* load in kOhm on a control node, so that the schedule can step it at each gap
vload_kohm load_kohm 0 30
bload vout load_bottom i = v(vout, load_bottom) / (1e3 * v(load_kohm))
vloadmeter load_bottom sense 0

.tran 0.1n {tstop} 0 1n

.control
set num_threads=1
save v(sense) v(vout) i(vloadmeter)
* pulse schedule
run
wrdata trains.txt v(sense) v(vout) i(vloadmeter)
.endc
.end
