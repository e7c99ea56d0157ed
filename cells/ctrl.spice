* access control: input flops, ready synchroniser and pulse timing

.subckt ctrl clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 rdy aq0 aq1 aq2 aq3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 pre_b wlen sae wen vdd vss

* clock buffer
Xckbuf clk vss vss vdd vdd ck sky130_fd_sc_hd__clkbuf_4

* ready synchroniser
* Both flops clear asynchronously on a falling rdy because clk is stopped during calibration.
* They are the only flops that rdy clears: ce is gated before its flop, so no access is
* captured once rdy is low, and an access already captured keeps wlen and wen to clk's fall.
Xsync1 ck rdy rdy vss vss vdd vdd sync1 sky130_fd_sc_hd__dfrtp_1
Xsync2 ck sync1 rdy vss vss vdd vdd sync2 sky130_fd_sc_hd__dfrtp_1

* input flops
Xcegate ce sync2 vss vss vdd vdd ceg sky130_fd_sc_hd__and2_1
Xflopce ck ceg vss vss vdd vdd ceq sky130_fd_sc_hd__dfxtp_1
Xflopwe ck we vss vss vdd vdd weq sky130_fd_sc_hd__dfxtp_1
Xflopa0 ck a0 vss vss vdd vdd aq0 sky130_fd_sc_hd__dfxtp_1
Xflopa1 ck a1 vss vss vdd vdd aq1 sky130_fd_sc_hd__dfxtp_1
Xflopa2 ck a2 vss vss vdd vdd aq2 sky130_fd_sc_hd__dfxtp_1
Xflopa3 ck a3 vss vss vdd vdd aq3 sky130_fd_sc_hd__dfxtp_1
Xflopd0 ck d0 vss vss vdd vdd dq0 sky130_fd_sc_hd__dfxtp_1
Xflopd1 ck d1 vss vss vdd vdd dq1 sky130_fd_sc_hd__dfxtp_1
Xflopd2 ck d2 vss vss vdd vdd dq2 sky130_fd_sc_hd__dfxtp_1
Xflopd3 ck d3 vss vss vdd vdd dq3 sky130_fd_sc_hd__dfxtp_1
Xflopd4 ck d4 vss vss vdd vdd dq4 sky130_fd_sc_hd__dfxtp_1
Xflopd5 ck d5 vss vss vdd vdd dq5 sky130_fd_sc_hd__dfxtp_1
Xflopd6 ck d6 vss vss vdd vdd dq6 sky130_fd_sc_hd__dfxtp_1
Xflopd7 ck d7 vss vss vdd vdd dq7 sky130_fd_sc_hd__dfxtp_1
Xflopd8 ck d8 vss vss vdd vdd dq8 sky130_fd_sc_hd__dfxtp_1
Xflopd9 ck d9 vss vss vdd vdd dq9 sky130_fd_sc_hd__dfxtp_1
Xflopd10 ck d10 vss vss vdd vdd dq10 sky130_fd_sc_hd__dfxtp_1
Xflopd11 ck d11 vss vss vdd vdd dq11 sky130_fd_sc_hd__dfxtp_1
Xflopd12 ck d12 vss vss vdd vdd dq12 sky130_fd_sc_hd__dfxtp_1
Xflopd13 ck d13 vss vss vdd vdd dq13 sky130_fd_sc_hd__dfxtp_1
Xflopd14 ck d14 vss vss vdd vdd dq14 sky130_fd_sc_hd__dfxtp_1
Xflopd15 ck d15 vss vss vdd vdd dq15 sky130_fd_sc_hd__dfxtp_1

* address settle delay
* ckd must rise after the flops and the predecoder have settled, else a wrong wordline glitches.
* The s25 cell is just long enough: array_rw reads every word back at all six crossings with it,
* and the s50 cell put the wordline 1.75 ns after clk at ss, -40 C, 1.62 V.
Xdlyck ck vss vss vdd vdd ckd sky130_fd_sc_hd__clkdlybuf4s25_1

* precharge off from clk rise until ckd falls
Xpre ck ckd vss vss vdd vdd pre_b sky130_fd_sc_hd__or2_4

* wordline enable and write enable
Xwlen ckd ceq vss vss vdd vdd wlen sky130_fd_sc_hd__and2_4
Xwen ckd ceq weq vss vss vdd vdd wen sky130_fd_sc_hd__and3_4

* sense enable, about 2 ns after wlen at ss, -40 C, 1.62 V
Xdlysae1 wlen vss vss vdd vdd sd1 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdlysae2 sd1 vss vss vdd vdd sd2 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdlysae3 sd2 vss vss vdd vdd sd3 sky130_fd_sc_hd__clkdlybuf4s50_1
Xsae weq sd3 ckd vss vss vdd vdd sae sky130_fd_sc_hd__and3b_4

.ends
