* Pegtrim channel, Verilog-A model

* The compiled model (build/model/pegtrim_channel.osdi, make model) must be loaded
* before this file is parsed, and the model_ parameters must be defined, for
* example by model/parameters_tt.inc.

.subckt pegtrim_channel vin vout sense vref iref vdd vss en stim
+ code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0 cal done demand

nchannel vin vout sense vref iref vdd vss en stim code4 code3 code2 code1 code0
+ trim4 trim3 trim2 trim1 trim0 cal done demand channel_model

.model channel_model pegtrim_channel_model
+ ron={model_ron} ilim={model_ilim}
+ t_win_on={model_t_win_on} t_win_off={model_t_win_off}
+ t_cmp={model_t_cmp} tau_amp={model_tau_amp} v_lin={model_v_lin}
+ offset={model_offset} trim_step={model_trim_step} hyst={model_hyst}
+ c_ff={model_c_ff} r_ff={model_r_ff} c_pair={model_c_pair}
+ t_drv_on={model_t_drv_on} t_drv_off={model_t_drv_off}
+ i_zero={model_i_zero} i_step={model_i_step} v_knee={model_v_knee} c_sense={model_c_sense}
+ c_out={model_c_out}
+ i_vdd={model_i_vdd} q_drv={model_q_drv} i_vin={model_i_vin} vin_on={model_vin_on} vin_peak={vin_peak}

* estimated wire loads, as in the transistor channel
cwsense sense vss 20f
cwvout vout vss 30f
cwvin vin vss 30f
.ends pegtrim_channel
