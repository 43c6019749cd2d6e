// Pegtrim channel behavioural model

`include "constants.vams"
`include "disciplines.vams"

module pegtrim_channel_model(vin, vout, sense, vref, iref, vdd, vss, en, stim,
                             code4, code3, code2, code1, code0,
                             trim4, trim3, trim2, trim1, trim0, cal, done, demand);

    inout vin, vout, sense, vref, iref, vdd, vss, en, stim;
    inout code4, code3, code2, code1, code0;
    inout trim4, trim3, trim2, trim1, trim0, cal, done, demand;
    electrical vin, vout, sense, vref, iref, vdd, vss, en, stim;
    electrical code4, code3, code2, code1, code0;
    electrical trim4, trim3, trim2, trim1, trim0, cal, done, demand;

    // internal states, each a voltage on its own node
    electrical sense_in;       // comparator input behind the feed-forward
    electrical compare_amp;    // headroom comparator's first stage, -1 to 1
    electrical compare_state;  // headroom comparator's output, 1 with demand high
    electrical window_state;   // crossing comparator, 1 while vin > vout
    electrical gate_state;     // gate path, 1 with the switch on
    electrical drive_rate;     // rate of the gate state, for the per-conduction vdd charge

    // switch
    parameter real ron = 340 from (0:inf);
    parameter real ilim = 5.4e-3 from (0:inf);

    // crossing comparator
    parameter real t_win_on = 1.47e-9 from (0:inf);
    parameter real t_win_off = 2.12e-9 from (0:inf);

    // headroom comparator and trim
    parameter real t_cmp = 0.4e-9 from (0:inf);
    parameter real tau_amp = 10e-9 from (0:inf);
    parameter real v_lin = 4e-3 from (0:inf);
    parameter real offset = -2.8e-3;
    parameter real trim_step = 3.18e-3 from (0:inf);
    parameter real hyst = 2.6e-3 from [0:inf);
    parameter real c_ff = 1.0e-12 from [0:inf);
    parameter real r_ff = 40e3 from (0:inf);
    parameter real c_pair = 0.15e-12 from (0:inf);

    // gate driver
    parameter real t_drv_on = 1.3e-9 from (0:inf);
    parameter real t_drv_off = 0.30e-9 from (0:inf);

    // sink
    parameter real i_zero = 30e-6 from [0:inf);
    parameter real i_step = 65e-6 / 31 from [0:inf);
    parameter real v_knee = 0.06 from (0:inf);
    parameter real c_sense = 0.11e-12 from [0:inf);
    parameter real r_iref = 125e3 from (0:inf);

    // output capacitor
    parameter real c_out = 100e-12 from (0:inf);

    // supply currents
    parameter real i_vdd = 31.3e-6 from [0:inf);
    parameter real q_drv = 0.27e-12 from [0:inf);
    parameter real vdd_on = 1.0 from (0:inf);
    parameter real i_vin = 28.0e-6 from [0:inf);
    parameter real vin_on = 0.8 from (0:1);
    parameter real vin_peak = 5.0 from (0:inf);

    // logic pins
    parameter real c_logic = 2e-15 from [0:inf);
    parameter real r_demand = 1e3 from (0:inf);

    // smoothing widths
    parameter real w_logic = 10e-3 from (0:inf);
    parameter real w_window = 5e-3 from (0:inf);
    parameter real w_amp = 0.02 from (0:inf);
    parameter real w_state = 0.02 from (0:inf);
    parameter real w_gate = 0.1 from (0:inf);

    // The states are 1 pF nodes, so their currents stay near a milliampere.
    localparam real c_state = 1e-12;
    localparam real g_rate = 1e-3;

    real half, en_on, stim_on, cal_on, done_on, active;
    real trim_code, sink_code;
    real threshold, difference, amp, compare_drive, compare_rate, compare_target, demand_on;
    real window_target, window_rising, tau_window, window_on;
    real gate_target, gate_rising, tau_gate, gate_on;
    real vin_duty;

    analog function real smooth_step;
        input x, width;
        real x, width;
        smooth_step = 0.5 * (1 + tanh(x / width));
    endfunction

    analog function real smooth_positive;
        input x, width;
        real x, width;
        smooth_positive = 0.5 * (x + sqrt(x * x + width * width));
    endfunction

    analog begin
        // read the logic inputs at vdd/2
        half = 0.5 * V(vdd, vss);
        en_on = smooth_step(V(en, vss) - half, w_logic);
        stim_on = smooth_step(V(stim, vss) - half, w_logic);
        cal_on = smooth_step(V(cal, vss) - half, w_logic);
        done_on = smooth_step(V(done, vss) - half, w_logic);
        active = en_on * done_on;
        trim_code = 16 * smooth_step(V(trim4, vss) - half, w_logic)
                  + 8 * smooth_step(V(trim3, vss) - half, w_logic)
                  + 4 * smooth_step(V(trim2, vss) - half, w_logic)
                  + 2 * smooth_step(V(trim1, vss) - half, w_logic)
                  + smooth_step(V(trim0, vss) - half, w_logic);
        sink_code = 16 * smooth_step(V(code4, vss) - half, w_logic)
                  + 8 * smooth_step(V(code3, vss) - half, w_logic)
                  + 4 * smooth_step(V(code2, vss) - half, w_logic)
                  + 2 * smooth_step(V(code1, vss) - half, w_logic)
                  + smooth_step(V(code0, vss) - half, w_logic);

        // load the logic inputs
        I(en, vss) <+ c_logic * ddt(V(en, vss));
        I(stim, vss) <+ c_logic * ddt(V(stim, vss));
        I(cal, vss) <+ c_logic * ddt(V(cal, vss));
        I(done, vss) <+ c_logic * ddt(V(done, vss));
        I(trim4, vss) <+ c_logic * ddt(V(trim4, vss));
        I(trim3, vss) <+ c_logic * ddt(V(trim3, vss));
        I(trim2, vss) <+ c_logic * ddt(V(trim2, vss));
        I(trim1, vss) <+ c_logic * ddt(V(trim1, vss));
        I(trim0, vss) <+ c_logic * ddt(V(trim0, vss));
        I(code4, vss) <+ c_logic * ddt(V(code4, vss));
        I(code3, vss) <+ c_logic * ddt(V(code3, vss));
        I(code2, vss) <+ c_logic * ddt(V(code2, vss));
        I(code1, vss) <+ c_logic * ddt(V(code1, vss));
        I(code0, vss) <+ c_logic * ddt(V(code0, vss));

        // feed vout forward to the comparator input
        // While cal is high the pass device is off and the input is tied to vref.
        I(vout, sense_in) <+ c_ff * ddt(V(vout, sense_in));
        I(sense_in, vss) <+ c_pair * ddt(V(sense_in, vss));
        I(sense, sense_in) <+ (1 - cal_on) * V(sense, sense_in) / r_ff;
        I(sense_in, vss) <+ cal_on * (V(sense_in, vss) - V(vref, vss)) / (0.1 * r_ff);

        // headroom comparator with hysteresis from its own output
        demand_on = smooth_step(V(compare_state, vss) - 0.5, w_state);
        threshold = V(vref, vss) + offset + (trim_code - 15.5) * trim_step + hyst * (demand_on - 0.5);
        difference = threshold - V(sense_in, vss);

        // first stage: a pole of tau_amp with a gain of 1/v_lin, clamped at -1 and 1
        // The last factor stops the state at the clamp that the input drives it to, so a
        // fast crossing must first slew it back, which sets the delay against the ramp rate.
        amp = V(compare_amp, vss);
        compare_drive = difference / v_lin - amp;
        compare_rate = compare_drive / tau_amp * (1 - amp * tanh(compare_drive / w_amp));
        I(compare_amp, vss) <+ c_state * ddt(amp);
        I(compare_amp, vss) <+ -c_state * compare_rate;

        // output stage: a fixed delay of t_cmp
        compare_target = smooth_step(amp, w_amp);
        I(compare_state, vss) <+ c_state * ddt(V(compare_state, vss));
        I(compare_state, vss) <+ c_state * (V(compare_state, vss) - compare_target) * `M_LN2 / t_cmp;

        // drive demand to the logic
        I(demand, vss) <+ (V(demand, vss) - demand_on * V(vdd, vss)) / r_demand;

        // crossing comparator
        window_target = smooth_step(V(vin, vout), w_window);
        window_rising = smooth_step(window_target - V(window_state, vss), w_state);
        tau_window = (t_win_off + (t_win_on - t_win_off) * window_rising) / `M_LN2;
        I(window_state, vss) <+ c_state * ddt(V(window_state, vss));
        I(window_state, vss) <+ c_state * (V(window_state, vss) - window_target) / tau_window;
        window_on = smooth_step(V(window_state, vss) - 0.5, w_state);

        // gate path
        gate_target = active * demand_on * window_on;
        gate_rising = smooth_step(gate_target - V(gate_state, vss), w_state);
        tau_gate = (t_drv_off + (t_drv_on - t_drv_off) * gate_rising) / `M_LN2;
        I(gate_state, vss) <+ c_state * ddt(V(gate_state, vss));
        I(gate_state, vss) <+ c_state * (V(gate_state, vss) - gate_target) / tau_gate;
        gate_on = smooth_step(V(gate_state, vss) - 0.5, w_gate);

        // switch, limited in either direction
        I(vin, vout) <+ gate_on * ilim * tanh(V(vin, vout) / (ron * ilim));

        // output capacitor
        I(vout, vss) <+ c_out * ddt(V(vout, vss));

        // sink
        I(sense, vss) <+ stim_on * done_on * (i_zero + sink_code * i_step) * tanh(V(sense, vss) / v_knee);
        I(sense, vss) <+ c_sense * ddt(V(sense, vss));

        // terminate the reference current near the diode's gate voltage
        I(iref, vss) <+ V(iref, vss) / r_iref;

        // control current, and a charge from vdd at every turn-on of the gate
        // drive_rate reads 1 V for every mA of that charge current.
        I(drive_rate, vss) <+ g_rate * V(drive_rate, vss);
        I(drive_rate, vss) <+ -q_drv * ddt(V(gate_state, vss));
        I(vdd, vss) <+ i_vdd * smooth_step(V(vdd, vss) - vdd_on, 0.05);
        I(vdd, vss) <+ g_rate * smooth_positive(V(drive_rate, vss), 1e-3);

        // input overhead near the input peak, scaled to its mean over a half-wave
        // The transistor channel draws it at a mean vin of 4.9 V (tt) from the peak latch and
        // the vmax keeper, so drawing it over the whole half-wave would read the input power low.
        vin_duty = 0.5 - asin(vin_on) / `M_PI;
        I(vin, vss) <+ i_vin / vin_duty * smooth_step(V(vin, vss) - vin_on * vin_peak, 0.05);
    end

endmodule
