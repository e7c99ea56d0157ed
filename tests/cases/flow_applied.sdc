###############################################################################
# Created by write_sdc
###############################################################################
current_design cal_seq
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk_cal -period 100.0000 [get_ports {clk_cal}]
set_clock_uncertainty -setup 0.5000 clk_cal
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
