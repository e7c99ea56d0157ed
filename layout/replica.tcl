# Replica array of the leakage monitor, 64 bitcell pull-downs in their own p-well

namespace eval lmon {}

proc lmon::replica {} {
    variable origin

    set pitch_x 1.4
    set pitch_y 1.7
    set size 10
    set last [expr {$size - 1}]

    # device cells
    set nfet sky130_fd_pr__nfet_01v8
    set unit {w 0.84 l 0.15 guard 0 topc 1 botc 0 viagate 0}
    device replica_unit $nfet [dict merge $unit {viadrn 0}]
    if {![cellname list exists replica_dummy]} {
        device replica_dummy $nfet [dict merge $unit {viasrc 0 viadrn 0}]

        # drain, gate and source joined on li for a shorted dummy
        box values -0.305um 0.205um 0.305um 0.625um
        paint li
    }
    device replica_footer $nfet {w 1 l 0.15 guard 0 topc 0 botc 1 viagate 0}

    # ring and well outline in array coordinates
    set ring_left -0.9
    set ring_right [expr {$last * $pitch_x + 0.9}]
    set ring_bottom -3.2
    set ring_top 17.9
    set well_gap 1.63
    set dnwell [list [expr {$ring_left - $well_gap}] [expr {$ring_bottom - $well_gap}] \
        [expr {$ring_right + $well_gap}] [expr {$ring_top + $well_gap}]]
    lassign $dnwell dn_x1 dn_y1 dn_x2 dn_y2
    set origin [list [expr {0.4 - $dn_x1}] [expr {0.4 - $dn_y1}]]
    set top_edge [expr {$dn_y2 + 0.4}]

    load replica
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    select clear

    # unit array with a ring of dummies
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j < $size} {incr j} {
            set x [expr {$i * $pitch_x}]
            set y [expr {$j * $pitch_y}]
            if {$i == 0 || $j == 0 || $i == $last || $j == $last} {
                place replica_dummy $x $y
            } else {
                place replica_unit $x $y
            }
        }
    }

    # dummy ties to the p-tap ring
    foreach j [list 0 $last] {
        set y [expr {$j * $pitch_y}]
        rect li $ring_left [expr {$y + 0.455}] $ring_right [expr {$y + 0.625}]
    }
    for {set j 1} {$j < $last} {incr j} {
        set y [expr {$j * $pitch_y}]
        rect li $ring_left [expr {$y + 0.455}] 0.165 [expr {$y + 0.625}]
        rect li [expr {$last * $pitch_x - 0.165}] [expr {$y + 0.455}] $ring_right [expr {$y + 0.625}]
    }

    # gate rows on li, joined by one vgrep column
    set vgrep_x [expr {4.5 * $pitch_x}]
    set x_first [expr {$pitch_x - 0.165}]
    set x_last [expr {($last - 1) * $pitch_x + 0.165}]
    for {set j 1} {$j < $last} {incr j} {
        set y [expr {$j * $pitch_y}]
        rect li $x_first [expr {$y + 0.455}] $x_last [expr {$y + 0.625}]
        mcon $vgrep_x [expr {$y + 0.54}]
    }
    set vgrep_via_y 17.1
    rect m1 [expr {$vgrep_x - 0.115}] [expr {$pitch_y + 0.425}] \
        [expr {$vgrep_x + 0.115}] $vgrep_via_y
    via1 $vgrep_x $vgrep_via_y

    # Drains go up to the rep bus on metal2, sources down to the src bus on metal1. The source
    # node swings by 0.2 V when the footer turns on, so every source column carries a vssrep
    # line on metal2 above it, between it and the drain columns of the mirror gate.
    set rep_y 16.4
    set src_y -0.9
    set active_bottom [expr {$pitch_y - 0.575}]
    set active_top [expr {($last - 1) * $pitch_y + 0.265}]
    for {set i 1} {$i < $last} {incr i} {
        set x [expr {$i * $pitch_x}]
        for {set j 1} {$j < $last} {incr j} {
            mcon [expr {$x - 0.22}] [expr {$j * $pitch_y - 0.155}]
            via1 [expr {$x - 0.22}] [expr {$j * $pitch_y - 0.155}]
        }
        rect m2 [expr {$x - 0.35}] [expr {$pitch_y - 0.4}] [expr {$x - 0.09}] $rep_y
        rect m1 [expr {$x + 0.105}] [expr {$src_y - 0.15}] [expr {$x + 0.335}] $active_top
        rect m2 [expr {$x + 0.14}] $ring_bottom [expr {$x + 0.3}] $active_top
        if {$i ni {3 4 5 6}} {
            mcon [expr {$x + 0.22}] $ring_bottom
        }
        via1 [expr {$x + 0.22}] $ring_bottom
    }
    rect m2 [expr {$pitch_x - 0.4}] [expr {$rep_y - 0.2}] \
        [expr {($last - 1) * $pitch_x}] [expr {$rep_y + 0.2}]

    # enable footer, four fingers of w=1 below the array
    set footer_y -2.1
    set footer_columns {3 4 5 6}
    foreach i $footer_columns {
        set x [expr {$i * $pitch_x}]
        place replica_footer $x $footer_y
        rect m1 [expr {$x - 0.335}] [expr {$footer_y + 0.6}] [expr {$x - 0.105}] [expr {$src_y + 0.15}]
        rect m1 [expr {$x + 0.105}] [expr {$ring_bottom - 0.115}] [expr {$x + 0.335}] [expr {$footer_y - 0.3}]
        mcon [expr {$x + 0.22}] $ring_bottom
    }
    rect m1 [expr {$pitch_x + 0.105}] [expr {$src_y - 0.15}] \
        [expr {($last - 1) * $pitch_x + 0.335}] [expr {$src_y + 0.15}]

    # footer gate to the en_rep column at the right edge
    set en_x [expr {$last * $pitch_x + 0.4}]
    set gate_y [expr {$footer_y - 0.62}]
    set x0 [expr {[lindex $footer_columns 0] * $pitch_x - 0.165}]
    rect li $x0 [expr {$gate_y - 0.085}] [expr {$en_x + 0.1}] [expr {$gate_y + 0.085}]
    mcon $en_x $gate_y
    via1 $en_x $gate_y

    # p-tap ring
    box_at $ring_left $ring_bottom $ring_right $ring_top
    sky130::subconn_guard_draw

    # deep n-well with its n-tap ring
    box_at {*}$dnwell
    sky130::deep_nwell_draw

    # vdd ring on metal1 over the n-taps
    set ring_half 0.15
    lassign [list [expr {$dn_x1 - 0.03}] [expr {$dn_y1 - 0.03}] \
        [expr {$dn_x2 + 0.03}] [expr {$dn_y2 + 0.03}]] dn_x1 dn_y1 dn_x2 dn_y2
    foreach {x1 y1 x2 y2} [list \
        $dn_x1 $dn_y1 $dn_x2 $dn_y1 \
        $dn_x1 $dn_y2 $dn_x2 $dn_y2 \
        $dn_x1 $dn_y1 $dn_x1 $dn_y2 \
        $dn_x2 $dn_y1 $dn_x2 $dn_y2] {
        rect m1 [expr {$x1 - $ring_half}] [expr {$y1 - $ring_half}] \
            [expr {$x2 + $ring_half}] [expr {$y2 + $ring_half}]
    }
    ring_contacts $dn_x1 $dn_y1 $dn_x2 $dn_y2 1.0

    # pins on metal2 at the top edge
    set pins [list \
        rep [expr {2 * $pitch_x - 0.22}] $rep_y \
        vgrep $vgrep_x $vgrep_via_y \
        vssrep [expr {7.5 * $pitch_x}] $ring_top \
        en_rep $en_x $gate_y]
    mcon [expr {7.5 * $pitch_x}] $ring_top
    via1 [expr {7.5 * $pitch_x}] $ring_top
    foreach {name x y} $pins {
        rect m2 [expr {$x - 0.25}] $y [expr {$x + 0.25}] $top_edge
        box_at [expr {$x - 0.25}] [expr {$top_edge - 0.5}] [expr {$x + 0.25}] $top_edge
        label $name n m2
        port make
    }
    box_at [expr {$dn_x1 + 2.0}] [expr {$dn_y2 - $ring_half}] \
        [expr {$dn_x1 + 3.0}] [expr {$dn_y2 + $ring_half}]
    label vdd n m1
    port make

    select clear
    box values 0 0 0 0
    set origin {0 0}
}
