###############################################################################
# Created by write_sdc
###############################################################################
current_design notar_core
create_clock -name clk -period 1600.0000 [get_ports {clk}]
set_clock_uncertainty -setup 20.0000 clk
set_clock_uncertainty -hold 10.0000 clk
set_load -pin_load 5.0000 [get_ports {pslverr}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
