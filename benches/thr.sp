* lmon_core trip currents: interpolated start, then bisection of each comparator's decision

.include ../cells/replica.spice
.include ../cells/mirror.spice
.include ../cells/intcap.spice
.include ../cells/cmp.spice
.include ../cells/lmon_core.spice
.include vgrep.inc

* vgrep offset from the typical die, moved by the search
.param dvg=0

* 0 holds en_rep low through the whole sequence, for the pre-bias check
.param en_on=1

* sequence as cal_seq runs it: sync 2 cycles, settle N_SETTLE, window 40, clear 1, compare 1
.param n_settle=10
.param t_settle=200n
.param t_window={t_settle + n_settle*100n}
.param t_clear={t_window + 4000n}
.param t_compare={t_clear + 100n}
.param t_apply={t_compare + 100n}
.param edge=100p
.csparam t_window={t_window}
.csparam t_clear={t_clear}
.csparam t_apply={t_apply}

* supplies and references
Vdd vdd 0 {vdd}
Bvg vg_src 0 V = vg_typ_a0 + vg_typ_a1*temper + vg_typ_a2*temper*temper + dvg
Rvg vg_src vgrep 10k
Rret vssrep ret 10k
Vret ret 0 0
Iref iref 0 100n
Rshunt iref 0 1G
Btemp temp_c 0 V = temper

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
save v(lo) v(hi) v(vdd) v(temp_c) i(Vret) i(Viota) v(xdut.rep1) v(xdut.rep3) v(xdut.ref3) v(xdut.ref1)

let vsup = @vdd[dc]
let half = vsup / 2
let t_stop = t_apply + 50e-9
let t_diff = t_clear - 5e-9
let t_decide = t_stop - 60e-9

* every result is made before the first analysis, so that every plot shares it
let d_first = 0
let i_first = 0
let r1 = 0
let r3 = 0
let f3 = 0
let f1 = 0
let tc = 0
let diff_first = vector(2)
let top_first = vector(2)
let slope_guess = 0
let diff_lo = 0
let diff_hi = 0
let k = 0
let target = 0
let use_first = 0
let d_a = 0
let i_a = 0
let diff_a = 0
let d_b = 0
let npoints = 0
let wanted = 0
let i_b = 0
let na = 0
let nb = 0
let diff_b = 0
let i_zero = 0
let slope = 0
let d_zero = 0
let span = 0
let lower = 0
let upper = 0
let i_lower = 0
let i_upper = 0
let halvings = 0
let moves = 0
let searching = 0
let mode = 0
let mid = 0
let out_v = 0
let irep = 0
let te0 = 0
let te1 = 0
let tl0 = 0
let tl1 = 0
let e0 = 0
let e1 = 0
let l0 = 0
let l1 = 0
let above = 0
let aim = 0
let i_lo_na = 0
let i_hi_na = 0
let lo_err_pct = 0
let hi_err_pct = 0
let lo_offset_pct = 0
let hi_offset_pct = 0
let ramp_rep = 0
let ramp_ref = 0
let iota_a = 0
let t_ramp = 0
let prebias_na = 0
let prebias_err_pct = 0
let iota_ua = 0
let targets = vector(2)
let targets[0] = 100e-9 / 3
let targets[1] = 300e-9

* The search aims the bisection at the zero of the end-of-window difference of each pair of
* compared ramps (lo: rep1 - ref3, hi: rep3 - ref1). That difference is linear in the replica
* current, so two transients place it; the bisection of the comparator's own decision over
* +-5 % of that current then keeps offset and kickback in the figure.
let ntran = 0
let trips = vector(2)
let centre = vector(2)
let settle_err = 100

* shared first transient at the typical die
let d_first = 0
alterparam dvg = $&d_first
reset
tran 2n $&t_stop 0 20n
let ntran = ntran + 1
let m_i = -100
let m_r1 = -100
let m_r3 = -100
let m_f3 = -100
let m_f1 = -100
meas tran m_i avg i(Vret) from=$&t_window to=$&t_clear
meas tran m_r1 find v(xdut.rep1) at=$&t_diff
meas tran m_r3 find v(xdut.rep3) at=$&t_diff
meas tran m_f3 find v(xdut.ref3) at=$&t_diff
meas tran m_f1 find v(xdut.ref1) at=$&t_diff
let i_first = m_i
let r1 = m_r1
let r3 = m_r3
let f3 = m_f3
let f1 = m_f1
let tc = v(temp_c)[0]
if i_first < 1e-12 or r1 < -50 or r3 < -50 or f3 < -50 or f1 < -50
  echo "ERROR: thr first transient: measure failed"
  quit 1
end
let diff_first[0] = r1 - f3
let diff_first[1] = r3 - f1
let top_first[0] = r1
if f3 > r1
  let top_first[0] = f3
end
let top_first[1] = r3
if f1 > r3
  let top_first[1] = f1
end
* Subthreshold slope for the first guesses only, n = 1.3; the interpolation corrects it.
let slope_guess = 1.3 * 8.617e-5 * (tc + 273.15) * ln(10)
let diff_lo = diff_first[0]
let diff_hi = diff_first[1]
echo "thr first dvg $&d_first irep $&i_first diff_lo $&diff_lo diff_hi $&diff_hi"

let k = 0
while k < 2
  let target = targets[k]

  * interpolation points a and b; the first transient serves as a when its ramps are
  * linear (below vdd - 0.5 V) and far enough from b
  let use_first = 0
  if top_first[k] < vsup - 0.5 and top_first[k] > 0.02
    let use_first = 1
  end
  let d_a = d_first
  let i_a = i_first
  let diff_a = diff_first[k]
  let d_b = d_first + slope_guess * log10(target / i_first)
  let npoints = 0
  let wanted = 2 - use_first
  while npoints < wanted
    alterparam dvg = $&d_b
    reset
    tran 2n $&t_stop 0 20n
    let ntran = ntran + 1
    let m_i = -100
    let m_a = -100
    let m_b = -100
    meas tran m_i avg i(Vret) from=$&t_window to=$&t_clear
    if k = 0
      meas tran m_a find v(xdut.rep1) at=$&t_diff
      meas tran m_b find v(xdut.ref3) at=$&t_diff
    else
      meas tran m_a find v(xdut.rep3) at=$&t_diff
      meas tran m_b find v(xdut.ref1) at=$&t_diff
    end
    let i_b = m_i
    let na = m_a
    let nb = m_b
    if i_b < 1e-12 or na < -50 or nb < -50
      echo "ERROR: thr threshold $&k interpolation: measure failed"
      quit 1
    end
    if na > vsup - 0.5 or nb > vsup - 0.5
      echo "ERROR: thr threshold $&k interpolation: ramp above the linear range at dvg $&d_b"
      quit 1
    end
    let diff_b = na - nb
    echo "thr threshold $&k point dvg $&d_b irep $&i_b diff $&diff_b"
    let npoints = npoints + 1
    if npoints = wanted and use_first = 1 and abs(log10(i_b / i_first)) < 0.03
      let wanted = wanted + 1
    end
    if npoints < wanted
      * The first transient was out of range or too close: b becomes a, and the next point
      * aims 15 % to the far side of the target.
      let d_a = d_b
      let i_a = i_b
      let diff_a = diff_b
      let aim = 1.15
      if i_a > target
        let aim = 0.87
      end
      let d_b = d_a + slope_guess * log10(aim * target / i_a)
    end
  end
  if abs(diff_b - diff_a) < 1e-6 or abs(log10(i_b / i_a)) < 0.02
    echo "ERROR: thr threshold $&k: interpolation points too close"
    quit 1
  end
  let i_zero = i_a - diff_a * (i_b - i_a) / (diff_b - diff_a)
  if i_zero <= 0
    echo "ERROR: thr threshold $&k: interpolated current not positive"
    quit 1
  end
  let slope = (d_b - d_a) / (log10(i_b) - log10(i_a))
  if slope <= 0
    echo "ERROR: thr threshold $&k: replica current falls with its gate voltage"
    quit 1
  end
  let d_zero = d_a + slope * log10(i_zero / i_a)
  let centre[k] = i_zero * 1e9
  echo "thr threshold $&k interpolated irep $&i_zero dvg $&d_zero"

  * bisection over +-5 %; an end that no step confirmed is checked, and the range moves
  * by its own width if the trip lies beyond it
  let span = slope * log10(1.05)
  let lower = d_zero - span
  let upper = d_zero + span
  let i_lower = -1
  let i_upper = -1
  let halvings = 0
  let moves = 0
  let searching = 1
  while searching
    let mode = 0
    let mid = (lower + upper) / 2
    if halvings ge 4
      if i_lower < 0
        let mode = 1
        let mid = lower
      else
        if i_upper < 0
          let mode = 2
          let mid = upper
        else
          let searching = 0
        end
      end
    end
    if searching
      alterparam dvg = $&mid
      reset
      tran 2n $&t_stop 0 20n
      let ntran = ntran + 1
      let m_out = -100
      let m_i = -100
      if k = 0
        meas tran m_out find v(lo) at=$&t_decide
      else
        meas tran m_out find v(hi) at=$&t_decide
      end
      meas tran m_i avg i(Vret) from=$&t_window to=$&t_clear
      let out_v = m_out
      let irep = m_i
      if out_v < -50 or irep < -50
        echo "ERROR: thr threshold $&k bisection: measure failed"
        quit 1
      end

      * mirror settling at the lo threshold: ramp slope just after release against the end
      if k = 0
        let m_e0 = -100
        let m_e1 = -100
        let m_l0 = -100
        let m_l1 = -100
        let te0 = t_window + 20e-9
        let te1 = t_window + 220e-9
        let tl0 = t_clear - 210e-9
        let tl1 = t_clear - 10e-9
        meas tran m_e0 find v(xdut.rep1) at=$&te0
        meas tran m_e1 find v(xdut.rep1) at=$&te1
        meas tran m_l0 find v(xdut.rep1) at=$&tl0
        meas tran m_l1 find v(xdut.rep1) at=$&tl1
        let e0 = m_e0
        let e1 = m_e1
        let l0 = m_l0
        let l1 = m_l1
        if e0 < -50 or e1 < -50 or l0 < -50 or l1 < -50 or l1 - l0 < 1e-4
          echo "ERROR: thr settling measure failed"
          quit 1
        end
        let settle_err = ((e1 - e0) / (l1 - l0) - 1) * 100
      end

      let above = 0
      if out_v > half
        let above = 1
      end
      echo "thr threshold $&k mode $&mode dvg $&mid irep $&irep out $&out_v"
      if mode = 0
        if above
          let upper = mid
          let i_upper = irep
        else
          let lower = mid
          let i_lower = irep
        end
        let halvings = halvings + 1
      end
      if mode = 1
        if above
          let upper = lower
          let i_upper = irep
          let lower = lower - 2 * span
          let i_lower = -1
          let halvings = 0
          let moves = moves + 1
        else
          let i_lower = irep
        end
      end
      if mode = 2
        if above
          let i_upper = irep
        else
          let lower = upper
          let i_lower = irep
          let upper = upper + 2 * span
          let i_upper = -1
          let halvings = 0
          let moves = moves + 1
        end
      end
      if moves > 3
        echo "ERROR: thr threshold $&k: trip not found within +-20 % of the interpolated point"
        quit 1
      end
    end
  end
  let trips[k] = sqrt(i_lower * i_upper) * 1e9
  let k = k + 1
end

let i_lo_na = trips[0]
let i_hi_na = trips[1]
let lo_err_pct = abs(i_lo_na - 100/3) / (100/3) * 100
let hi_err_pct = abs(i_hi_na - 300) / 300 * 100
let lo_offset_pct = (i_lo_na / centre[0] - 1) * 100
let hi_offset_pct = (i_hi_na / centre[1] - 1) * 100
echo "i_lo_na = $&i_lo_na"
echo "i_hi_na = $&i_hi_na"
echo "lo_err_pct = $&lo_err_pct"
echo "hi_err_pct = $&hi_err_pct"
echo "lo_decision_shift_pct = $&lo_offset_pct"
echo "hi_decision_shift_pct = $&hi_offset_pct"
echo "settle_err_pct = $&settle_err"

* Pre-bias check: en_rep stays low, so the replica mirror runs on its pre-bias alone and
* integrates on C against the reference on 3C. The ratio of the two ramps is I_pb / (iref/3).
alterparam en_on = 0
reset
tran 2n $&t_stop 0 20n
let ntran = ntran + 1
let ramp_rep = -100
let ramp_ref = -100
let iota_a = -100
let t_ramp = t_clear - 10e-9
meas tran ramp_rep find v(xdut.rep1) at=$&t_ramp
meas tran ramp_ref find v(xdut.ref3) at=$&t_ramp
meas tran iota_a avg i(Viota) from=100n to=190n
if ramp_rep < -50 or ramp_ref < 0.05 or iota_a < -50
  echo "ERROR: thr pre-bias ramps missing"
  quit 1
end
let prebias_na = ramp_rep / ramp_ref * 100 / 3
let prebias_err_pct = (ramp_rep / ramp_ref - 1) * 100
let iota_ua = iota_a * 1e6
echo "prebias_na = $&prebias_na"
echo "prebias_err_pct = $&prebias_err_pct"
echo "iota_ua = $&iota_ua"
echo "transients = $&ntran"
quit 0
.endc

.end
