* Pegtrim channel model parameters at tt

* switch
.param model_ron=340 model_ilim=5.4m

* crossing comparator
.param model_t_win_on=1.47n model_t_win_off=2.12n

* headroom comparator and trim
.param model_t_cmp=0.4n model_tau_amp=10n model_v_lin=4m model_offset=-2.8m model_trim_step=3.18m model_hyst=2.6m
.param model_c_ff=1p model_r_ff=40k model_c_pair=0.15p

* gate driver
.param model_t_drv_on=1.3n model_t_drv_off=0.30n

* sink
.param model_i_zero=30u model_i_step={65u / 31} model_v_knee=0.06 model_c_sense=0.11p

* output capacitor
.param model_c_out=100p

* supply currents
.param model_i_vdd=31.3u model_q_drv=0.27p model_i_vin=28.0u model_vin_on=0.8
