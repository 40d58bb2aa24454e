###############################################################################
# Created by write_sdc
###############################################################################
current_design trim_search
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 10.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.2000 clk
set_clock_uncertainty -hold 0.0500 clk
set_propagated_clock [get_clocks {clk}]
set_max_delay -ignore_clock_latency\
    -from [get_ports {rst_n}] 5.0000
set_false_path -hold\
    -from [get_ports {rst_n}]
set_load -pin_load 0.0100 [get_ports {done}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {start}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
