Pegtrim load step, 50 uA into 30 kOhm then 70 kOhm after a 1 us gap
.include $ROOT/cells/pegtrim_channel.sp
.include $ROOT/benches/logic_harness.sp
.include $ROOT/benches/channel_setup.sp

.param iload=50u tgap={ten + 8u}
.param code={max(0,min(31,floor((iload-30u)/(65u/31)+0.5)))}

* load: 70 kOhm, with 52.5 kOhm beside it (30 kOhm in all) until mid-gap
rload vout load_bottom 70k
rextra vout extra_top 52.5k
sextra extra_top load_bottom load_select 0 load_switch
.model load_switch sw vt=0.5 vh=0.1 ron=1 roff=1t
vselect load_select 0 pwl(0 1 {tgap + gap / 2} 1 {tgap + gap / 2 + 1n} 0)
vloadmeter load_bottom sense 0

* 10 us after the gap
.param tstop={tgap + gap + 10.05u}
.tran 0.1n {tstop} 0 0.5n

.control
set num_threads=1
save v(sense) v(vout) i(vloadmeter)
run
let programmed = 0 * time + iprog
wrdata step.txt v(sense) v(vout) i(vloadmeter) programmed
.endc
.end
