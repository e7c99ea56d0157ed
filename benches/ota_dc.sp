* ota_dc: body-bias follower DC range into the array p-well

.include ../cells/bb_ota.spice
.include ../cells/pwell.spice
.include ../cells/bitcell.spice

* supplies
Vdd vdd 0 {vdd}
Vneg vneg 0 {vneg}
Vss vss 0 0

* input through the reference impedance, bias current with its shunt
Vin vin 0 0
Rin vin inp 10k
Iib vdd ib 2u
Rib vdd ib 1G

Xota inp vpw vpw ib vdd vneg vss bb_ota

* Operating-point hints: without them every sweep point falls back to gmin stepping,
* and each iteration is slow because of the 256 bitcell nodesets.
.nodeset v(vpw)=0 v(xota.cs)=1 v(xota.o1)=0.35 v(xota.d2)=0.35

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
save v(inp) v(vpw) v(xota.cs) v(vdd)
dc vin -0.3 0.3 0.05

let vsd = v(vdd) - v(xota.cs)
let err = v(vpw) - v(inp)
let tail_vsd = -1e9
let vsd_fbb = -1e9
let err_hi = -1e9
let err_lo = 1e9
meas dc tail_vsd min vsd from=-0.2505 to=0.2505
meas dc vsd_fbb find vsd at=0.25
meas dc err_hi max err from=-0.2505 to=0.2505
meas dc err_lo min err from=-0.2505 to=0.2505

let missing = (tail_vsd lt -1e8) + (vsd_fbb lt -1e8) + (err_hi lt -1e8) + (err_lo gt 1e8)
if missing gt 0
  echo "ERROR: ota_dc measure failed"
  quit 1
end

let tail_vsd_mv = tail_vsd * 1000
let tail_vsd_fbb_mv = vsd_fbb * 1000
let follower_err_mv = 1000 * abs(err_hi)
if abs(err_lo) gt abs(err_hi)
  let follower_err_mv = 1000 * abs(err_lo)
end
echo "tail_vsd_mv = $&tail_vsd_mv"
echo "tail_vsd_fbb_mv = $&tail_vsd_fbb_mv"
echo "follower_err_mv = $&follower_err_mv"
.endc

.end
