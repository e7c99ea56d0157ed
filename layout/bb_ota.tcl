# bb_ota: two-stage Miller OTA of the body-bias follower, thick oxide, vdd to vneg

namespace eval bbd {
    namespace path ::lmon
}

# S/D columns of the booster's PMOS row start here; its devices stand on this line
set bbd::sre_p_bottom 11.6

# One booster row from x_start: places the plan's devices, draws each group's gate line with
# its short gates joined to it, and appends their S/D and riser columns. A riser takes the gate
# line up or down to its track in the gap after its group. Returns the right end and the
# outermost gate line.
proc bbd::sre_row {plan x_start side columns_var} {
    upvar $columns_var columns
    variable sre_p_bottom
    set gap 0.9
    set x $x_start
    set previous 0.0
    set group {}
    set extreme [expr {$side eq "n" ? 1e9 : -1e9}]
    foreach {kind a b c d e} $plan {
        if {$kind eq "riser"} {
            set x_riser [expr {$x + $previous + $gap / 2.0}]
            set gates [lsort -real -index 1 $group]
            set y_line [lindex $gates [expr {$side eq "n" ? 0 : "end"}] 1]
            set x_left [expr {[lindex [lsort -real -index 0 $group] 0 0] - 0.23}]
            rect m1 $x_left [expr {$y_line - 0.115}] [expr {$x_riser + 0.115}] [expr {$y_line + 0.115}]
            foreach pair $group {
                lassign $pair x_gate y_gate
                if {$y_gate != $y_line} { vertical m1 $x_gate $y_gate $y_line 0.23 }
            }
            lappend columns $a $x_riser $y_line
            set extreme [expr {$side eq "n" ? min($extreme, $y_line) : max($extreme, $y_line)}]
            set group {}
            set x $x_riser
            set previous [expr {-$gap / 2.0}]
            continue
        }
        set w $a
        set l $b
        set half [expr {$l / 2.0 + ($side eq "n" ? 0.29 : 0.47)}]
        set x [expr {$x + $previous + $gap + $half}]
        if {$side eq "n"} {
            set y [expr {2.0 - $w / 2.0}]
            set y_end 2.155
            set y_gate [expr {$y - $w / 2.0 - 0.12}]
        } else {
            set y [expr {$sre_p_bottom + $w / 2.0 + 0.18}]
            set y_end $sre_p_bottom
            set y_gate [expr {$y + $w / 2.0 + 0.14}]
        }
        place sre_$kind $x $y
        set offset [expr {$l / 2.0 + 0.145}]
        lappend columns $c [expr {$x - $offset}] $y_end $d [expr {$x + $offset}] $y_end
        lappend group [list $x $y_gate]
        set previous $half
    }
    list $x $extreme
}

proc bbd::bb_ota {} {
    variable sre_p_bottom
    # device cells
    set nfet sky130_fd_pr__nfet_g5v0d10v5
    set pfet sky130_fd_pr__pfet_g5v0d10v5
    device ota_nunit $nfet {w 4 l 2 guard 0 topc 0 botc 1}
    device ota_punit $pfet {w 8 l 2 guard 0 topc 1 botc 0}
    device ota_pair $pfet {w 20 l 1 guard 0 topc 1 botc 0}
    device ota_zres sky130_fd_pr__res_high_po_0p35 {l 12.5 guard 0}
    set cc_size 24.5
    device ota_cc sky130_fd_pr__cap_mim_m3_1 [list w $cc_size l $cc_size]
    foreach {name w l} {n4l2 4 2 n1 1 0.5 n2 2 0.5 n6 6 0.5} {
        device sre_$name $nfet [list w $w l $l guard 0 topc 0 botc 1]
    }
    foreach {name w l} {p8l2 8 2 p1 1 0.5 p5 5 0.5 q4 4 1} {
        device sre_$name $pfet [list w $w l $l guard 0 topc 1 botc 0]
    }

    load bb_ota
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    select clear

    # Unit plans, left to right. NMOS: the x5 bias mirror with its output unit in the
    # middle, the load mirror, the second stage. PMOS: the pb diode, tail and second
    # stage units mirrored about the row centre. Pair: A (inp) and B (inn) in ABBA.
    set nplan {D B0 B0 B1 B0 B0 D M3 M4 D M6 M6 M6 M6 M6 M6 D}
    set half {M7 M7 M7 MT M7 M7 P0 MT M7}
    set pplan [concat D $half [lreverse $half] D]
    set qplan {D A B B A D}

    # source, drain and gate nets of each unit kind
    set nets {
        D  {vneg vneg vneg}
        B0 {vneg ib ib}
        B1 {vneg pb ib}
        M3 {vneg o1 d2}
        M4 {vneg d2 d2}
        M6 {vneg out o1}
        PD {vdd vdd vdd}
        P0 {vdd pb pb}
        MT {vdd cs pb}
        M7 {vdd out pb}
        QD {cs cs cs}
        A  {cs o1 inp}
        B  {cs d2 inn}
    }

    # Rows. The PMOS row sits half a pitch off the NMOS row, so that no column from
    # above lines up with one from below in the channel between them.
    set pitch 3.4
    set x_n 7.0
    set x_p 22.3
    set x_q 4.0
    set pitch_q 2.4
    set y_n 0.0
    set y_p 15.0
    set y_q 21.0

    # channel tracks on metal2, bottom up
    set tracks {vneg ib pb d2 o1 out cs vdd}
    set y_track 3.6
    foreach net $tracks {
        set track($net) $y_track
        set y_track [expr {$y_track + 0.8}]
    }
    # cz keeps a short track of its own below vneg, because vneg runs on to the booster
    set track(cz) [expr {$track(vneg) - 0.8}]

    # Columns as net, x and the y of their far end (riser: joined on metal3 instead), each
    # dropped to its own track with a via; the tracks then span their columns
    set columns {}

    # NMOS row: gate contacts at the bottom, columns up to the channel
    set n_top [expr {$y_n + 2.155}]
    set n_gate [expr {$y_n - 2.12}]
    set n_foot [expr {$y_n - 1.845}]
    set i 0
    foreach kind $nplan {
        set x [expr {$x_n + $i * $pitch}]
        place ota_nunit $x $y_n
        lassign [dict get $nets $kind] source drain gate
        lappend columns $source [expr {$x - 1.145}] $n_top $drain [expr {$x + 1.145}] $n_top
        if {$kind eq "D"} {
            rect m1 [expr {$x - 1.26}] [expr {$n_gate - 0.115}] [expr {$x + 1.26}] $n_foot
        } elseif {$drain eq $gate} {
            rect m1 [expr {$x + 0.9}] [expr {$n_gate - 0.115}] [expr {$x + 1.26}] $n_foot
        }
        set n_x($i) $x
        incr i
    }

    # NMOS gate lines, one a group
    foreach {first last} {1 5 7 8 10 15} {
        rect m1 [expr {$n_x($first) - 0.98}] [expr {$n_gate - 0.115}] \
            [expr {$n_x($last) + 0.98}] [expr {$n_gate + 0.115}]
    }

    # second-stage gates rise to o1 on metal3 over the middle unit
    set x_riser $n_x(12)
    via1 $x_riser $n_gate
    vertical m2 $x_riser $n_gate [expr {$y_n - 1.0}] 0.3
    via2 $x_riser [expr {$y_n - 1.0}]
    vertical m3 $x_riser [expr {$y_n - 1.0}] $track(o1) 0.4
    via2 $x_riser $track(o1)
    lappend columns o1 $x_riser riser

    # PMOS row: gate contacts on top, joined by the pb line, columns down to the channel
    set p_bottom [expr {$y_p - 4.18}]
    set p_top [expr {$y_p + 3.82}]
    set p_gate [expr {$y_p + 4.14}]
    set j 0
    foreach kind $pplan {
        set x [expr {$x_p + $j * $pitch}]
        place ota_punit $x $y_p
        if {$kind eq "D"} { set kind PD }
        lassign [dict get $nets $kind] source drain gate
        lappend columns $source [expr {$x - 1.145}] $p_bottom $drain [expr {$x + 1.145}] $p_bottom
        if {$kind eq "PD"} {
            rect m1 [expr {$x - 1.26}] $p_top [expr {$x + 1.26}] [expr {$p_gate + 0.115}]
        } elseif {$drain eq $gate} {
            rect m1 [expr {$x + 1.03}] $p_top [expr {$x + 1.26}] [expr {$p_gate + 0.115}]
        }
        set p_x($j) $x
        incr j
    }
    set last_p [expr {[llength $pplan] - 1}]
    rect m1 [expr {$p_x(1) - 0.98}] [expr {$p_gate - 0.115}] \
        [expr {$p_x([expr {$last_p - 1}]) + 0.98}] [expr {$p_gate + 0.115}]

    # input pair, gates up to the inn and inp lines above the well
    set q_bottom [expr {$y_q - 10.18}]
    set q_top [expr {$y_q + 9.82}]
    set q_gate [expr {$y_q + 10.14}]
    set y_inn [expr {$y_q + 12.2}]
    set y_inp [expr {$y_q + 13.0}]
    set k 0
    foreach kind $qplan {
        set x [expr {$x_q + $k * $pitch_q}]
        place ota_pair $x $y_q
        if {$kind eq "D"} { set kind QD }
        lassign [dict get $nets $kind] source drain gate
        lappend columns $source [expr {$x - 0.645}] $q_bottom $drain [expr {$x + 0.645}] $q_bottom
        if {$kind eq "QD"} {
            rect m1 [expr {$x - 0.76}] $q_top [expr {$x + 0.76}] [expr {$q_gate + 0.115}]
        } else {
            set y_line [expr {$gate eq "inp" ? $y_inp : $y_inn}]
            vertical m1 $x $q_gate $y_line 0.23
            via1 $x $y_line
            lappend line($gate) $x
        }
        set q_x($k) $x
        incr k
    }
    set last_q [expr {[llength $qplan] - 1}]

    # pair well on cs, PMOS well on vdd, NMOS p-well on vneg in a deep n-well on vdd
    set q_ring [list [expr {$q_x(0) - 1.39}] [expr {$y_q - 10.785}] \
        [expr {$q_x($last_q) + 1.39}] [expr {$q_top + 1.08}]]
    box_at {*}$q_ring
    sky130::mvnwell_draw
    set p_ring [list [expr {$p_x(0) - 1.89}] [expr {$p_bottom - 0.6}] \
        [expr {$p_x($last_p) + 1.89}] [expr {$p_top + 1.08}]]
    box_at {*}$p_ring
    sky130::mvnwell_draw
    set last_n [expr {[llength $nplan] - 1}]
    set n_ring [list [expr {$n_x(0) - 2.1}] [expr {$y_n - 3.2}] \
        [expr {$n_x($last_n) + 2.1}] [expr {$y_n + 3.1}]]
    box_at {*}$n_ring
    sky130::mvsubconn_guard_draw
    lassign $n_ring x1 y1 x2 y2
    set dnwell [list [expr {$x1 - 2.0}] [expr {$y1 - 2.0}] [expr {$x2 + 2.0}] [expr {$y2 + 2.0}]]
    box_at {*}$dnwell
    sky130::mvdeep_nwell_draw

    # ring taps, each on a column of its own
    set x_gap [expr {([lindex $q_ring 2] + [lindex $p_ring 0]) / 2.0}]
    set y_dn_ring [expr {[lindex $dnwell 3] + 0.03}]
    foreach {net x y} [list \
        vneg [lindex $n_ring 0] [lindex $n_ring 3] \
        vdd $x_gap $y_dn_ring \
        cs [lindex $q_ring 0] [lindex $q_ring 1] \
        vdd [lindex $p_ring 0] [lindex $p_ring 1]] {
        mcon $x $y
        lappend columns $net $x $y
    }

    # Miller zero resistor, four segments with both ends at the bottom
    set x_rz [expr {[lindex $p_ring 2] + 2.5}]
    set y_rz [expr {$q_bottom + 8.4}]
    set rz_end 7.245
    for {set s 0} {$s < 4} {incr s} {
        place ota_zres [expr {$x_rz + $s}] $y_rz
    }
    set rz_low [expr {$y_rz - $rz_end}]
    set rz_high [expr {$y_rz + $rz_end}]
    foreach {first y} [list 0 $rz_high 1 $rz_low 2 $rz_high] {
        set x [expr {$x_rz + $first}]
        rect m1 [expr {$x - 0.125}] [expr {$y - 0.3}] [expr {$x + 1.125}] [expr {$y + 0.3}]
    }
    lappend columns o1 $x_rz $rz_low cz [expr {$x_rz + 3}] $rz_low

    # Miller capacitor, out on the top plate (metal4) and cz on the bottom plate (metal3)
    set cc_half [expr {$cc_size / 2.0}]
    set x_cc [expr {$x_rz + 5.0 + $cc_half + 0.93}]
    set y_cc [expr {$track(vdd) + 1.1 + $cc_half + 0.2}]
    place ota_cc $x_cc $y_cc
    set cc_bottom [expr {$y_cc - $cc_half - 0.2}]
    set x_cz [expr {$x_cc - $cc_half + 0.75}]
    vertical m3 $x_cz $track(cz) [expr {$cc_bottom + 0.5}] 0.5
    via2 $x_cz $track(cz)
    lappend columns cz $x_cz riser
    set x_out [expr {$x_cc - $cc_size * 2.0 / 7.0}]
    vertical m4 $x_out [expr {$track(out) + 0.2}] [expr {$y_cc - $cc_half + 0.75}] 0.6
    via via3 [expr {$x_out - 0.2}] [expr {$track(out) + 0.4}] [expr {$x_out + 0.2}] [expr {$track(out) + 0.8}]
    vertical m3 $x_out $track(out) [expr {$track(out) + 0.85}] 0.5
    via2 $x_out $track(out)
    lappend columns out $x_out riser


    # Slew booster right of the Miller capacitor. Its rows share the channel tracks, and its own
    # nets take the y of tracks that end before it (d2, cs, cz) and two more above vdd.
    set x_sre [expr {$x_cc + 13.18 + 5.0}]
    set track(x) $track(d2)
    set track(cs2) $track(cs)
    set track(y) $track(cz)
    set track(m) [expr {$track(vdd) + 0.8}]
    set track(m2) [expr {$track(vdd) + 1.6}]
    set sre_tracks {x cs2 y m m2}

    # booster NMOS row: tops level with the main row, gate lines below
    set sre_n {
        n4l2 4 2 vneg x ib
        n4l2 4 2 vneg y ib
        riser ib - - - -
        n1 1 0.5 vneg x x
        n6 6 0.5 vneg o1 x
        n6 6 0.5 vneg o1 x
        n6 6 0.5 vneg m x
        riser x - - - -
        n1 1 0.5 vneg y y
        n2 2 0.5 vneg m2 y
        riser y - - - -
    }
    # The ring sits 0.81 um from the end devices as in the main row, which keeps its thick-oxide
    # strip joined to theirs.
    set x1 [expr {$x_sre + 2.1}]
    lassign [sre_row $sre_n [expr {$x1 - 0.09}] n columns] x2 y_low
    set sre_n_ring [list $x1 [expr {$y_low - 1.08}] [expr {$x2 + 0.36}] [expr {$y_n + 3.1}]]
    box_at {*}$sre_n_ring
    sky130::mvsubconn_guard_draw
    lassign $sre_n_ring x1 y1 x2 y2
    set sre_dnwell [list [expr {$x1 - 2.0}] [expr {$y1 - 2.0}] [expr {$x2 + 2.0}] [expr {$y2 + 2.0}]]
    box_at {*}$sre_dnwell
    sky130::mvdeep_nwell_draw
    mcon $x1 $y2
    lappend columns vneg $x1 $y2
    set x_tap $x1
    set y_tap [expr {[lindex $sre_dnwell 3] + 0.03}]
    mcon $x_tap $y_tap
    lappend columns vdd $x_tap $y_tap

    # Booster PMOS row above its own tracks, gate lines on top. It starts right of the NMOS row,
    # because columns of both rows share the channel.
    set sre_p {
        p8l2 8 2 vdd cs2 pb
        p8l2 8 2 vdd cs2 pb
        p8l2 8 2 vdd cs2 pb
        riser pb - - - -
        p1 1 0.5 vdd m m
        p5 5 0.5 vdd out m
        p5 5 0.5 vdd out m
        p5 5 0.5 vdd out m
        p5 5 0.5 vdd out m
        riser m - - - -
        p1 1 0.5 vdd m2 m2
        p1 1 0.5 vdd o1 m2
        riser m2 - - - -
    }
    set x1 [expr {[lindex $sre_n_ring 2] + 1.0}]
    lassign [sre_row $sre_p [expr {$x1 + 0.2}] p columns] x2 y_high
    set sre_p_ring [list $x1 [expr {$sre_p_bottom - 0.6}] [expr {$x2 + 0.4}] [expr {$y_high + 0.76}]]
    box_at {*}$sre_p_ring
    sky130::mvnwell_draw
    lassign $sre_p_ring x1 y1 x2 y2
    mcon $x1 $y1
    lappend columns vdd $x1 $y1

    # booster pair in a well of its own on cs2, gates up to the input lines
    set x_qx [expr {$x2 + 3.0 + 1.39}]
    set y_qc [expr {$sre_p_bottom + 2.18}]
    foreach {kind x drain gate} [list QX $x_qx x inn QY [expr {$x_qx + $pitch_q}] y inp] {
        place sre_q4 $x $y_qc
        lappend columns cs2 [expr {$x - 0.645}] $sre_p_bottom $drain [expr {$x + 0.645}] $sre_p_bottom
        set y_line [expr {$gate eq "inp" ? $y_inp : $y_inn}]
        vertical m1 $x [expr {$y_qc + 2.14}] $y_line 0.23
        via1 $x $y_line
        lappend line($gate) $x
    }
    set sre_q_ring [list [expr {$x_qx - 1.39}] [expr {$y_qc - 2.785}] \
        [expr {$x_qx + $pitch_q + 1.39}] [expr {$y_qc + 1.82 + 1.08}]]
    box_at {*}$sre_q_ring
    sky130::mvnwell_draw
    lassign $sre_q_ring x1 y1 x2 y2
    mcon $x1 $y1
    lappend columns cs2 $x1 $y1
    set sre_right [expr {max($x2, [lindex $sre_dnwell 2])}]

    # columns to their tracks
    foreach {net x y} $columns {
        lappend drops($net) $x
        if {$y eq "riser"} continue
        vertical m1 $x $y $track($net) 0.23
        via1 $x $track($net)
    }

    # tracks, the port nets out to the left edge
    set ports {vneg ib out vdd}
    foreach net [concat $tracks cz $sre_tracks] {
        set xs [lsort -real $drops($net)]
        set left [expr {[lindex $xs 0] - 0.3}]
        if {$net in $ports} { set left 0.0 }
        rect m2 $left [expr {$track($net) - 0.2}] [expr {[lindex $xs end] + 0.3}] [expr {$track($net) + 0.2}]
    }
    foreach net {inn inp} y [list $y_inn $y_inp] {
        set xs [lsort -real $line($net)]
        rect m2 0.0 [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.2}]
    }

    # substrate guard ring on vss round the block
    set right [expr {$sre_right + 1.6}]
    set bottom [expr {min([lindex $dnwell 1], [lindex $sre_dnwell 1]) - 1.6}]
    set guard [list 0.9 $bottom $right [expr {$y_inp + 1.0}]]
    box_at {*}$guard
    sky130::subconn_guard_draw
    lassign $guard x1 y1 x2 y2
    foreach {a b c d} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2 $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
        rect m1 [expr {$a - 0.15}] [expr {$b - 0.15}] [expr {$c + 0.15}] [expr {$d + 0.15}]
    }
    ring_contacts $x1 $y1 $x2 $y2 0.7

    # ports on the left edge, in the order of the schematic
    set index 1
    set pins {}
    foreach net {inp inn out ib vdd vneg} {
        set y [expr {$net eq "inp" ? $y_inp : ($net eq "inn" ? $y_inn : $track($net))}]
        pin $net $index metal2 0.0 [expr {$y - 0.2}] 0.5 [expr {$y + 0.2}]
        lappend pins $net [list metal2 $y]
        incr index
    }
    pin vss $index metal1 [expr {$x1 - 0.15}] [expr {$y1 + 2.0}] [expr {$x1 + 0.15}] [expr {$y1 + 3.0}]
    lappend pins vss $guard

    select clear
    box values 0 0 0 0
    return $pins
}
