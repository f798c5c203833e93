###############################################################################
# Created by write_sdc
###############################################################################
current_design encoder
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 4.0000 [get_ports {clk}]
set_clock_transition 0.0500 [get_clocks {clk}]
set_clock_uncertainty -setup 0.1000 clk
set_clock_uncertainty -hold 0.0500 clk
set_propagated_clock [get_clocks {clk}]
set_input_delay 2.5000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {sample[9]$_DFF_PN0_/CLK}] [get_ports {t[0]}]
set_output_delay 1.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {sample[9]$_DFF_PN0_/CLK}] [get_ports {d[0]}]
set_timing_derate -early 0.9700
set_timing_derate -late 1.0500
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0200 [get_ports {d[0]}]
