* Calibration logic harness

* trim_cal through d_cosim, with kit buffers at both edges. clk and pgood
* arrive as analog nodes from the bench, and cmp is the channel's demand.
.subckt logic_harness clk pgood cmp trim4 trim3 trim2 trim1 trim0 cal done vdd vss

* buffer analog inputs into the bridges
xbclk clk vss vss vdd vdd clk_buf sky130_fd_sc_hd__buf_1
xbpgood pgood vss vss vdd vdd pgood_buf sky130_fd_sc_hd__buf_1
xbcmp cmp vss vss vdd vdd cmp_buf sky130_fd_sc_hd__buf_1

* bridges
aadc [clk_buf pgood_buf cmp_buf] [clk_d pgood_d cmp_d] to_logic
adac [trim4_d trim3_d trim2_d trim1_d trim0_d cal_d done_d]
+ [trim4_b trim3_b trim2_b trim1_b trim0_b cal_b done_b] from_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=100p t_fall=100p

* logic
alogic [clk_d pgood_d cmp_d] [trim4_d trim3_d trim2_d trim1_d trim0_d cal_d done_d] trim_cal_model
.model trim_cal_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_cal"]

* drive the channel's logic inputs
xbtrim4 trim4_b vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_1
xbtrim3 trim3_b vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_1
xbtrim2 trim2_b vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_1
xbtrim1 trim1_b vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_1
xbtrim0 trim0_b vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_1
xbcal cal_b vss vss vdd vdd cal sky130_fd_sc_hd__buf_1
xbdone done_b vss vss vdd vdd done sky130_fd_sc_hd__buf_1
.ends logic_harness
