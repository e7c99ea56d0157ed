* bbd_ac: body-bias driver loop gain, tap accuracy and FBB-to-RBB step into the array p-well

.include ../cells/bb_ladder.spice
.include ../cells/bb_ota.spice
.include ../cells/pwell.spice
.include ../cells/bitcell.spice

.param vbbref=0.5 tedge=0.2u trf=100p

* The trapezoidal rule rings on the 0.3 ns well sections once the step grows to 10 ns, which showed
* up as a false 5 mV excursion 2.5 us after the edge, so the step runs with Gear integration.
.option method=gear

* supplies, with the OTA vdd branch sensed
Vdd vdd 0 {vdd}
Vneg vneg 0 {vneg}
Vss vss 0 0
Vsense vdd vdd_ota 0

* ladder reference and OTA bias current
Vref vref 0 {vbbref}
Rref vref vbbref 10k
Iib vdd ib 2u
Rib vdd ib 1G

* code through kit buffers, FBB until tedge and RBB after it (the DC values serve the operating points)
Vrbb rbb_drive 0 DC 0 PWL(0 0 {tedge} 0 {tedge+trf} {vdd})
Vzbb zbb_drive 0 DC 0
Vfbb fbb_drive 0 DC 0 PWL(0 {vdd} {tedge} {vdd} {tedge+trf} 0)
Rrbb rbb_drive rbb_in 50
Rzbb zbb_drive zbb_in 50
Rfbb fbb_drive fbb_in 50
Xbuf_rbb rbb_in vss vss vdd vdd rbb sky130_fd_sc_hd__buf_2
Xbuf_zbb zbb_in vss vss vdd vdd zbb sky130_fd_sc_hd__buf_2
Xbuf_fbb fbb_in vss vss vdd vdd fbb sky130_fd_sc_hd__buf_2

* driver as bbdrv connects it, with the loop-gain probe between the OTA output and the p-well
* Vprobe and Iprobe carry no DC, so the operating point and the step are those of bbdrv itself.
Xladder vbbref vneg rbb zbb fbb tap vdd vss bb_ladder
Xota tap vpw out ib vdd_ota vneg vss bb_ota
Vprobe out vpw DC 0 AC 0
Iprobe 0 vpw DC 0 AC 0

* Operating-point hints: without them every operating point falls back to gmin stepping,
* and each iteration is slow because of the 256 bitcell nodesets.
.nodeset v(vpw)=0 v(out)=0 v(xota.cs)=1 v(xota.o1)=0.35 v(xota.d2)=0.35

* array load on the p-well, checkerboard held in retention
.subckt held0 bit wl vdda vss vpw
Xcell bit bit wl vdda vss vpw bitcell
.nodeset v(xcell.q)=0
.ends
.subckt held1 bit wl vdda vss vpw
Xcell bit bit wl vdda vss vpw bitcell
.nodeset v(xcell.q)=1.8
.ends
.subckt row_even bit wl vdda vss vpw
Xc0 bit wl vdda vss vpw held0
Xc1 bit wl vdda vss vpw held1
Xc2 bit wl vdda vss vpw held0
Xc3 bit wl vdda vss vpw held1
Xc4 bit wl vdda vss vpw held0
Xc5 bit wl vdda vss vpw held1
Xc6 bit wl vdda vss vpw held0
Xc7 bit wl vdda vss vpw held1
Xc8 bit wl vdda vss vpw held0
Xc9 bit wl vdda vss vpw held1
Xc10 bit wl vdda vss vpw held0
Xc11 bit wl vdda vss vpw held1
Xc12 bit wl vdda vss vpw held0
Xc13 bit wl vdda vss vpw held1
Xc14 bit wl vdda vss vpw held0
Xc15 bit wl vdda vss vpw held1
.ends
.subckt row_odd bit wl vdda vss vpw
Xc0 bit wl vdda vss vpw held1
Xc1 bit wl vdda vss vpw held0
Xc2 bit wl vdda vss vpw held1
Xc3 bit wl vdda vss vpw held0
Xc4 bit wl vdda vss vpw held1
Xc5 bit wl vdda vss vpw held0
Xc6 bit wl vdda vss vpw held1
Xc7 bit wl vdda vss vpw held0
Xc8 bit wl vdda vss vpw held1
Xc9 bit wl vdda vss vpw held0
Xc10 bit wl vdda vss vpw held1
Xc11 bit wl vdda vss vpw held0
Xc12 bit wl vdda vss vpw held1
Xc13 bit wl vdda vss vpw held0
Xc14 bit wl vdda vss vpw held1
Xc15 bit wl vdda vss vpw held0
.ends
Xwell vpw pw0 pw1 pw2 pw3 vdd pwell
Xrow0 vdd vss vdd vss pw0 row_even
Xrow1 vdd vss vdd vss pw0 row_odd
Xrow2 vdd vss vdd vss pw0 row_even
Xrow3 vdd vss vdd vss pw0 row_odd
Xrow4 vdd vss vdd vss pw1 row_even
Xrow5 vdd vss vdd vss pw1 row_odd
Xrow6 vdd vss vdd vss pw1 row_even
Xrow7 vdd vss vdd vss pw1 row_odd
Xrow8 vdd vss vdd vss pw2 row_even
Xrow9 vdd vss vdd vss pw2 row_odd
Xrow10 vdd vss vdd vss pw2 row_even
Xrow11 vdd vss vdd vss pw2 row_odd
Xrow12 vdd vss vdd vss pw3 row_even
Xrow13 vdd vss vdd vss pw3 row_odd
Xrow14 vdd vss vdd vss pw3 row_even
Xrow15 vdd vss vdd vss pw3 row_odd

.control
set num_threads=1
save v(vpw) v(out) v(pw3) v(vbbref) i(vprobe) i(vsense) i(vref)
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
foreach code rbb zbb fbb
  let pm_$code = 0
  let ugf_$code = 0
  let gm_$code = 0
  let dc_gain_$code = 0
  let tap_err_$code = 0
  let iq_$code = 0
  let ladder_$code = 0
  let ladder_mohm_$code = 0
end

* operating point with no code asserted
op
let vpw_none_mv = 1000 * v(pw3)

* each code: tap error, supply current, loop gain by Middlebrook double injection
foreach code rbb zbb fbb
  alter vrbb dc = 0
  alter vzbb dc = 0
  alter vfbb dc = 0
  alter v$code dc = $&vsup

  op
  let tap_err_$code = 1000 * (v(pw3) - (vn + level_$code * (vr - vn)))
  let iq_$code = 1e6 * i(vsense)
  let ladder_$code = -1e6 * i(vref)
  let ladder_mohm_$code = (v(vbbref) - vn) / (-i(vref)) / 1e6

  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 20 0.1 1g
  let tv = -v(out) / v(vpw)
  set vplot = $curplot

  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 20 0.1 1g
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

* FBB to RBB step with the code edge at tedge
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 0
alter vrbb dc = 0
alter vzbb dc = 0
alter vfbb dc = $&vsup
tran 1n 3.2u 0 10n
* code edge, equal to .param tedge
let tedge = 0.2e-6
let final = v(pw3)[length(v(pw3)) - 1]
let rbb_level = vn + 0.25 * (vr - vn)
let deviation = abs(v(pw3) - final)
let t5_s = -1
let t25_s = -1
meas tran t5_s when deviation=0.005 cross=last
meas tran t25_s when deviation=0.025 cross=last
if (t5_s lt tedge) or (t25_s lt tedge) or (abs(final - rbb_level) gt 0.01)
  echo "ERROR: step did not settle at the RBB level"
  let missing = missing + 1
end
let t_settle_us = 1e6 * (t5_s - tedge)
let t_settle_25mv_us = 1e6 * (t25_s - tedge)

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
echo "t_settle_us = $&t_settle_us"
.endc

.end
