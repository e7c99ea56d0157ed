# cal_seq constraints: clk_cal at 10 MHz, wake and rst_n from the system, lo and hi from the comparators

# calibration clock
create_clock -name clk_cal -period 100 [get_ports clk_cal]
set_clock_uncertainty -setup 0.5 [get_clocks clk_cal]
set_clock_uncertainty -hold 0.1 [get_clocks clk_cal]

# The rising edge of wake clocks the request count, so wake is a clock of its own. Its period
# bounds only the count's own next-value loop, because nothing else sits on wake, and 100 ns is
# far above that loop's delay.
create_clock -name wake -period 100 [get_ports wake]
set_clock_uncertainty -setup 0.5 [get_clocks wake]
set_clock_uncertainty -hold 0.1 [get_clocks wake]

# on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drivers and loads
# Every input arrives through one of the macro's kit buffers, and every output drives a kit
# buffer (buf_2, or buf_4 for ready and bin) ahead of the monitor, the bias switches or the pin,
# placed next to the sequencer: 2 to 3 fF of pin and about 100 um of route.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.015 [all_outputs]

# clock gate
# The kit gate (clock_gate, dlclkp_1) needs no constraint of its own. Its enable is checked by the
# cell's own setup and hold against clk_cal, and the tree is built behind it. The part of the
# enable that comes from wake is one of the crossings below.

# comparator latches
# lo and hi change only after cmp_clr or cmp_en rises, and both leave on a clk_cal edge, so they
# are timed as inputs of clk_cal. The StrongARMs resolve within 40 ns at ss, -40 C, 1.62 V and the
# latch and buffers add a few more, so the pair is valid 50 ns after the edge that strobes it.
set_input_delay -clock clk_cal -max 50 [get_ports {lo hi}]
set_input_delay -clock clk_cal -min 1 [get_ports {lo hi}]

# monitor, bias switches and system
set_output_delay -clock clk_cal -max 50 [all_outputs]
set_output_delay -clock clk_cal -min 0 [all_outputs]

# rst_n
# The reset is asynchronous to both clocks. While rst_n is low the gate is closed (no request,
# state IDLE), and it stays closed after the release until the first wake, which the system
# raises only after rst_n. No gated edge can come near the release, so removal is not checked;
# the reset must still reach every flop within 10 ns.
set_input_delay -clock clk_cal 0 [get_ports rst_n]
set_max_delay 10 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# wake crossings
# The request on wake feeds exactly three kinds of path into clk_cal: the enable of the kit clock
# gate, the first synchroniser stage and the compare that pulls ready low. All are asynchronous by
# design (the synchroniser resolves the second, the gate's latch is transparent while clk_cal is
# low, and ready may fall at any time), so they keep a bound of 10 ns and no hold check.
set_max_delay 10 -ignore_clock_latency -from [get_clocks wake] -to [get_clocks clk_cal]
set_false_path -hold -from [get_clocks wake] -to [get_clocks clk_cal]

# The bound to ready is checked against its clk_cal output delay as well, so it is 50 ns longer
# here. The fall of ready still has 10 ns from the request.
set_max_delay 60 -ignore_clock_latency -from [get_clocks wake] -to [get_ports ready]
