source /opt/signoff/sdc.tcl

set period 20.0
set asynchronous_inputs [get_ports {comp rst}]

# CLOCK
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# PORT DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ASYNCHRONOUS INPUTS
# comp and rst have no phase relation to clk and reach only the
# synchronisers (comp the first flop's data, rst both flops' presets). Their
# paths keep a 2 ns bound without clock latency, so the route into the first
# stage stays short, and hold and removal are not checked.
set_input_delay 0.0 -clock clk $asynchronous_inputs
set_max_delay 2.0 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# OUTPUTS
# The count bus is captured by a later register on this clock and the flags
# drive analog buffers beside the block, so a fifth of the period is left
# outside for wiring and buffers, and the minimum of zero keeps a hold check.
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max [expr {0.2 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
