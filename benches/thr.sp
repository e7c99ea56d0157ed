* lmon_core trip currents by bisection on vgrep

.include ../cells/replica.spice
.include ../cells/mirror.spice
.include ../cells/intcap.spice
.include ../cells/cmp.spice
.include ../cells/lmon_core.spice
.include vgrep.inc

* vgrep offset from the typical die, moved by the bisection
.param dvg=0

* 0 holds en_rep low through the whole sequence, for the pre-bias check
.param en_on=1

* sequence, ns: sync 2 cycles, settle 15, window 40, clear 1, compare 1
.param t_settle=200n t_window=1700n t_clear=5700n t_compare=5800n t_apply=5900n
.param edge=100p

* supplies and references
Vdd vdd 0 {vdd}
Bvg vg_src 0 V = vg_typ_a0 + vg_typ_a1*temper + vg_typ_a2*temper*temper + dvg
Rvg vg_src vgrep 10k
Rret vssrep ret 10k
Vret ret 0 0
Iref iref 0 100n
Rshunt iref 0 1G

* sequencer outputs through kit buffers
Ven en_src 0 PWL(0 0 {t_settle} 0 {t_settle+edge} {vdd*en_on} {t_apply} {vdd*en_on} {t_apply+edge} 0)
Vrst rst_src 0 PWL(0 {vdd} {t_window} {vdd} {t_window+edge} 0 {t_apply} 0 {t_apply+edge} {vdd})
Vclr clr_src 0 PWL(0 0 {t_clear} 0 {t_clear+edge} {vdd} {t_compare} {vdd} {t_compare+edge} 0)
Vcmp cmp_src 0 PWL(0 0 {t_compare} 0 {t_compare+edge} {vdd} {t_apply} {vdd} {t_apply+edge} 0)
Ren en_src en_in 50
Rrst rst_src rst_in 50
Rclr clr_src clr_in 50
Rcmp cmp_src cmp_in 50
XBEN en_in 0 0 vdd vdd en_rep sky130_fd_sc_hd__buf_2
XBRST rst_in 0 0 vdd vdd int_rst sky130_fd_sc_hd__buf_2
XBCLR clr_in 0 0 vdd vdd cmp_clr sky130_fd_sc_hd__buf_2
XBCMP cmp_in 0 0 vdd vdd cmp_en sky130_fd_sc_hd__buf_2

XDUT vgrep vssrep iref en_rep int_rst cmp_clr cmp_en lo hi iota vdd 0 lmon_core

* loads: sampling buffers and the OTA bias diode
XLLO lo 0 0 vdd vdd lo_buf sky130_fd_sc_hd__buf_2
XLHI hi 0 0 vdd vdd hi_buf sky130_fd_sc_hd__buf_2
Viota iota iota_d 0
XOTA iota_d iota_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* latches start cleared
.ic v(lo)=0 v(xdut.xlo.qb)={vdd} v(hi)=0 v(xdut.xhi.qb)={vdd}
.ic v(xdut.dum_r)=0 v(xdut.xdr.qb)={vdd} v(xdut.dum_f)=0 v(xdut.xdf.qb)={vdd}

.control
set num_threads=1
save v(lo) v(hi) v(vdd) i(Vret) i(Viota) v(xdut.rep1) v(xdut.ref3)

* bisection brackets in dvg, V: lo trip near 33 nA, hi trip near 300 nA
let bounds_lo = vector(2)
let bounds_lo[0] = -0.25
let bounds_lo[1] = 0.15
let bounds_hi = vector(2)
let bounds_hi[0] = -0.15
let bounds_hi[1] = 0.25

let trips = vector(2)
let k = 0
while k < 2
  let below = bounds_lo[0]
  let above = bounds_lo[1]
  if k = 1
    let below = bounds_hi[0]
    let above = bounds_hi[1]
  end
  let i_below = -100
  let i_above = -100
  let step = 0
  while step < 10
    let mid = (below + above) / 2
    alterparam dvg = $&mid
    reset
    tran 2n 5950n 0 20n
    let out_v = -100
    let irep = -100
    if k = 0
      meas tran out_v find v(lo) at=5890n
    else
      meas tran out_v find v(hi) at=5890n
    end
    meas tran irep avg i(Vret) from=1700n to=5700n
    if out_v < -50 or irep < -50
      echo "ERROR: thr threshold $&k step $&step: measure failed"
      quit 1
    end
    if k = 0 and step = 0
      let iota_a = -100
      meas tran iota_a avg i(Viota) from=100n to=190n
      if iota_a < -50
        echo "ERROR: thr iota measure failed"
        quit 1
      end
      let iota_ua = iota_a * 1e6
      echo "iota_ua = $&iota_ua"
    end
    let half = vecmax(v(vdd)) / 2
    if out_v > half
      let above = mid
      let i_above = irep
    else
      let below = mid
      let i_below = irep
    end
    echo "thr threshold $&k step $&step dvg $&mid irep $&irep out $&out_v"
    let step = step + 1
  end
  if i_below < -50 or i_above < -50
    echo "ERROR: thr threshold $&k: bisection never bracketed the trip"
    quit 1
  end
  let trips[k] = sqrt(i_below * i_above) * 1e9
  let k = k + 1
end

let i_lo_na = trips[0]
let i_hi_na = trips[1]
let lo_err_pct = abs(i_lo_na - 100/3) / (100/3) * 100
let hi_err_pct = abs(i_hi_na - 300) / 300 * 100
echo "i_lo_na = $&i_lo_na"
echo "i_hi_na = $&i_hi_na"
echo "lo_err_pct = $&lo_err_pct"
echo "hi_err_pct = $&hi_err_pct"

* Pre-bias check: en_rep stays low, so the replica mirror runs on its pre-bias alone and
* integrates on C against the reference on 3C. The ratio of the two ramps is I_pb / (iref/3).
alterparam en_on = 0
reset
tran 2n 5950n 0 20n
let ramp_rep = -100
let ramp_ref = -100
meas tran ramp_rep find v(xdut.rep1) at=5690n
meas tran ramp_ref find v(xdut.ref3) at=5690n
if ramp_rep < -50 or ramp_ref < 0.05
  echo "ERROR: thr pre-bias ramps missing"
  quit 1
end
let prebias_na = ramp_rep / ramp_ref * 100 / 3
let prebias_err_pct = (ramp_rep / ramp_ref - 1) * 100
echo "prebias_na = $&prebias_na"
echo "prebias_err_pct = $&prebias_err_pct"
quit 0
.endc

.end
