# CLOCKS
create_clock -name clk -period 10.0 [get_ports clk]

# fb reaches 246 MHz during a band search (band 0 at the fast corner, N = 24), so its domain is timed at 250 MHz
create_clock -name fb -period 4.0 [get_ports fb]

# wide clocks the catcher flop of the lock detector with a pulse at most once a reference cycle
create_clock -name wide -period 10.0 [get_ports wide]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set register_inputs [get_ports {reg_write reg_addr[*] reg_wdata[*]}]
set level_inputs [get_ports {rst_n vlow vhigh dutyi dutyq}]

set_input_delay {*}$outside -max 2.0 [concat $register_inputs $level_inputs]
set_input_delay {*}$outside -min 0.1 [concat $register_inputs $level_inputs]
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# The level inputs and rst_n are asynchronous and reach only synchronisers.
# They are bounded like the register inputs and have no hold check.
set_false_path -hold -from $level_inputs

# CROSSINGS
# clk, fb and wide are asynchronous to each other. Every crossing is bounded by one
# feedback period, which keeps the bits of the Gray count and of the count value within
# one cycle of the receiving clock, and has no hold check.
foreach {launch capture} {clk fb  fb clk  wide clk  clk wide  wide fb  fb wide} {
  set_max_delay 4.0 -ignore_clock_latency -from [get_clocks $launch] -to [get_clocks $capture]
  set_false_path -hold -from [get_clocks $launch] -to [get_clocks $capture]
}
