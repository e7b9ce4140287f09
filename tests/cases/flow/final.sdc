###############################################################################
# Created by write_sdc
###############################################################################
current_design bohrix_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 235.0000 [get_ports {clk}]
set_clock_transition 1.0000 [get_clocks {clk}]
set_clock_uncertainty -setup 0.2000 clk
set_clock_uncertainty -hold 0.0500 clk
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -add_delay [get_ports {cal}]
set_input_delay 117.5000 -clock [get_clocks {clk}] -min -add_delay [get_ports {comp}]
set_input_delay 132.5000 -clock [get_clocks {clk}] -max -add_delay [get_ports {comp}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -add_delay [get_ports {pd}]
set_multicycle_path -setup\
    -to [list [get_ports {fbit}]\
           [get_ports {forced}]] 0
set_max_delay -ignore_clock_latency\
    -from [list [get_ports {cal}]\
           [get_ports {pd}]\
           [get_ports {rst_n}]\
           [get_ports {start}]] 10.0000
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0100 [get_ports {fbit}]
set_input_transition 1.0000 [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
