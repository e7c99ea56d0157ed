* bbd_ac: body-bias driver loop gain, tap accuracy and code steps both ways into the array p-well

.include ../cells/bb_ladder.spice
.include ../cells/bb_ota.spice
.include ../cells/bbdrv.spice
.include ../cells/pwell.spice
.include ../cells/bitcell.spice
.include ../cells/replica.spice
.include ../cells/mirror.spice
.include ../cells/intcap.spice
.include ../cells/cmp.spice
.include ../cells/lmon_core.spice
.include vgrep.inc

* Each step runs a calibration as cal_seq does (N_SETTLE = 10, N_WIN = 40, clear and evaluate,
* N_BIAS = 11 cycles of clk_cal at 10 MHz), so that the code changes at tedge, when APPLY
* resets the integrators, as in the macro.
.param vbbref=0.5 trf=100p
.param t_settle=0.2u
.param t_window={t_settle + 10*100n}
.param t_clear={t_window + 40*100n}
.param t_eval={t_clear + 100n}
.param tedge={t_eval + 100n}
.param n_bias=11
.csparam t_apply_end={tedge + n_bias*100n}
.csparam t_edge={tedge}
.csparam t_stop={tedge + 3u}

* The trapezoidal rule rang on the RC sections of an earlier well model once the step grew to
* 10 ns, which showed up as a false 5 mV excursion 2.5 us after the edge, so the step runs with
* Gear integration.
.option method=gear

* Every operating point must keep the nodesets' checkerboard. gmin stepping and source stepping
* both start from a balanced array and leave every bitcell at q = qb, which Newton alone avoided at
* most but not all corners. The control section turns both off, so that a Newton failure goes on
* to ngspice's transient operating point from where Newton stopped, and each operating point is
* checked.
.option itl1=1000

* supplies, with the OTA vdd branch sensed
Vdd vdd 0 {vdd}
Vneg vneg 0 {vneg}
Vss vss 0 0
Vsense vdd vdd_ota 0

* ladder reference
Vref vref 0 {vbbref}
Rref vref vbbref 10k

* OTA bias from the 100 nA reference through the monitor's x20 mirror. The whole monitor is
* here, because APPLY resets integrators charged in the window, and that reset kicks the mirror
* gates and so the OTA bias during the step (design review, finding 28).
Iiref iref 0 100n
Riref iref 0 1G
Xmon vgrep vssrep iref en_rep int_rst cmp_clr cmp_en lo hi iota vdd vss lmon_core
Viota iota ib 0

* The die of the calibration as in top: a slow die (1 nA at tt) for the step from RBB to FBB, a
* leaky one (10 uA at tt) for the step from FBB to RBB. die selects it, 0 slow and 1 leaky.
Vdie die 0 DC 0
Bvgrep vgrep_src 0 V = (1 - v(die)) * (vg_slow_a0 + vg_slow_a1 * temper + vg_slow_a2 * temper * temper)
+ + v(die) * (vg_leaky_a0 + vg_leaky_a1 * temper + vg_leaky_a2 * temper * temper)
Rvgrep vgrep_src vgrep 10k
Vssrep vssrep_src 0 0
Rssrep vssrep vssrep_src 10k

* Monitor controls through kit buffers, retention levels at time zero: replica off,
* integrators held in reset
Ven_rep en_rep_drive 0 PWL(0 0 {t_settle} 0 {t_settle+trf} {vdd} {tedge} {vdd} {tedge+trf} 0)
Vint_rst int_rst_drive 0 PWL(0 {vdd} {t_window} {vdd} {t_window+trf} 0 {tedge} 0 {tedge+trf} {vdd})
Vcmp_clr cmp_clr_drive 0 PWL(0 0 {t_clear} 0 {t_clear+trf} {vdd} {t_eval} {vdd} {t_eval+trf} 0)
Vcmp_en cmp_en_drive 0 PWL(0 0 {t_eval} 0 {t_eval+trf} {vdd} {tedge} {vdd} {tedge+trf} 0)
Xbuf_en_rep en_rep_drive vss vss vdd vdd en_rep sky130_fd_sc_hd__buf_2
Xbuf_int_rst int_rst_drive vss vss vdd vdd int_rst sky130_fd_sc_hd__buf_2
Xbuf_cmp_clr cmp_clr_drive vss vss vdd vdd cmp_clr sky130_fd_sc_hd__buf_2
Xbuf_cmp_en cmp_en_drive vss vss vdd vdd cmp_en sky130_fd_sc_hd__buf_2

* wire estimates of the macro (cells/sram_abb.spice)
Cw_iota iota vss 15f
Cw_vpw vpw vss 20f

* Code through kit buffers. The DC sources select the code of each operating point; the step
* sources are zero at time zero, so that the operating points never see them, and turn one
* code into the other at tedge in the transient.
Vrbb rbb_level 0 DC 0
Brbb_step rbb_drive rbb_level V = v(step_sign) * {vdd} * v(code_edge)
Vzbb zbb_drive 0 DC 0
Vfbb fbb_level 0 DC 0
Bfbb_step fbb_drive fbb_level V = -v(step_sign) * {vdd} * v(code_edge)

* 1 steps the code from FBB to RBB at tedge, -1 from RBB to FBB. A source rather than a
* parameter, because a reset to change a parameter lost the array load's checkerboard in the
* second step's operating point at ss, -40 C, 1.62 V.
Vstep_sign step_sign 0 DC 1
Vcode_edge code_edge 0 PWL(0 0 {tedge} 0 {tedge+trf} 1)
Rrbb rbb_drive rbb_in 50
Rzbb zbb_drive zbb_in 50
Rfbb fbb_drive fbb_in 50
Xbuf_rbb rbb_in vss vss vdd vdd rbb sky130_fd_sc_hd__buf_2
Xbuf_zbb zbb_in vss vss vdd vdd zbb sky130_fd_sc_hd__buf_2
Xbuf_fbb fbb_in vss vss vdd vdd fbb sky130_fd_sc_hd__buf_2

* driver as bbdrv connects it, with the loop-gain probe between the OTA output and the p-well
* Vprobe and Iprobe carry no DC, so the operating point and the step are those of bbdrv itself.
Xbbd vbbref rbb zbb fbb ib out vpw vdd_ota vneg vss bbdrv
Vprobe out vpw DC 0 AC 0
Iprobe 0 vpw DC 0 AC 0

* Operating-point hints: without them every operating point falls back to gmin stepping,
* and each iteration is slow because of the 256 bitcell nodesets.
.nodeset v(vpw)=0 v(out)=0 v(xbbd.xota.cs)=1 v(xbbd.xota.o1)=0.35 v(xbbd.xota.d2)=0.35
* The monitor's four SR latches start cleared, as after a calibration's clear step. Left free,
* one of them sat half-way at the operating point and sent some corners to the transient fallback,
* which lost the checked cells.
.nodeset v(lo)=0 v(xmon.xlo.qb)={vdd} v(hi)=0 v(xmon.xhi.qb)={vdd}
.nodeset v(xmon.dum_r)=0 v(xmon.xdr.qb)={vdd} v(xmon.dum_f)=0 v(xmon.xdf.qb)={vdd}

* The booster's mirror nodes carry no current at balance and float at the cold corners, where
* Newton then gave up; the hints put them where they rest.
.nodeset v(xbbd.xota.x)={vneg} v(xbbd.xota.y)={vneg} v(xbbd.xota.m)={vdd-0.4} v(xbbd.xota.m2)={vdd-0.4}

* array load on the p-well, checkerboard held in retention
.subckt row_even bit wl vdda vss vpw
Xc0 bit bit wl vdda vss vpw bitcell
Xc1 bit bit wl vdda vss vpw bitcell
Xc2 bit bit wl vdda vss vpw bitcell
Xc3 bit bit wl vdda vss vpw bitcell
Xc4 bit bit wl vdda vss vpw bitcell
Xc5 bit bit wl vdda vss vpw bitcell
Xc6 bit bit wl vdda vss vpw bitcell
Xc7 bit bit wl vdda vss vpw bitcell
Xc8 bit bit wl vdda vss vpw bitcell
Xc9 bit bit wl vdda vss vpw bitcell
Xc10 bit bit wl vdda vss vpw bitcell
Xc11 bit bit wl vdda vss vpw bitcell
Xc12 bit bit wl vdda vss vpw bitcell
Xc13 bit bit wl vdda vss vpw bitcell
Xc14 bit bit wl vdda vss vpw bitcell
Xc15 bit bit wl vdda vss vpw bitcell
.ends
.subckt row_odd bit wl vdda vss vpw
Xc0 bit bit wl vdda vss vpw bitcell
Xc1 bit bit wl vdda vss vpw bitcell
Xc2 bit bit wl vdda vss vpw bitcell
Xc3 bit bit wl vdda vss vpw bitcell
Xc4 bit bit wl vdda vss vpw bitcell
Xc5 bit bit wl vdda vss vpw bitcell
Xc6 bit bit wl vdda vss vpw bitcell
Xc7 bit bit wl vdda vss vpw bitcell
Xc8 bit bit wl vdda vss vpw bitcell
Xc9 bit bit wl vdda vss vpw bitcell
Xc10 bit bit wl vdda vss vpw bitcell
Xc11 bit bit wl vdda vss vpw bitcell
Xc12 bit bit wl vdda vss vpw bitcell
Xc13 bit bit wl vdda vss vpw bitcell
Xc14 bit bit wl vdda vss vpw bitcell
Xc15 bit bit wl vdda vss vpw bitcell
.ends
Xwell vpw well vdd pwell

* The extracted array carries 0.70 pF of wiring on its p-well, to vdda (0.30 pF), the wordlines
* (0.13 pF), the bitlines (0.12 pF) and the cell nodes (0.13 pF), all still during a step.
Cw_array well vss 0.7p
Xrow0 vdd vss vdd vss well row_even
Xrow15 vdd vss vdd vss well row_odd

* Rows 1 to 14 are their 224 cells' NMOS as the well sees them, each node at its held level,
* because 224 latches more cost most of the bench's time and none of them is checked. In a
* cell with q low the pull-down on q is on and the other off, both access devices off; a cell
* with q high has the same four devices mirrored.
XPD_on vss vdd vss well sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 m=224
XPD_off vdd vss vss well sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 m=224
XPG_low vdd vss vss well sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=224
XPG_high vdd vss vdd well sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=224

* The checkerboard is set at top level, because a .nodeset inside a subcircuit is ignored and
* left every cell balanced at q = qb in the first cut of this bench.
.nodeset v(xrow0.xc0.q)=0 v(xrow0.xc1.q)={vdd} v(xrow0.xc2.q)=0 v(xrow0.xc3.q)={vdd} v(xrow0.xc4.q)=0 v(xrow0.xc5.q)={vdd} v(xrow0.xc6.q)=0 v(xrow0.xc7.q)={vdd}
+ v(xrow0.xc8.q)=0 v(xrow0.xc9.q)={vdd} v(xrow0.xc10.q)=0 v(xrow0.xc11.q)={vdd} v(xrow0.xc12.q)=0 v(xrow0.xc13.q)={vdd} v(xrow0.xc14.q)=0 v(xrow0.xc15.q)={vdd}
.nodeset v(xrow0.xc0.qb)={vdd} v(xrow0.xc1.qb)=0 v(xrow0.xc2.qb)={vdd} v(xrow0.xc3.qb)=0 v(xrow0.xc4.qb)={vdd} v(xrow0.xc5.qb)=0 v(xrow0.xc6.qb)={vdd} v(xrow0.xc7.qb)=0
+ v(xrow0.xc8.qb)={vdd} v(xrow0.xc9.qb)=0 v(xrow0.xc10.qb)={vdd} v(xrow0.xc11.qb)=0 v(xrow0.xc12.qb)={vdd} v(xrow0.xc13.qb)=0 v(xrow0.xc14.qb)={vdd} v(xrow0.xc15.qb)=0
.nodeset v(xrow15.xc0.q)={vdd} v(xrow15.xc1.q)=0 v(xrow15.xc2.q)={vdd} v(xrow15.xc3.q)=0 v(xrow15.xc4.q)={vdd} v(xrow15.xc5.q)=0 v(xrow15.xc6.q)={vdd} v(xrow15.xc7.q)=0
+ v(xrow15.xc8.q)={vdd} v(xrow15.xc9.q)=0 v(xrow15.xc10.q)={vdd} v(xrow15.xc11.q)=0 v(xrow15.xc12.q)={vdd} v(xrow15.xc13.q)=0 v(xrow15.xc14.q)={vdd} v(xrow15.xc15.q)=0
.nodeset v(xrow15.xc0.qb)=0 v(xrow15.xc1.qb)={vdd} v(xrow15.xc2.qb)=0 v(xrow15.xc3.qb)={vdd} v(xrow15.xc4.qb)=0 v(xrow15.xc5.qb)={vdd} v(xrow15.xc6.qb)=0 v(xrow15.xc7.qb)={vdd}
+ v(xrow15.xc8.qb)=0 v(xrow15.xc9.qb)={vdd} v(xrow15.xc10.qb)=0 v(xrow15.xc11.qb)={vdd} v(xrow15.xc12.qb)=0 v(xrow15.xc13.qb)={vdd} v(xrow15.xc14.qb)=0 v(xrow15.xc15.qb)={vdd}

* The transients start from the checkerboard too: at tt the operating point of the first step
* came out with every checked cell inverted once the monitor was in the deck.
.ic v(xrow0.xc0.q)=0 v(xrow0.xc1.q)={vdd} v(xrow0.xc2.q)=0 v(xrow0.xc3.q)={vdd} v(xrow0.xc4.q)=0 v(xrow0.xc5.q)={vdd} v(xrow0.xc6.q)=0 v(xrow0.xc7.q)={vdd}
+ v(xrow0.xc8.q)=0 v(xrow0.xc9.q)={vdd} v(xrow0.xc10.q)=0 v(xrow0.xc11.q)={vdd} v(xrow0.xc12.q)=0 v(xrow0.xc13.q)={vdd} v(xrow0.xc14.q)=0 v(xrow0.xc15.q)={vdd}
.ic v(xrow0.xc0.qb)={vdd} v(xrow0.xc1.qb)=0 v(xrow0.xc2.qb)={vdd} v(xrow0.xc3.qb)=0 v(xrow0.xc4.qb)={vdd} v(xrow0.xc5.qb)=0 v(xrow0.xc6.qb)={vdd} v(xrow0.xc7.qb)=0
+ v(xrow0.xc8.qb)={vdd} v(xrow0.xc9.qb)=0 v(xrow0.xc10.qb)={vdd} v(xrow0.xc11.qb)=0 v(xrow0.xc12.qb)={vdd} v(xrow0.xc13.qb)=0 v(xrow0.xc14.qb)={vdd} v(xrow0.xc15.qb)=0
.ic v(xrow15.xc0.q)={vdd} v(xrow15.xc1.q)=0 v(xrow15.xc2.q)={vdd} v(xrow15.xc3.q)=0 v(xrow15.xc4.q)={vdd} v(xrow15.xc5.q)=0 v(xrow15.xc6.q)={vdd} v(xrow15.xc7.q)=0
+ v(xrow15.xc8.q)={vdd} v(xrow15.xc9.q)=0 v(xrow15.xc10.q)={vdd} v(xrow15.xc11.q)=0 v(xrow15.xc12.q)={vdd} v(xrow15.xc13.q)=0 v(xrow15.xc14.q)={vdd} v(xrow15.xc15.q)=0
.ic v(xrow15.xc0.qb)=0 v(xrow15.xc1.qb)={vdd} v(xrow15.xc2.qb)=0 v(xrow15.xc3.qb)={vdd} v(xrow15.xc4.qb)=0 v(xrow15.xc5.qb)={vdd} v(xrow15.xc6.qb)=0 v(xrow15.xc7.qb)={vdd}
+ v(xrow15.xc8.qb)=0 v(xrow15.xc9.qb)={vdd} v(xrow15.xc10.qb)=0 v(xrow15.xc11.qb)={vdd} v(xrow15.xc12.qb)=0 v(xrow15.xc13.qb)={vdd} v(xrow15.xc14.qb)=0 v(xrow15.xc15.qb)={vdd}

.control
set num_threads=1
optran 1 0 0 100n 20u 0
save v(vpw) v(out) v(well) v(vbbref) i(vprobe) i(vsense) i(vref) i(viota)
+ v(xrow0.xc0.q) v(xrow0.xc0.qb) v(xrow0.xc1.q) v(xrow0.xc1.qb)
+ v(xrow15.xc0.q) v(xrow15.xc0.qb) v(xrow15.xc1.q) v(xrow15.xc1.qb)
let vsup = @vdd[dc]
let vn = @vneg[dc]
let vr = @vref[dc]
let level_rbb = 0.25
let level_zbb = 0.5
let level_fbb = 0.75

* results, made before the first analysis so that every plot shares them
let missing = 0
let vpw_none_mv = 0
let t_settle_us = 0
let t_settle_25mv_us = 0
let vpw_apply_err_mv = 0
let vpw_overshoot_mv = 0
let held_ok = 0
foreach direction down up
  let t_settle_us_$direction = 0
  let t_settle_25mv_us_$direction = 0
  let vpw_apply_err_mv_$direction = 0
  let vpw_overshoot_mv_$direction = 0
  let iota_apply_ua_$direction = 0
end
foreach code rbb zbb fbb
  let pm_$code = 0
  let ugf_$code = 0
  let gm_$code = 0
  let dc_gain_$code = 0
  let tap_err_$code = 0
  let iq_$code = 0
  let iota_$code = 0
  let ladder_$code = 0
  let ladder_mohm_$code = 0
end

* operating point with no code asserted
op
let vpw_none_mv = 1000 * v(well)

* The AC analyses below solve the same operating points again with the same settings, so the
* array load is checked once for each code, here and after each op.
foreach code none
  if v(xrow0.xc0.qb) - v(xrow0.xc0.q) lt vsup / 2 or v(xrow0.xc1.q) - v(xrow0.xc1.qb) lt vsup / 2 or v(xrow15.xc0.q) - v(xrow15.xc0.qb) lt vsup / 2 or v(xrow15.xc1.qb) - v(xrow15.xc1.q) lt vsup / 2
    echo "ERROR: the array load lost its checkerboard in the operating point of $code"
    let missing = missing + 1
  end
end

* each code: tap error, supply current, loop gain by Middlebrook double injection
foreach code rbb zbb fbb
  alter vrbb dc = 0
  alter vzbb dc = 0
  alter vfbb dc = 0
  alter v$code dc = $&vsup

  op
  if v(xrow0.xc0.qb) - v(xrow0.xc0.q) lt vsup / 2 or v(xrow0.xc1.q) - v(xrow0.xc1.qb) lt vsup / 2 or v(xrow15.xc0.q) - v(xrow15.xc0.qb) lt vsup / 2 or v(xrow15.xc1.qb) - v(xrow15.xc1.q) lt vsup / 2
    echo "ERROR: the array load lost its checkerboard in the operating point of $code"
    let missing = missing + 1
  end
  let tap_err_$code = 1000 * (v(well) - (vn + level_$code * (vr - vn)))
  let iq_$code = 1e6 * i(vsense)
  let iota_$code = 1e6 * i(viota)
  let ladder_$code = -1e6 * i(vref)
  let ladder_mohm_$code = (v(vbbref) - vn) / (-i(vref)) / 1e6

  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 10 1 1g
  let tv = -v(out) / v(vpw)
  set vplot = $curplot

  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 10 1 1g
  let ti = -i(vprobe) / (i(vprobe) + 1)
  let tv = {$vplot}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)

  let ugf_hz = -1
  let phase_ugf_deg = 1e9
  let f180_hz = -1
  meas ac ugf_hz when loop_db=0 fall=1
  meas ac phase_ugf_deg find loop_deg when loop_db=0 fall=1
  meas ac f180_hz when loop_deg=-180 cross=1
  if (ugf_hz lt 0) or (phase_ugf_deg gt 1e8) or (abs(loop_deg[0]) gt 5)
    echo "ERROR: loop gain of $code has no unity crossing or a wrong sign at low frequency"
    let missing = missing + 1
  end
  let pm_$code = 180 + phase_ugf_deg
  let ugf_$code = ugf_hz / 1e6
  let dc_gain_$code = loop_db[0]
  if f180_hz gt 0
    let gain180_db = 0
    meas ac gain180_db find loop_db at=f180_hz
    let gm_$code = -gain180_db
  else
    let gm_$code = -loop_db[length(loop_db) - 1]
    echo "note: phase of $code stays above -180 deg up to 1 GHz, gain margin taken at 1 GHz"
  end
end

* Code steps at tedge: FBB to RBB after a leaky die's window, where the OTA's second stage
* sinks the well current, then RBB to FBB after a slow die's, where its booster must source it.
let t_settle_us = 0
let t_settle_25mv_us = 0
let vpw_apply_err_mv = 0
let vpw_overshoot_mv = 0
let held_ok = 1
foreach direction down up
  strcmp sourcing $direction up
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 0
  alter vzbb dc = 0
  if $sourcing = 0
    alter vstep_sign dc = -1
    alter vrbb dc = $&vsup
    alter vfbb dc = 0
    alter vdie dc = 0
  else
    alter vstep_sign dc = 1
    alter vrbb dc = 0
    alter vfbb dc = $&vsup
    alter vdie dc = 1
  end
  tran 1n $&t_stop 0 10n

  let tedge = t_edge
  let final = v(well)[length(v(well)) - 1]
  let level_after = level_rbb
  if $sourcing = 0
    let level_after = level_fbb
  end
  let target_level = vn + level_after * (vr - vn)
  let deviation = abs(v(well) - final)
  let t5_s = -1
  let t25_s = -1
  meas tran t5_s when deviation=0.005 cross=last
  meas tran t25_s when deviation=0.025 cross=last
  if (t5_s lt tedge) or (t25_s lt tedge) or (abs(final - target_level) gt 0.01)
    echo "ERROR: step $direction did not settle at its new level"
    let missing = missing + 1
  end
  let t_settle_us_$direction = 1e6 * (t5_s - tedge)
  let t_settle_25mv_us_$direction = 1e6 * (t25_s - tedge)
  if t_settle_us_$direction gt t_settle_us
    let t_settle_us = t_settle_us_$direction
  end
  if t_settle_25mv_us_$direction gt t_settle_25mv_us
    let t_settle_25mv_us = t_settle_25mv_us_$direction
  end

  * well at the end of the apply step, against its final level
  let vpw_apply = 1e30
  meas tran vpw_apply find v(well) at=$&t_apply_end
  if vpw_apply gt 1e29
    echo "ERROR: p-well at the end of the apply step not measured"
    let missing = missing + 1
  end
  let vpw_apply_err_mv_$direction = 1000 * abs(vpw_apply - final)
  if vpw_apply_err_mv_$direction gt vpw_apply_err_mv
    let vpw_apply_err_mv = vpw_apply_err_mv_$direction
  end

  * overshoot beyond the final level after the code edge
  let vpw_peak = 1e30
  if $sourcing = 0
    meas tran vpw_peak max v(well) from=$&tedge to=$&t_stop
    let vpw_overshoot_mv_$direction = 1000 * (vpw_peak - final)
  else
    meas tran vpw_peak min v(well) from=$&tedge to=$&t_stop
    let vpw_overshoot_mv_$direction = 1000 * (final - vpw_peak)
  end
  if vpw_peak gt 1e29
    echo "ERROR: p-well peak after the code edge not measured"
    let missing = missing + 1
  end
  if vpw_overshoot_mv_$direction gt vpw_overshoot_mv
    let vpw_overshoot_mv = vpw_overshoot_mv_$direction
  end
  let iota_apply = 1e30
  meas tran iota_apply find i(viota) at=$&t_apply_end
  let iota_apply_ua_$direction = 1e6 * iota_apply

  * Held data, first (0) and last (15) rows: each checked cell
  * must hold its checkerboard value by half the supply, before the step and at the end.
  let last = length(v(well)) - 1
  let margin_near0 = v(xrow0.xc0.qb) - v(xrow0.xc0.q)
  let margin_near1 = v(xrow0.xc1.q) - v(xrow0.xc1.qb)
  let margin_far1 = v(xrow15.xc0.q) - v(xrow15.xc0.qb)
  let margin_far0 = v(xrow15.xc1.qb) - v(xrow15.xc1.q)
  if margin_near0[0] lt vsup / 2 or margin_near1[0] lt vsup / 2 or margin_far0[0] lt vsup / 2 or margin_far1[0] lt vsup / 2
    echo "ERROR: the array load did not start step $direction in its checkerboard"
    let m0 = margin_near0[0]
    let m1 = margin_near1[0]
    let m2 = margin_far0[0]
    let m3 = margin_far1[0]
    echo "start margins $&m0 $&m1 $&m2 $&m3"
    let missing = missing + 1
  end
  if margin_near0[last] lt vsup / 2 or margin_near1[last] lt vsup / 2 or margin_far0[last] lt vsup / 2 or margin_far1[last] lt vsup / 2
    let held_ok = 0
  end
end

if missing gt 0
  echo "ERROR: $&missing measurement(s) of bbd_ac failed"
  quit 1
end

* least margins over the codes
let pm_deg = pm_rbb
let gm_db = gm_rbb
let ugf_mhz = ugf_rbb
let tap_err_mv = tap_err_rbb
foreach code zbb fbb
  if pm_$code lt pm_deg
    let pm_deg = pm_$code
  end
  if gm_$code lt gm_db
    let gm_db = gm_$code
  end
  if ugf_$code gt ugf_mhz
    let ugf_mhz = ugf_$code
  end
  if abs(tap_err_$code) gt abs(tap_err_mv)
    let tap_err_mv = tap_err_$code
  end
end
let tap_err_mv = abs(tap_err_mv)

echo "pm_rbb_deg = $&pm_rbb"
echo "pm_zbb_deg = $&pm_zbb"
echo "pm_fbb_deg = $&pm_fbb"
echo "ugf_rbb_mhz = $&ugf_rbb"
echo "ugf_zbb_mhz = $&ugf_zbb"
echo "ugf_fbb_mhz = $&ugf_fbb"
echo "gm_rbb_db = $&gm_rbb"
echo "gm_zbb_db = $&gm_zbb"
echo "gm_fbb_db = $&gm_fbb"
echo "dc_gain_zbb_db = $&dc_gain_zbb"
echo "tap_err_rbb_mv = $&tap_err_rbb"
echo "tap_err_zbb_mv = $&tap_err_zbb"
echo "tap_err_fbb_mv = $&tap_err_fbb"
echo "iq_fbb_ua = $&iq_fbb"
echo "iq_rbb_ua = $&iq_rbb"
echo "ladder_ua = $&ladder_zbb"
echo "ladder_mohm = $&ladder_mohm_zbb"
echo "vpw_none_mv = $&vpw_none_mv"
echo "t_settle_25mv_us = $&t_settle_25mv_us"
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "gm_db = $&gm_db"
echo "tap_err_mv = $&tap_err_mv"
echo "iq_ua = $&iq_zbb"
echo "iota_ua = $&iota_zbb"
echo "iota_rbb_ua = $&iota_rbb"
echo "iota_fbb_ua = $&iota_fbb"
echo "vpw_apply_err_mv = $&vpw_apply_err_mv"
echo "vpw_overshoot_mv = $&vpw_overshoot_mv"
echo "vpw_overshoot_down_mv = $&vpw_overshoot_mv_down"
echo "vpw_overshoot_up_mv = $&vpw_overshoot_mv_up"
echo "iota_apply_down_ua = $&iota_apply_ua_down"
echo "iota_apply_up_ua = $&iota_apply_ua_up"
echo "held_ok = $&held_ok"
echo "t_settle_down_us = $&t_settle_us_down"
echo "t_settle_up_us = $&t_settle_us_up"
echo "vpw_apply_err_down_mv = $&vpw_apply_err_mv_down"
echo "vpw_apply_err_up_mv = $&vpw_apply_err_mv_up"
echo "t_settle_us = $&t_settle_us"
.endc

.end
