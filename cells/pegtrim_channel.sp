* Pegtrim channel top

.subckt pegtrim_channel vin vout sense vref iref vdd vss en stim
+ code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0 cal done demand

* power path
xswitch vin vout gate vmax vss rect_switch
xcap vout vss output_cap
xdriver active demand_core window gate vin vmax nbias vdd vss gate_driver
xcrossing vin vout vmax window nbias vss crossing_comparator

* headroom loop
xcomparator sense vout vref cal_core demand_core loadp loadn nbias vdd vss headroom_comparator
xtrim trim_core4 trim_core3 trim_core2 trim_core1 trim_core0 loadp loadn nbias vdd vss offset_trim
xsink sense iref nbias code_core4 code_core3 code_core2 code_core1 code_core0 sink_on vdd vss sink_dac

* enables: regulation and sink only after calibration
xactive en done vss vss vdd vdd active sky130_fd_sc_hd__and2_1
xsinkon stim done vss vss vdd vdd sink_on sky130_fd_sc_hd__and2_1

* logic inputs
xbufcal cal vss vss vdd vdd cal_core sky130_fd_sc_hd__buf_1
xbuftrim4 trim4 vss vss vdd vdd trim_core4 sky130_fd_sc_hd__buf_1
xbuftrim3 trim3 vss vss vdd vdd trim_core3 sky130_fd_sc_hd__buf_1
xbuftrim2 trim2 vss vss vdd vdd trim_core2 sky130_fd_sc_hd__buf_1
xbuftrim1 trim1 vss vss vdd vdd trim_core1 sky130_fd_sc_hd__buf_1
xbuftrim0 trim0 vss vss vdd vdd trim_core0 sky130_fd_sc_hd__buf_1
xbufcode4 code4 vss vss vdd vdd code_core4 sky130_fd_sc_hd__buf_1
xbufcode3 code3 vss vss vdd vdd code_core3 sky130_fd_sc_hd__buf_1
xbufcode2 code2 vss vss vdd vdd code_core2 sky130_fd_sc_hd__buf_1
xbufcode1 code1 vss vss vdd vdd code_core1 sky130_fd_sc_hd__buf_1
xbufcode0 code0 vss vss vdd vdd code_core0 sky130_fd_sc_hd__buf_1

* comparator output to the logic
xbufdemand demand_core vss vss vdd vdd demand sky130_fd_sc_hd__buf_1

* estimated wire loads
cwsense sense vss 20f
cwvout vout vss 30f
cwvin vin vss 30f
cwdemand demand_core vss 5f
cwactive active vss 3f
cwnbias nbias vss 10f
cwsinkon sink_on vss 3f
.ends pegtrim_channel
