* sram_abb whole macro: two wakes, checkerboard write and read at 100 MHz, retention

.include ../cells/bitcell.spice
.include ../cells/precharge.spice
.include ../cells/wdrv.spice
.include ../cells/sa.spice
.include ../cells/rowdec.spice
.include ../cells/ctrl.spice
.include ../cells/core.spice
.include ../cells/column.spice
.include ../cells/columns.spice
.include ../cells/pwell.spice
.include ../cells/array.spice
.include ../cells/replica.spice
.include ../cells/mirror.spice
.include ../cells/intcap.spice
.include ../cells/cmp.spice
.include ../cells/lmon_core.spice
.include ../cells/bb_ladder.spice
.include ../cells/bb_ota.spice
.include ../cells/bbdrv.spice
.include ../cells/abb.spice
.include ../cells/sram_abb.spice
.include vgrep.inc
.include top_stim.inc

* KLU with a 10 uV node tolerance and a relative tolerance of 3e-3. Device bypass is left off: it
* held the mirror outputs at stale currents, slowed every integrator ramp by 7 % and moved the
* macro's lo threshold 4 % below thr's (ss, 85 C, 1.62 V). Without it the first wake's ramps
* equal thr's within 0.1 mV, for 6 % more time. The bench accepts either bin within 30 % of a
* threshold and a p-well within 25 mV, and the thresholds themselves are judged by thr.
.options klu vntol=1e-5 reltol=3e-3

.param vbbref_v=0.5 iref_a=100n
.csparam vdd_v={vdd}
.csparam vneg_v={vneg}
.csparam vbbref_v={vbbref_v}

* supplies
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 0.5
Vvdda vdda_src 0 {vdd}
Rvdda vdda_src vdda 0.5
Vvneg vneg_src 0 {vneg}
Rvneg vneg_src vneg 5

* references
Vvbbref vbbref_src 0 {vbbref_v}
Rvbbref vbbref_src vbbref 10k
Iiref iref 0 {iref_a}
Riref iref 0 1G
Vssrep vssrep_src 0 0
Rssrep vssrep vssrep_src 10k

* Replica gate: the corner's typical die for the first wake, then a die on the far side of the
* first bin, a leaky die (10 uA at tt) after FBB or ZBB and a slow one (1 nA at tt) after RBB, so
* that the p-well makes the largest step it can with data held. Both are a factor of 100 from
* typical, which puts their bins beyond doubt at every corner. Each gate voltage follows
* temperature as vgrep.inc fits it.
* dvg_first moves the first die away from typical, to place it beside a threshold (outside CI).
* first_die = 1 puts the leaky die at the first wake instead, so that the second wake steps the
* p-well from RBB to FBB, the direction in which the driver sources the well current.
.param dvg_first=0 first_die=0
.model hold_switch sw(vt=0.5 vh=0.1 ron=1k roff=1e15)
Shold load_bin1 bin1_held hold_bin 0 hold_switch
Chold bin1_held 0 1p
Bvgrep vgrep_src 0 V = (1 - v(sel_second))
+ * ((1 - {first_die}) * (vg_typ_a0 + vg_typ_a1 * temper + vg_typ_a2 * temper * temper + {dvg_first})
+ + {first_die} * (vg_leaky_a0 + vg_leaky_a1 * temper + vg_leaky_a2 * temper * temper))
+ + v(sel_second) * v(bin1_held) / {vdd} * (vg_slow_a0 + vg_slow_a1 * temper + vg_slow_a2 * temper * temper)
+ + v(sel_second) * (1 - v(bin1_held) / {vdd}) * (vg_leaky_a0 + vg_leaky_a1 * temper + vg_leaky_a2 * temper * temper)
Rvgrep vgrep_src vgrep 10k

* Calibration clock, 10 MHz, free running, 100 ps from 10 to 90 %. A smooth source carries no
* breakpoints, which cut the time steps in idle stretches by about 40 % in a 3 us trial.
.param f_cal=10e6 t_edge_cal=100p
.param k_cal={2.2 / (2 * 3.14159265 * f_cal * t_edge_cal)}
Bclk_cal clk_cal_src 0 V = {vdd} * 0.5 * (1 + tanh({k_cal} * sin({2 * 3.14159265 * f_cal} * (time - 25n))))
Rclk_cal clk_cal_src clk_cal 50

Xdut vdd vdda 0 vneg vbbref iref vgrep vssrep clk_cal rst_n wake ready bin0 bin1
+ clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 sram_abb

* system inputs on the outputs
Xload_ready ready 0 0 vdd vdd load_ready sky130_fd_sc_hd__buf_1
Xload_bin0 bin0 0 0 vdd vdd load_bin0 sky130_fd_sc_hd__buf_1
Xload_bin1 bin1 0 0 vdd vdd load_bin1 sky130_fd_sc_hd__buf_1
Xload_q0 q0 0 0 vdd vdd load_q0 sky130_fd_sc_hd__buf_1
Xload_q1 q1 0 0 vdd vdd load_q1 sky130_fd_sc_hd__buf_1
Xload_q2 q2 0 0 vdd vdd load_q2 sky130_fd_sc_hd__buf_1
Xload_q3 q3 0 0 vdd vdd load_q3 sky130_fd_sc_hd__buf_1
Xload_q4 q4 0 0 vdd vdd load_q4 sky130_fd_sc_hd__buf_1
Xload_q5 q5 0 0 vdd vdd load_q5 sky130_fd_sc_hd__buf_1
Xload_q6 q6 0 0 vdd vdd load_q6 sky130_fd_sc_hd__buf_1
Xload_q7 q7 0 0 vdd vdd load_q7 sky130_fd_sc_hd__buf_1
Xload_q8 q8 0 0 vdd vdd load_q8 sky130_fd_sc_hd__buf_1
Xload_q9 q9 0 0 vdd vdd load_q9 sky130_fd_sc_hd__buf_1
Xload_q10 q10 0 0 vdd vdd load_q10 sky130_fd_sc_hd__buf_1
Xload_q11 q11 0 0 vdd vdd load_q11 sky130_fd_sc_hd__buf_1
Xload_q12 q12 0 0 vdd vdd load_q12 sky130_fd_sc_hd__buf_1
Xload_q13 q13 0 0 vdd vdd load_q13 sky130_fd_sc_hd__buf_1
Xload_q14 q14 0 0 vdd vdd load_q14 sky130_fd_sc_hd__buf_1
Xload_q15 q15 0 0 vdd vdd load_q15 sky130_fd_sc_hd__buf_1

* read latches start low, the first bin hold empty
.ic v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0
+ v(q8)=0 v(q9)=0 v(q10)=0 v(q11)=0 v(q12)=0 v(q13)=0 v(q14)=0 v(q15)=0
.ic v(bin1_held)=0

* Integrators in their reset state. The sequencer holds int_rst high from reset on, but its
* d_cosim outputs are still 0 at the operating point, which left all four nodes at vdd. The first
* reset then discharged them and pulled both mirror gates down by 70 mV, and they were still
* 10 mV short 5 us later, so the first wake saw a lower threshold than thr.
.ic v(xdut.xabb.xmon.rep1)=0 v(xdut.xabb.xmon.rep3)=0 v(xdut.xabb.xmon.ref3)=0 v(xdut.xabb.xmon.ref1)=0

.control
set num_threads=1
save v(wake) v(ready) v(clk) v(bin0) v(bin1) v(xdut.vpw) v(xdut.xabb.int_rst) v(xdut.xabb.cmp_en)
+ i(vvdd) i(vvdda) i(vssrep)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.xabb.xmon.rep1) v(xdut.xabb.xmon.rep3) v(xdut.xabb.xmon.ref3) v(xdut.xabb.xmon.ref1)
tran 10n $&t_stop
rusage all

* Every measure starts from a sentinel (-1 for a time, 1e30 otherwise), because a failed
* measure leaves the vector as it was; meas/top.tcl refuses a sentinel.
let vhalf = vdd_v / 2
echo "bench: $&vdd_v $&vneg_v $&vbbref_v"

* wakes
let k = 1
while k le n_wakes
  let tw = -1
  let trdy = -1
  let tws = -1
  let twe = -1
  let rlow = 1e30
  let irep = 1e30
  let vb0 = 1e30
  let vb1 = 1e30
  let vpwr = 1e30
  meas tran tw when v(wake)=$&vhalf rise=$&k
  let tcheck = tw + 20n
  meas tran rlow find v(ready) at=$&tcheck
  meas tran trdy when v(ready)=$&vhalf rise=1 td=$&tw
  meas tran tws when v(xdut.xabb.int_rst)=$&vhalf fall=1 td=$&tw
  meas tran twe when v(xdut.xabb.cmp_en)=$&vhalf rise=1 td=$&tw
  meas tran irep avg i(vssrep) from=$&tws to=$&twe
  let tbin = trdy + 20n
  meas tran vb0 find v(bin0) at=$&tbin
  meas tran vb1 find v(bin1) at=$&tbin
  meas tran vpwr find v(xdut.vpw) at=$&trdy
  if k eq 1
    let tw_first = tw
    let trdy_first = trdy
  end
  echo "wake: $&k $&tw $&trdy $&rlow $&tws $&twe $&irep $&vb0 $&vb1 $&vpwr"

  * p-well through this wake's accesses, against its level at the first access edge
  let ta = t_acc_start_$&k
  let tb = t_acc_end_$&k
  let vpw_start = 1e30
  let vpw_max = 1e30
  let vpw_min = 1e30
  meas tran vpw_start find v(xdut.vpw) at=$&ta
  meas tran vpw_max max v(xdut.vpw) from=$&ta to=$&tb
  meas tran vpw_min min v(xdut.vpw) from=$&ta to=$&tb
  echo "access: $&k $&ta $&tb $&vpw_start $&vpw_max $&vpw_min"

  * accepted time steps in each step of the calibration, for the run-time profile
  let n_settle = mean((time ge tw) and (time lt tws)) * length(time)
  let n_window = mean((time ge tws) and (time lt twe)) * length(time)
  let n_apply = mean((time ge twe) and (time lt trdy)) * length(time)
  echo "profile: wake $&k settle $&n_settle window $&n_window decide_apply $&n_apply"
  let k = k + 1
end

* q just before the clk edge after each access
let n = 1
while n le n_edges
  let te = -1
  let qs = vector(16) * 0 + 1e30
  meas tran te when v(clk)=$&vhalf rise=$&n
  let ts = te + sample_delay
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let qv = 1e30
    meas tran qv find v(q$bit) at=$&ts
    let qs[$bit] = qv
  end
  echo "qsample: $&n $&te $&qs"
  let n = n + 1
end

* supply currents: vdd and vdda from the first wake to its ready; vdd alone in retention
let ical = 1e30
let iret = 1e30
meas tran ivdd_cal avg i(vvdd) from=$&tw_first to=$&trdy_first
meas tran ivdda_cal avg i(vvdda) from=$&tw_first to=$&trdy_first
meas tran ivdd_ret avg i(vvdd) from=$&t_ret_start to=$&t_ret_end
let ical = -(ivdd_cal + ivdda_cal)
let iret = -ivdd_ret
echo "current: $&ical $&iret"

* accepted time steps over the first accesses, in retention and in all
let n_access = mean((time ge trdy_first) and (time lt t_ret_start)) * length(time)
let n_retention = mean((time ge t_ret_start) and (time lt t_ret_end)) * length(time)
let n_total = length(time)
echo "profile: first accesses $&n_access retention $&n_retention total $&n_total"

* wake waveforms for the datasheet plot (gen/plots.py)
set wr_singlescale
wrdata wake.txt v(wake) v(ready) v(xdut.vpw) v(xdut.xabb.xmon.rep1) v(xdut.xabb.xmon.rep3) v(xdut.xabb.xmon.ref3) v(xdut.xabb.xmon.ref1)
.endc

.end
