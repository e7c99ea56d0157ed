* snm cell: read static noise margin of one bitcell under the biases that the replica's current allows

* Vforce selects the forced node (1: q, 0: qb) and Vpw the bias. Both are sources rather than
* parameters, so that the sweeps need no reset.
Vforce force 0 1

Vdd vdd 0 {vdd}

* bitcell in read: wordline and both bitlines on the supply
* Bitlines sit on the supply itself rather than on a precharge device, the harder read condition.
Vpw vpw_src 0 0
Rpw vpw_src vpw 10k
Xcell vdd vdd vdd vdd 0 vpw bitcell

* butterfly instruments, rotated 45 degrees (Seevinck)
* s sweeps -1 to 1 and u = s*vdd/sqrt(2) is the distance across the diagonal. With force at 1
* the q node is forced to sqrt(2)*u + v(qb), so qb traces the inverter driven from q; with
* force at 0 qb is forced to v(q) - sqrt(2)*u and q traces the other inverter.
Vs s 0 0
Bu u 0 V = v(s)*vdd/1.41421356
Gq 0 xcell.q cur = v(force)*10*(1.41421356*v(u) + v(xcell.qb) - v(xcell.q))
Gqb 0 xcell.qb cur = (1 - v(force))*10*(v(xcell.q) - 1.41421356*v(u) - v(xcell.qb))

.control
set num_threads=1

* biases to try, from the replica's current (i_rep_na, a csparam from snm_replica); vpw_offset_mv
* moves the p-well off each level, to judge the cell at the edges of its excursion during accesses
* Bookkeeping lives in variables because vectors stay behind in the plot of their analysis.
if i_rep_na le 0
  echo "error: no replica current"
  quit 1
end
let i_lo = 100/3
let i_hi = 300
let flag = i_rep_na lt i_lo*1.3
set try_fbb = $&flag
let flag = (i_rep_na gt i_lo*0.7) & (i_rep_na lt i_hi*1.3)
set try_zbb = $&flag
let flag = i_rep_na gt i_hi*0.7
set try_rbb = $&flag

* one pair of sweeps for each bias tried, keeping the lowest margin
set rsnm = 1000
set bias_mv = 9999
foreach bias 250 0 -250
  if $bias gt 0
    set try = $try_fbb
    set name = fbb
  end
  if $bias eq 0
    set try = $try_zbb
    set name = zbb
  end
  if $bias lt 0
    set try = $try_rbb
    set name = rbb
  end
  if $try
    * A step of 0.01 in s reads each lobe within 0.2 mV of a step of 0.004.
    let vpw_level = $bias*1e-3 + vpw_offset_mv*1e-3
    alter vpw dc = $&vpw_level
    alter vforce dc = 1
    dc vs -1 1 0.01
    let va = (v(xcell.q) + v(xcell.qb))/1.41421356
    set first = $curplot
    alter vforce dc = 0
    dc vs -1 1 0.01
    let vb = (v(xcell.q) + v(xcell.qb))/1.41421356
    let d = {$first}.va - vb

    * lobes lie between the outer crossings, which are the stable points
    let s_first = 2
    let s_last = -2
    let lobe_pos = -1
    let lobe_neg = 1
    meas dc s_first when d=0 cross=1
    meas dc s_last when d=0 cross=LAST
    if s_last gt s_first
      meas dc lobe_pos max d from=$&s_first to=$&s_last
      meas dc lobe_neg min d from=$&s_first to=$&s_last
      let margin = 1e3*min(lobe_pos, -lobe_neg)/1.41421356
    else
      echo "note: $name leaves one stable point"
      let margin = 0
    end
    echo "rsnm_mv_$name = $&margin"
    if margin lt $rsnm
      set rsnm = $&margin
      set bias_mv = $bias
    end
  end
end

if $bias_mv eq 9999
  echo "error: no bias selected"
  quit 1
end
echo "bias_mv = $bias_mv"
echo "rsnm_mv = $rsnm"
echo "cell_done = 1"
.endc

.end
