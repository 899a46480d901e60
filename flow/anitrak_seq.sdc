# anitrak_seq constraints
create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# input drive
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]

# asynchronous inputs
# test_en and rst_n reach only the synchronisers, whose first stage may go
# metastable by design, so their hold and removal checks are dropped. A bound
# of one period keeps their paths timed.
set async_inputs [get_ports {test_en rst_n}]
set_input_delay 0 -clock clk $async_inputs
set_max_delay 50 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# core outputs
# The clock generator takes clk from the pin, not from our tree, and its
# track phase starts at the rising edge. freeze and tst are timed against
# that ideal edge with 5 ns left for the core's gate, so freeze settles
# while clk is low. The 50 fF load covers the test path's switches and the
# wire across the core.
set_output_delay -max 5 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_load 0.05 [all_outputs]
