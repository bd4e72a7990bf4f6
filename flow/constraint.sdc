current_design autreg_trim

create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# 5% derate on cells and nets, clock and data
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs change after the rising edge, where the comparator latches decision, and every register
# takes them on the falling edge. 10 ns of that half period is left to the outside, and outputs
# get the same 10 ns ahead of the next rising edge. Once the tree is built the delays count from
# its mean arrival.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 10.0 $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max 10.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
