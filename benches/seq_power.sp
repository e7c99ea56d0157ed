* cal_seq on kit cells: supply current of one calibration and of retention (filled in by seq_power.tcl)

.include @header@
.include @netlist@

* supplies: vdd feeds the sequencer alone, vio the macro's buffers around it
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 0.5
Vvio vio_src 0 {vdd}
Rvio vio_src vio 0.5

* Calibration clock at 10 MHz, reset, one wake and the comparator pair of a nominal die (lo high,
* hi low), each through 50 Ohm with 300 ps edges into the macro's input buffer. The wake falls
* between two clock edges.
.param t_edge=300p t_reset=230n t_wake=@t_wake@
Vclk_cal clk_cal_src 0 PULSE(0 {vdd} 25n {t_edge} {t_edge} {50n - t_edge} 100n)
Vrst_n rst_n_src 0 PWL(0 0 {t_reset} 0 {t_reset + t_edge} {vdd})
Vwake wake_src 0 PWL(0 0 {t_wake} 0 {t_wake + t_edge} {vdd} {t_wake + 200n} {vdd} {t_wake + 200n + t_edge} 0)
Vlo lo_src 0 {vdd}
Vhi hi_src 0 0
Rclk_cal clk_cal_src clk_cal_in 50
Rrst_n rst_n_src rst_n_in 50
Rwake wake_src wake_in 50
Rlo lo_src lo_in 50
Rhi hi_src hi_in 50
Xin_clk clk_cal_in 0 0 vio vio clk_cal sky130_fd_sc_hd__buf_2
Xin_rst rst_n_in 0 0 vio vio rst_n sky130_fd_sc_hd__buf_2
Xin_wake wake_in 0 0 vio vio wake sky130_fd_sc_hd__buf_2
Xin_lo lo_in 0 0 vio vio lo sky130_fd_sc_hd__buf_2
Xin_hi hi_in 0 0 vio vio hi sky130_fd_sc_hd__buf_2

Xseq @ports@ cal_seq

* next stages as in the macro: kit buffers and about 100 um of route after each
Xout_cmp_en cmp_en 0 0 vio vio cmp_en_l sky130_fd_sc_hd__buf_2
Xout_cmp_clr cmp_clr 0 0 vio vio cmp_clr_l sky130_fd_sc_hd__buf_2
Xout_int_rst int_rst 0 0 vio vio int_rst_l sky130_fd_sc_hd__buf_2
Xout_en_rep en_rep 0 0 vio vio en_rep_l sky130_fd_sc_hd__buf_2
Xout_fbb fbb 0 0 vio vio fbb_l sky130_fd_sc_hd__buf_2
Xout_zbb zbb 0 0 vio vio zbb_l sky130_fd_sc_hd__buf_2
Xout_rbb rbb 0 0 vio vio rbb_l sky130_fd_sc_hd__buf_2
Xout_bin1 bin1 0 0 vio vio bin1_l sky130_fd_sc_hd__buf_4
Xout_bin0 bin0 0 0 vio vio bin0_l sky130_fd_sc_hd__buf_4
Xout_ready ready 0 0 vio vio ready_l sky130_fd_sc_hd__buf_4
Cw_cmp_en cmp_en_l 0 15f
Cw_cmp_clr cmp_clr_l 0 15f
Cw_int_rst int_rst_l 0 15f
Cw_en_rep en_rep_l 0 15f
Cw_fbb fbb_l 0 15f
Cw_zbb zbb_l 0 15f
Cw_rbb rbb_l 0 15f
Cw_bin1 bin1_l 0 15f
Cw_bin0 bin0_l 0 15f
Cw_ready ready_l 0 30f

* KLU halves the run. Device bypass and a relative tolerance of 3e-3, which the whole-macro bench
* uses, are left out: the kit's cell netlists carry no junction areas, and with either option a
* flop lost a cycle or its data. The step is held to 10 ns between edges.
.options klu

.control
set num_threads=1
save v(ready) v(bin0) v(bin1) v(zbb) v(vdd_src) i(vvdd)
tran 0.5n @t_stop@ 0 10n

let half = 0.5 * v(vdd_src)[0]

* Ready is low from reset on, so its first rise ends the calibration. It must come at least 40
* cycles (the window alone) after the wake, and leave room for the retention average.
let t_ready = -1
meas tran t_ready when v(ready)=$&half rise=1 from=@t_wake@
if t_ready < 0
  echo "seq_power: ready never rose"
  quit 1
end
let t_ret = t_ready + 100n
let t_ret_end = t_ret + 500n
if t_ready - @t_wake@ < 4u
  echo "seq_power: ready rose $&t_ready s, too soon after the wake"
  quit 1
end
if t_ret_end > @t_stop@
  echo "seq_power: ready rose $&t_ready s, too late for the retention window"
  quit 1
end

* nominal die: bin 00, ZBB
let zbb_end = -1
let bin0_end = 10
let bin1_end = 10
meas tran zbb_end find v(zbb) at=$&t_ret_end
meas tran bin0_end find v(bin0) at=$&t_ret_end
meas tran bin1_end find v(bin1) at=$&t_ret_end
if zbb_end < half
  echo "seq_power: zbb low after a nominal die"
  quit 1
end
if bin0_end > half or bin1_end > half
  echo "seq_power: bin not 00 after a nominal die"
  quit 1
end

* averages: wake to ready, then 0.5 us of retention once the gate has closed
let i_cal = 1
let i_ret = 1
meas tran i_cal avg i(vvdd) from=@t_wake@ to=$&t_ready
meas tran i_ret avg i(vvdd) from=$&t_ret to=$&t_ret_end
if i_cal >= 0 or i_ret >= 0
  echo "seq_power: supply current not measured"
  quit 1
end
let seq_i_cal_ua = -1e6 * i_cal
let seq_i_ret_ua = -1e6 * i_ret
echo "seq_i_cal_ua = $&seq_i_cal_ua"
echo "seq_i_ret_ua = $&seq_i_ret_ua"
echo "ready_rise_s = $&t_ready"
quit 0
.endc

.end
