# Trim search logic, 100 MHz from the production tester
source /opt/signoff/sdc.tcl

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# derate, at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set tester_inputs [get_ports {start count[*] count_valid expected[*] tolerance[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 2.0 $tester_inputs
set_input_delay {*}$outside -min 0.1 $tester_inputs
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# The tester releases rst_n with no relation to clk. Its spread to the registers is bounded here,
# and removal is not checked because the release is not clocked.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
