* startup: bias loop from a supply ramp with no initial condition, then the first wake

.include ../cells/replica.spice
.include ../cells/mirror.spice
.include ../cells/intcap.spice
.include ../cells/cmp.spice
.include ../cells/lmon_core.spice
.include ../cells/bb_ladder.spice
.include ../cells/bb_ota.spice
.include ../cells/bbdrv.spice
.include ../cells/pwell.spice
.include ../cells/abb.spice
.include vgrep.inc

.options klu vntol=1e-5 reltol=3e-3

* Every supply and reference ramps from 0 V together and rst_n is released half a microsecond
* after the ramp. wake rises wake_after_us after the ramp's end, by default at the least time
* that the datasheet states.
.param t_ramp=0.5u
.param wake_after_us=40
.param vbbref_v=0.5 iref_a=100n
.param t_rst={t_ramp + 0.5u}
.param t_wake={t_ramp + wake_after_us * 1u}
.csparam t_wake={t_wake}
.csparam wake_after_us={wake_after_us}
.csparam t_stop={t_wake + 7.5u}
.csparam vdd_v={vdd}
.csparam vneg_v={vneg}
.csparam vbbref_v={vbbref_v}

* supplies
Vvdd vdd_src 0 PWL(0 0 {t_ramp} {vdd})
Rvdd vdd_src vdd 0.5
Vvdda vdda_src 0 PWL(0 0 {t_ramp} {vdd})
Rvdda vdda_src vdda 0.5
Vvneg vneg_src 0 PWL(0 0 {t_ramp} {vneg})
Rvneg vneg_src vneg 5

* references
Vvbbref vbbref_src 0 PWL(0 0 {t_ramp} {vbbref_v})
Rvbbref vbbref_src vbbref 10k
Iiref iref 0 PWL(0 0 {t_ramp} {iref_a})
Riref iref 0 1G
Vssrep vssrep_src 0 0
Rssrep vssrep vssrep_src 10k

* replica gate of the corner's typical die, ramped with the supplies
Vramp ramp 0 PWL(0 0 {t_ramp} 1)
Bvgrep vgrep_src 0 V = v(ramp) * (vg_typ_a0 + vg_typ_a1 * temper + vg_typ_a2 * temper * temper)
Rvgrep vgrep_src vgrep 10k

* Calibration clock, 10 MHz from the first instant, its swing following the supply
.param f_cal=10e6 t_edge_cal=100p
.param k_cal={2.2 / (2 * 3.14159265 * f_cal * t_edge_cal)}
Bclk_cal clk_cal_src 0 V = v(vdd_src) * 0.5 * (1 + tanh({k_cal} * sin({2 * 3.14159265 * f_cal} * (time - 25n))))
Rclk_cal clk_cal_src clk_cal 50

* digital pins, 50 Ohm
Vrst_n rst_n_src 0 PWL(0 0 {t_rst} 0 {t_rst + 300p} {vdd})
Rrst_n rst_n_src rst_n 50
Vwake wake_src 0 PWL(0 0 {t_wake} 0 {t_wake + 300p} {vdd} {t_wake + 100n} {vdd} {t_wake + 100.3n} 0)
Rwake wake_src wake 50

Xabb vdd 0 vneg vbbref iref vgrep vssrep clk_cal rst_n wake ready bin0 bin1 vpw abb

* array p-well as in the macro, its wiring from the extracted array
Xpwell vpw well vdda pwell
Cw_array well 0 0.7p

* The 256 cells' NMOS as the well sees them: in each cell one pull-down on and one off, and the
* access devices on its low and its high node, every node at its retention level, because no
* cell is read here.
XPD_on 0 vdda 0 well sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 m=256
XPD_off vdda 0 0 well sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 m=256
XPG_low vdda 0 0 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=256
XPG_high vdda 0 vdda well sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=256

* system inputs on the outputs
Xload_ready ready 0 0 vdd vdd load_ready sky130_fd_sc_hd__buf_1
Xload_bin0 bin0 0 0 vdd vdd load_bin0 sky130_fd_sc_hd__buf_1
Xload_bin1 bin1 0 0 vdd vdd load_bin1 sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(vdd) v(wake) v(ready) v(bin0) v(bin1) v(vpw) v(iref) v(xabb.iota) v(xabb.xmon.rep)
+ v(xabb.int_rst) v(xabb.cmp_en) i(vssrep)
+ v(xabb.xmon.rep1) v(xabb.xmon.ref3) v(xabb.xmon.rep3) v(xabb.xmon.ref1)
tran 10n $&t_stop
rusage all

* Every measure starts from a sentinel (-1 for a time, 1e30 otherwise), because a failed
* measure leaves the vector as it was; meas/startup.tcl refuses a sentinel.
let vhalf = vdd_v / 2
echo "bench: $&vdd_v $&vneg_v $&vbbref_v"
echo "wake after the ramp: $&wake_after_us us"

let tw = -1
let trdy = -1
let tws = -1
let twe = -1
let rlow = 1e30
let irep = 1e30
let vb0 = 1e30
let vb1 = 1e30
let vpwr = 1e30
meas tran tw when v(wake)=$&vhalf rise=1
let tcheck = tw + 20n
meas tran rlow find v(ready) at=$&tcheck
meas tran trdy when v(ready)=$&vhalf rise=1 td=$&tw
meas tran tws when v(xabb.int_rst)=$&vhalf fall=1 td=$&tw
meas tran twe when v(xabb.cmp_en)=$&vhalf rise=1 td=$&tw
meas tran irep avg i(vssrep) from=$&tws to=$&twe
let tbin = trdy + 20n
meas tran vb0 find v(bin0) at=$&tbin
meas tran vb1 find v(bin1) at=$&tbin
meas tran vpwr find v(vpw) at=$&trdy
echo "wake: 1 $&tw $&trdy $&rlow $&tws $&twe $&irep $&vb0 $&vb1 $&vpwr"

* Trip currents that the window's ramps imply: the replica current at which the compared ramps
* would meet at the strobe, taking the replica ramp as proportional to its current. They are
* not thr's trips, but they show how far the monitor's history moves its thresholds.
foreach node rep1 ref3 rep3 ref1
  let vnode = 1e30
  meas tran vnode find v(xabb.xmon.$node) at=$&twe
  let ramp_$node = vnode
end
let lo_trip_ramps_na = 1e9 * irep * ramp_ref3 / ramp_rep1
let hi_trip_ramps_na = 1e9 * irep * ramp_ref1 / ramp_rep3
echo "ramps: $&ramp_rep1 $&ramp_ref3 $&ramp_rep3 $&ramp_ref1"
echo "lo_trip_ramps_na = $&lo_trip_ramps_na"
echo "hi_trip_ramps_na = $&hi_trip_ramps_na"

* start-up waveforms for the datasheet plot
set wr_singlescale
wrdata startup.txt v(vdd) v(iref) v(xabb.xmon.rep) v(xabb.iota) v(vpw) v(wake) v(ready)
.endc

.end
