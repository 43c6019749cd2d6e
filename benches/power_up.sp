Pegtrim cold start: vmax, junction bias and device voltages
.include $ROOT/cells/pegtrim_channel.sp
.include $ROOT/benches/logic_harness.sp
.include $ROOT/benches/channel_setup.sp

* load, 95 uA into 30 kOhm unless a run sets another point
.param iload=95u rload=30k
.param code={max(0,min(31,floor((iload-30u)/(65u/31)+0.5)))}
rload vout load_bottom {rload}
vloadmeter load_bottom sense 0

* 4 us of regulation after en
.tran 0.1n {ten + 4u} 0 0.5n

.control
set num_threads=1
run
write power_up.raw
.endc
.end
