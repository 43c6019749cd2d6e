# trim_cal constraints

set period 500.0

# bench clock, 2 MHz with 1 ns edges
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_input_transition 1.0 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports to the analog blocks
set analog_inputs [get_ports {pgood cmp}]
set analog_outputs [get_ports {trim* cal done}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X $analog_inputs
set_load 0.01 $analog_outputs

# Count port budgets from the mean clock arrival at the registers, so that they still hold
# once the tree is built. The flow reads this file again after clock tree synthesis.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# budgets of a fifth of the period
set_input_delay {*}$outside 100.0 $analog_inputs
set_output_delay {*}$outside -max 100.0 $analog_outputs
set_output_delay {*}$outside -min 0.0 $analog_outputs

# pgood and cmp are asynchronous to clk and each enters a two-flop synchroniser, so only
# their setup and recovery budgets are timed.
set_false_path -hold -from $analog_inputs
