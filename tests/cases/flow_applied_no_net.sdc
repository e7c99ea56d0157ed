create_clock -name clk_cal -period 100.0000 [get_ports {clk_cal}]
set_timing_derate -cell_delay -early 0.9500
set_timing_derate -cell_delay -late 1.0500
