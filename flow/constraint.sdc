current_design sar_sequencer

set period 1000.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty 0.2 [get_clocks clk]

# the flow sources this file again once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# The requests, COMP and RST_N change at any time and MARGIN is static, so
# their paths get a bound instead of a clock, and no hold check.
set bound [expr {0.05 * $period}]
set asynchronous [get_ports {RST_N WAKE_CAL TEST COMP MARGIN[*]}]
set_max_delay $bound -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# the outputs drive the analog switches and the tester pin, which have no clock
set_max_delay $bound -ignore_clock_latency -to [all_outputs]
