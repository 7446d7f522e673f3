source /opt/signoff/sdc.tcl

# CLOCK
# clk_div is the reference divided by eight, 100 MHz at the top of the range. It is constrained 10 % faster.
create_clock -name clk_div -period 9.0 [get_ports clk_div]
set_clock_uncertainty -setup 0.2 [get_clocks clk_div]
set_clock_uncertainty -hold 0.05 [get_clocks clk_div]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk_div]
}

# ON-CHIP VARIATION
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# PORT GROUPS
set async_inputs [get_ports {cmp_hi cmp_lo in_win late7 late3 upper under edge_clk}]
set reset_input [get_ports rst_n]
set register_inputs [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set outputs [all_outputs]

# ELECTRICAL
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 $outputs

# REGISTER PORT
set outside [at_mean_arrival clk_div]
set_input_delay {*}$outside -max 3.0 $register_inputs
set_input_delay {*}$outside -min 0.3 $register_inputs
set_output_delay {*}$outside -max 2.5 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# ASYNCHRONOUS INPUTS
set_input_delay -clock clk_div 0.0 [concat $async_inputs $reset_input]

# The comparator, window, flag, region and edge inputs are sampled by two-flop synchronisers, so only the wire to
# the first stage is bounded, well inside one period.
set_max_delay 3.0 -ignore_clock_latency -from $async_inputs

# These inputs change at any time relative to clk_div, so no hold check applies to them.
set_false_path -hold -from $async_inputs

# rst_n is released through the reset synchroniser, so its recovery path gets the same bound as the other
# asynchronous inputs.
set_max_delay 3.0 -ignore_clock_latency -from $reset_input

# rst_n asserts at any time, so it has no removal check.
set_false_path -hold -from $reset_input
