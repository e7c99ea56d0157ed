* abb: leakage monitor, calibration sequencer and body-bias driver, the macro's bias loop

.subckt abb vdd vss vneg vbbref iref vgrep vssrep clk_cal rst_n wake ready bin0 bin1 vpw

* leakage monitor
Xmon vgrep vssrep iref en_rep int_rst cmp_clr cmp_en lo hi iota vdd vss lmon_core

* body-bias driver
Xbbd vbbref rbb zbb fbb iota vpw vpw vdd vneg vss bbdrv

* sequencer inputs
Xin_clk clk_cal vss vss vdd vdd clk_cal_buf sky130_fd_sc_hd__buf_2
Xin_rst rst_n vss vss vdd vdd rst_n_buf sky130_fd_sc_hd__buf_2
Xin_wake wake vss vss vdd vdd wake_buf sky130_fd_sc_hd__buf_2
Xin_lo lo vss vss vdd vdd lo_buf sky130_fd_sc_hd__buf_2
Xin_hi hi vss vss vdd vdd hi_buf sky130_fd_sc_hd__buf_2

* Sequencer in Icarus. The bridges see only kit buffers on both sides, and their delays are set,
* since XSPICE defaults to 1 ns. The input bridge has one threshold: a sample between two
* thresholds reaches Verilog as x, and 0-x-1 is two rising edges.
.model seq_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)
.model cal_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_seq.vvp"]
Aseq_in [hi_buf lo_buf wake_buf rst_n_buf clk_cal_buf] [dhi dlo dwake drst_n dclk_cal] seq_in
Aseq [dhi dlo dwake drst_n dclk_cal]
+ [dcmp_en dcmp_clr dint_rst den_rep dfbb dzbb drbb dbin1 dbin0 dready] cal_seq
Aseq_out [dcmp_en dcmp_clr dint_rst den_rep dfbb dzbb drbb dbin1 dbin0 dready]
+ [cmp_en_l cmp_clr_l int_rst_l en_rep_l fbb_l zbb_l rbb_l bin1_l bin0_l ready_l] seq_out

* sequencer outputs
Xout_cmp_en cmp_en_l vss vss vdd vdd cmp_en sky130_fd_sc_hd__buf_2
Xout_cmp_clr cmp_clr_l vss vss vdd vdd cmp_clr sky130_fd_sc_hd__buf_2
Xout_int_rst int_rst_l vss vss vdd vdd int_rst sky130_fd_sc_hd__buf_2
Xout_en_rep en_rep_l vss vss vdd vdd en_rep sky130_fd_sc_hd__buf_2
Xout_fbb fbb_l vss vss vdd vdd fbb sky130_fd_sc_hd__buf_2
Xout_zbb zbb_l vss vss vdd vdd zbb sky130_fd_sc_hd__buf_2
Xout_rbb rbb_l vss vss vdd vdd rbb sky130_fd_sc_hd__buf_2
Xout_bin1 bin1_l vss vss vdd vdd bin1 sky130_fd_sc_hd__buf_4
Xout_bin0 bin0_l vss vss vdd vdd bin0 sky130_fd_sc_hd__buf_4
Xout_ready ready_l vss vss vdd vdd ready sky130_fd_sc_hd__buf_4

* wire estimates, about 100 um of route each
Cw_cmp_en cmp_en vss 15f
Cw_cmp_clr cmp_clr vss 15f
Cw_int_rst int_rst vss 15f
Cw_en_rep en_rep vss 15f
Cw_fbb fbb vss 15f
Cw_zbb zbb vss 15f
Cw_rbb rbb vss 15f
Cw_ready ready vss 30f
Cw_iota iota vss 15f
Cw_vpw vpw vss 20f

.ends
