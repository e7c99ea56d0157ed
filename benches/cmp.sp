* cmp decision time at 2 mV overdrive on the integrating nodes

.include ../cells/cmp.spice

.param vcm=0.5 polarity=1
.param t_clear=100n t_compare=200n t_end=300n edge=100p

Vdd vdd 0 {vdd}

* Inputs sit on their integrating capacitors, C on inp and 3C on inm as for the lo comparator.
* The 1 GOhm feeds only set the operating point and are open on the time scale of a decision.
Vinp inp_src 0 {vcm + polarity*0.001}
Vinm inm_src 0 {vcm - polarity*0.001}
Rinp inp_src inp 1G
Rinm inm_src inm 1G
XCP inp 0 sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCM1 inm 0 sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCM2 inm 0 sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCM3 inm 0 sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85

* dummy comparator of the 3C node
XDUM inm inm en clr dum vdd 0 cmp

* sequencer outputs through kit buffers
Vclr clr_src 0 PWL(0 0 {t_clear} 0 {t_clear+edge} {vdd} {t_compare} {vdd} {t_compare+edge} 0)
Ven en_src 0 PWL(0 0 {t_compare} 0 {t_compare+edge} {vdd} {t_end} {vdd})
Rclr clr_src clr_in 50
Ren en_src en_in 50
XBCLR clr_in 0 0 vdd vdd clr sky130_fd_sc_hd__buf_2
XBEN en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

XDUT inp inm en clr q vdd 0 cmp
XLOAD q 0 0 vdd vdd q_buf sky130_fd_sc_hd__buf_2

.ic v(q)=0 v(xdut.qb)={vdd} v(dum)=0 v(xdum.qb)={vdd}

.control
set num_threads=1
save v(en) v(q) v(inp) v(inm) v(xdut.set_b) v(xdut.rst_b)

* Decision time runs from en to the latch input on the winning side. kick_mv is the change
* of inp - inm from the end of the clear cycle to that moment.
let levels = vector(3)
let levels[0] = 0.1
let levels[1] = 0.5
let levels[2] = 0.6
let k = 0
while k < 3
  let level = levels[k]
  let worst = 0
  let s = 0
  while s < 2
    let sign = 1 - 2*s
    alterparam vcm = $&level
    alterparam polarity = $&sign
    reset
    tran 0.1n 300n 0 1n
    let half = vecmax(v(en)) / 2
    let t_en = -1
    let t_win = -1
    let lose_min = -1
    let q_end = -1
    let dv_before = -100
    let dv_win = -100
    meas tran t_en when v(en)=half rise=1
    if sign > 0
      meas tran t_win when v(xdut.set_b)=half fall=1
      meas tran lose_min min v(xdut.rst_b) from=100n to=300n
    else
      meas tran t_win when v(xdut.rst_b)=half fall=1
      meas tran lose_min min v(xdut.set_b) from=100n to=300n
    end
    meas tran q_end find v(q) at=299n
    let vdiff = v(inp) - v(inm)
    meas tran dv_before find vdiff at=199n
    if t_win > 0
      meas tran dv_win find vdiff at=$&t_win
    end
    if t_en < 0 or t_win < t_en or lose_min < half or q_end < -50 or dv_before < -50 or dv_win < -50
      echo "ERROR: cmp at $&level V, sign $&sign: no decision"
      quit 1
    end
    if (sign > 0 and q_end < half) or (sign < 0 and q_end > half)
      echo "ERROR: cmp at $&level V, sign $&sign: wrong decision"
      quit 1
    end
    let t_dec = (t_win - t_en) * 1e9
    let kick = (dv_win - dv_before) * 1e3
    if t_dec > worst
      let worst = t_dec
    end
    let tag = level * 10
    if sign > 0
      echo "t_dec_ns_cm0p{$&tag}_pos = $&t_dec"
      echo "kick_mv_cm0p{$&tag}_pos = $&kick"
    else
      echo "t_dec_ns_cm0p{$&tag}_neg = $&t_dec"
      echo "kick_mv_cm0p{$&tag}_neg = $&kick"
    end
    let s = s + 1
  end
  echo "t_dec_ns_cm0p$&tag = $&worst"
  let k = k + 1
end
quit 0
.endc

.end
