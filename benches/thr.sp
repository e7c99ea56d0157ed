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
let te0 = t_window + 20e-9
let te1 = t_window + 220e-9
let tl0 = t_clear - 210e-9
let tl1 = t_clear - 10e-9

* every result is made before the first analysis, so that every plot shares it
let ntran = 0
let k = 0
let target = 0
let tc = 27
let slope = 0
let slope_pair = 0
let d_next = 0
let d_now = 0
let i_now = 0
let d_prev = 0
let i_prev = 1e-9
let f_now = 0
let f_prev = 0
let side_prev = 0
let lin_now = 0
let out_v = 0
let high = 0
let npoints = 0
let stage = 0
let have_below = 0
let have_above = 0
let d_below = 0
let i_below = 0
let f_below = 0
let d_above = 0
let i_above = 0
let f_above = 0
let have_low = 0
let have_high = 0
let d_low = 0
let i_low = 0
let d_high = 0
let i_high = 0
let z_est = 0
let ramp_ok = 0
let lo_points = 0
let hi_points = 0
let aim = 0
let i_zero = 0
let d_zero = 0
let d_ref = 0
let i_ref = 100e-9
let e0 = 0
let e1 = 0
let l0 = 0
let l1 = 0
let settle_now = 0
let settle_err = 100
let settle_dist = 100
let trips = vector(2)
let centre = vector(2)
let counts = vector(2)
let targets = vector(2)
let targets[0] = 100e-9 / 3
let targets[1] = 300e-9
let ramp_rep = 0
let ramp_ref = 0
let iota_a = 0
let t_ramp = 0
let prebias_na = 0
let prebias_err_pct = 0
let iota_ua = 0
let i_lo_na = 0
let i_hi_na = 0
let lo_err_pct = 0
let hi_err_pct = 0
let lo_offset_pct = 0
let hi_offset_pct = 0

* Each threshold is found in two stages. The first takes points until the zero of the
* end-of-window difference of its compared ramps (lo: rep1 - ref3, hi: rep3 - ref1) lies
* between two of them less than 15 % apart, so that a straight line places it, and until the
* comparator has decided low at one point and high at another. The difference is concave in
* the replica current, because the mirror starts every window from its I_LO pre-bias, and a
* line through two far points missed the decision by 4 to 20 %. The second stage halves the
* decision's bracket down to 0.65 %, so that offset and kickback stay in the figure.
while k < 2
  let target = targets[k]
  let have_below = 0
  let have_above = 0
  let have_low = 0
  let have_high = 0
  let npoints = 0
  let stage = 0
  let settle_dist = 100

  * The lo search starts from the typical die of tt (100 nA at dvg = 0) with a subthreshold
  * slope of n = 1.3 at 27 C, the hi search from the lo search's last point and its slope.
  if k = 0
    let d_ref = 0
    let i_ref = 100e-9
    let slope = 1.3 * 8.617e-5 * 300.15 * ln(10)
  end
  let d_next = d_ref + slope * log10(0.93 * target / i_ref)

  while stage < 2
    alterparam dvg = $&d_next
    reset
    tran 2n $&t_stop 0 20n
    let ntran = ntran + 1
    let npoints = npoints + 1
    let m_i = -100
    let m_a = -100
    let m_b = -100
    let m_out = -100
    meas tran m_i avg i(Vret) from=$&t_window to=$&t_clear
    if k = 0
      meas tran m_a find v(xdut.rep1) at=$&t_diff
      meas tran m_b find v(xdut.ref3) at=$&t_diff
      meas tran m_out find v(lo) at=$&t_decide
    else
      meas tran m_a find v(xdut.rep3) at=$&t_diff
      meas tran m_b find v(xdut.ref1) at=$&t_diff
      meas tran m_out find v(hi) at=$&t_decide
    end
    if m_i < 1e-12 or m_a < -50 or m_b < -50 or m_out < -50
      echo "ERROR: thr threshold $&k: measure failed"
      quit 1
    end
    let tc = v(temp_c)[0]
    let d_now = d_next
    let i_now = m_i
    let f_now = m_a - m_b
    let out_v = m_out
    let lin_now = 0
    if m_a < vsup - 0.5 and m_b < vsup - 0.5
      let lin_now = 1
    end
    let high = 0
    if out_v > half
      let high = 1
    end
    echo "thr threshold $&k stage $&stage dvg $&d_now irep $&i_now diff $&f_now out $&out_v"

    * Mirror settling at the lo threshold: ramp slope just after release against the end. The
    * point nearest the target keeps its figure.
    if k = 0
      let m_e0 = -100
      let m_e1 = -100
      let m_l0 = -100
      let m_l1 = -100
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
      if abs(log10(i_now / target)) < settle_dist
        let settle_dist = abs(log10(i_now / target))
        let settle_err = ((e1 - e0) / (l1 - l0) - 1) * 100
      end
    end

    * slope of dvg against the decade of replica current, from the last two points
    if npoints > 1 and abs(log10(i_now / i_prev)) > 0.004
      let slope = (d_now - d_prev) / log10(i_now / i_prev)
      if slope <= 0
        echo "ERROR: thr threshold $&k: replica current falls with its gate voltage"
        quit 1
      end
    end
    if npoints = 1 and k = 0
      let slope = 1.3 * 8.617e-5 * (tc + 273.15) * ln(10)
    end

    * nearest points on each side of the ramp zero, and of the decision
    if lin_now
      if f_now < 0
        if have_below = 0 or i_now > i_below
          let have_below = 1
          let d_below = d_now
          let i_below = i_now
          let f_below = f_now
        end
      else
        if have_above = 0 or i_now < i_above
          let have_above = 1
          let d_above = d_now
          let i_above = i_now
          let f_above = f_now
        end
      end
    end
    if high
      if have_high = 0 or d_now < d_high
        let have_high = 1
        let d_high = d_now
        let i_high = i_now
      end
    else
      if have_low = 0 or d_now > d_low
        let have_low = 1
        let d_low = d_now
        let i_low = i_now
      end
    end

    * Stage 0: points until the ramp zero is bracketed by two linear points less than 15 %
    * apart and the decision by a low and a high one. The ramp zero is estimated along the
    * secant of the last two differences (or taken as the target after one point), held within
    * a quarter of the target and four times it.
    if stage = 0
      let ramp_ok = 0
      if have_below and have_above
        if i_above le i_below
          echo "ERROR: thr threshold $&k: ramp difference not monotonic in the replica current"
          quit 1
        end
        if i_above / i_below < 1.15
          let ramp_ok = 1
        end
      end
      if ramp_ok and have_low and have_high
        let i_zero = i_below - f_below * (i_above - i_below) / (f_above - f_below)
        let slope_pair = (d_above - d_below) / log10(i_above / i_below)
        let d_zero = d_below + slope_pair * log10(i_zero / i_below)
        let centre[k] = i_zero * 1e9
        echo "thr threshold $&k interpolated irep $&i_zero dvg $&d_zero"
        let stage = 1
      else
        let z_est = target
        if have_below and have_above
          let z_est = i_below - f_below * (i_above - i_below) / (f_above - f_below)
        else
          if (npoints > 1) and (abs(f_now - f_prev) > 1e-5) and (abs(log10(i_now / i_prev)) > 0.004)
            let z_est = i_now - f_now * (i_now - i_prev) / (f_now - f_prev)
          end
        end
        if z_est < 0.25 * target
          let z_est = 0.25 * target
        end
        if z_est > 4 * target
          let z_est = 4 * target
        end
        if ramp_ok
          * the decision lies beyond the ramp bracket: 5 % past the nearest decision
          let aim = 0.95 * i_high / z_est
          if have_low
            let aim = 1.05 * i_low / z_est
          end
        else
          if have_below and have_above
            let aim = 0.97
            if i_above / z_est > z_est / i_below
              let aim = 1.03
            end
          else
            let aim = 1.04
            if have_above
              let aim = 0.96
            end
          end
        end
        let d_next = d_now + slope * log10(aim * z_est / i_now)
      end
      if npoints ge 7 and stage = 0
        echo "ERROR: thr threshold $&k: no bracket of the ramp zero and the decision in 7 points"
        quit 1
      end
    end

    * Stage 1: halve the decision's bracket down to 0.65 % of current
    if stage = 1
      if d_high le d_low
        echo "ERROR: thr threshold $&k: decisions not monotonic in the replica current"
        quit 1
      end
      if i_high / i_low < 1.0065
        let stage = 2
      else
        let d_next = (d_low + d_high) / 2
      end
      if npoints ge 16
        echo "ERROR: thr threshold $&k: decision not bracketed in 16 points"
        quit 1
      end
    end

    let side_prev = (f_now < 0)
    let d_prev = d_now
    let i_prev = i_now
    let f_prev = f_now
  end
  let trips[k] = sqrt(i_low * i_high) * 1e9
  let counts[k] = npoints
  let d_ref = d_now
  let i_ref = i_now
  let k = k + 1
end

let i_lo_na = trips[0]
let i_hi_na = trips[1]
let lo_err_pct = abs(i_lo_na - 100/3) / (100/3) * 100
let hi_err_pct = abs(i_hi_na - 300) / 300 * 100
let lo_offset_pct = (i_lo_na / centre[0] - 1) * 100
let hi_offset_pct = (i_hi_na / centre[1] - 1) * 100
let lo_points = counts[0]
let hi_points = counts[1]
echo "i_lo_na = $&i_lo_na"
echo "i_hi_na = $&i_hi_na"
echo "lo_err_pct = $&lo_err_pct"
echo "hi_err_pct = $&hi_err_pct"
echo "lo_cmp_shift_pct = $&lo_offset_pct"
echo "hi_cmp_shift_pct = $&hi_offset_pct"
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
echo "lo_points = $&lo_points"
echo "hi_points = $&hi_points"
echo "transients = $&ntran"
quit 0
.endc

.end
