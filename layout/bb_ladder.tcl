# bb_ladder: res_high_po tap ladder, thick-oxide tap switches and the fallback nor3

namespace eval bbd {
    namespace path ::lmon
}

proc bbd::bb_ladder {} {
    # Each 214 um unit is drawn as eight straight segments of 26.75 um in series, both
    # ends at the bottom, so that the ladder is as wide as the OTA above it.
    device ladder_segment sky130_fd_pr__res_high_po_0p35 {l 26.75 guard 0}
    device ladder_switch sky130_fd_pr__nfet_g5v0d10v5 {w 1 l 0.5 guard 0 topc 0 botc 1}

    load bb_ladder
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    select clear

    # Unit order: the ladder's four sections (A from vneg to the RBB tap, then B, C and D
    # up to vbbref) interleaved so that all four share one centroid
    set order {A B C D D C B A A B C D D C B A}
    set chain {vneg n11 n12 n13 tap_rbb n21 n22 n23 tap_zbb n31 n32 n33 tap_fbb n41 n42 n43 vbbref}
    set segments 8
    set dummies 2
    set pitch 0.9
    set x_array 4.5
    set head 14.3725
    set columns [expr {[llength $order] * $segments + 2 * $dummies}]

    # vertical plan, bottom up: gate lines, switch row and nor3, node tracks, resistor array
    set y_line {rbb 1.0 zbb 1.7 fbb 2.4 none 3.1}
    set y_cell 4.5
    set y_switch 7.2
    set y_track 11.6
    set track_pitch 0.8

    # resistor array
    for {set c 0} {$c < $columns} {incr c} {
        set col_x($c) [expr {$x_array + $c * $pitch}]
    }
    foreach letter {A B C D} { set seen($letter) 0 }
    set unit 0
    set unit_ends {}
    foreach letter $order {
        set group [lsearch {A B C D} $letter]
        set link [expr {4 * $group + $seen($letter)}]
        incr seen($letter)
        set first [expr {$dummies + $unit * $segments}]
        lappend unit_ends $first [lindex $chain $link] \
            [expr {$first + $segments - 1}] [lindex $chain [expr {$link + 1}]]
        set unit_first($unit) $first
        incr unit
    }

    # The array sits above the node tracks, which are packed first from the x of every
    # connection they take
    set span {}
    foreach {c net} $unit_ends {
        dict lappend span $net $col_x($c)
    }

    # tap switches under the middle of four units, sources on tap
    set switch_units {8 9 10 11}
    set switches {tap_rbb rbb tap_zbb zbb tap_fbb fbb tap_zbb none}
    foreach unit $switch_units {drain gate} $switches {
        set x [expr {$col_x($unit_first($unit)) + ($segments - 1) * $pitch / 2.0}]
        lappend switch_at $x $drain $gate
        dict lappend span tap [expr {$x - 0.395}]
        dict lappend span $drain [expr {$x + 0.395}]
    }
    set x_first_switch [lindex $switch_at 0]
    set x_last_switch [lindex $switch_at end-2]
    set p_ring [list [expr {$x_first_switch - 1.5}] [expr {$y_switch - 1.9}] \
        [expr {$x_last_switch + 1.5}] [expr {$y_switch + 1.3}]]
    dict lappend span vneg [lindex $p_ring 0]

    # node tracks packed by interval, the port nets out to the left edge
    set ports {vneg tap vbbref}
    set intervals {}
    dict for {net xs} $span {
        set xs [lsort -real $xs]
        set left [expr {$net in $ports ? 0.0 : [lindex $xs 0] - 0.3}]
        lappend intervals [list $net $left [expr {[lindex $xs end] + 0.3}]]
    }
    set ends {}
    foreach item [lsort -real -index 1 $intervals] {
        lassign $item net left right
        set slot 0
        while {$slot < [llength $ends] && [lindex $ends $slot] > $left - 1.0} {
            incr slot
        }
        if {$slot == [llength $ends]} {
            lappend ends $right
        } else {
            lset ends $slot $right
        }
        set track($net) [expr {$y_track + $slot * $track_pitch}]
        rect m2 $left [expr {$track($net) - 0.2}] $right [expr {$track($net) + 0.2}]
    }
    set y_top_track [expr {$y_track + ([llength $ends] - 1) * $track_pitch}]

    # array placed above the tracks, its guard ring on vss
    set ring_gap 1.2
    set y_array [expr {$y_top_track + 1.0 + $ring_gap + 15.455}]
    set y_low [expr {$y_array - $head}]
    set y_high [expr {$y_array + $head}]
    for {set c 0} {$c < $columns} {incr c} {
        place ladder_segment $col_x($c) $y_array
    }
    set a_ring [list [expr {$col_x(0) - 1.3}] [expr {$y_array - 15.455 - $ring_gap}] \
        [expr {$col_x([expr {$columns - 1}]) + 1.3}] [expr {$y_array + 15.455 + $ring_gap}]]
    box_at {*}$a_ring
    sky130::subconn_guard_draw

    # segments of a unit joined in a snake, alternately on top and at the bottom
    for {set unit 0} {$unit < [llength $order]} {incr unit} {
        for {set s 0} {$s < $segments - 1} {incr s} {
            set c [expr {$unit_first($unit) + $s}]
            set y [expr {$s % 2 == 0 ? $y_high : $y_low}]
            rect m1 [expr {$col_x($c) - 0.125}] [expr {$y - 0.3}] \
                [expr {$col_x([expr {$c + 1}]) + 0.125}] [expr {$y + 0.3}]
        }
    }

    # dummy segments tied at both ends to the guard ring
    lassign $a_ring ring_x1 ring_y1 ring_x2 ring_y2
    foreach {c0 c1 ring_x} [list 0 [expr {$dummies - 1}] $ring_x1 \
        [expr {$columns - $dummies}] [expr {$columns - 1}] $ring_x2] {
        foreach y [list $y_low $y_high] {
            set x1 [expr {min($ring_x, $col_x($c0) - 0.125)}]
            set x2 [expr {max($ring_x, $col_x($c1) + 0.125)}]
            rect m1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
            mcon $ring_x $y
        }
    }

    # unit ends down to their node tracks
    foreach {c net} $unit_ends {
        vertical m1 $col_x($c) $y_low $track($net) 0.23
        via1 $col_x($c) $track($net)
    }

    # switch row in a vneg p-well inside a deep n-well on vdd
    set s_top [expr {$y_switch + 0.655}]
    set s_gate [expr {$y_switch - 0.605}]
    foreach {x drain gate} $switch_at {
        place ladder_switch $x $y_switch
        foreach net [list tap $drain] dx {-0.395 0.395} {
            vertical m1 [expr {$x + $dx}] $s_top $track($net) 0.23
            via1 [expr {$x + $dx}] $track($net)
        }
        set y [dict get $y_line $gate]
        vertical m1 $x [expr {$y + 0.45}] $s_gate 0.23
        via1 $x [expr {$y + 0.45}]
        vertical m2 $x $y [expr {$y + 0.45}] 0.26
        via2 $x $y
        lappend line_x($gate) $x
    }
    box_at {*}$p_ring
    sky130::mvsubconn_guard_draw
    lassign $p_ring x1 y1 x2 y2
    set dnwell [list [expr {$x1 - 2.0}] [expr {$y1 - 2.0}] [expr {$x2 + 2.0}] [expr {$y2 + 2.0}]]
    box_at {*}$dnwell
    sky130::mvdeep_nwell_draw
    mcon $x1 $y2
    vertical m1 $x1 $y2 $track(vneg) 0.23
    via1 $x1 $track(vneg)

    # fallback nor3 and its well tap, pins dropped to the gate lines on metal2
    # The kit cells are read from the PDK itself, so this cell must never be saved with
    # writeall: Magic would rewrite the kit's own .mag files.
    addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
    set x_tap 8.0
    set x_nor [expr {$x_tap + 0.46}]
    place sky130_fd_sc_hd__tapvpwrvgnd_1 $x_tap $y_cell
    place sky130_fd_sc_hd__nor3_1 $x_nor $y_cell
    foreach {net pin_x pin_y via_x} {fbb 0.2575 1.19 -0.3 none 0.2575 2.2 0.2575 zbb 0.71 1.6 0.71 rbb 1.62 1.0 1.62} {
        set px [expr {$x_nor + $pin_x}]
        set py [expr {$y_cell + $pin_y}]
        set vx [expr {$x_nor + $via_x}]
        mcon $px $py
        if {$vx != $px} {
            rect m1 [expr {$vx - 0.18}] [expr {$py - 0.115}] $px [expr {$py + 0.115}]
        }
        via1 $vx $py
        set y [dict get $y_line $net]
        vertical m2 $vx $y $py 0.26
        via2 $vx $y
        lappend line_x($net) $vx
    }

    # gate lines on metal3, the code inputs out to the left edge
    dict for {net y} $y_line {
        set xs [lsort -real $line_x($net)]
        set left [expr {$net eq "none" ? [lindex $xs 0] - 0.3 : 0.0}]
        rect m3 $left [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.2}]
    }

    # vdd from the cell rail to the deep n-well ring and out to the left edge on metal2
    set y_vdd [expr {$y_cell + 2.72}]
    set x_dn_ring [expr {[lindex $dnwell 0] - 0.03}]
    rect m1 [expr {$x_tap - 1.0}] [expr {$y_vdd - 0.24}] $x_dn_ring [expr {$y_vdd + 0.24}]
    mcon $x_dn_ring $y_vdd
    via1 [expr {$x_tap - 0.7}] $y_vdd
    rect m2 0.0 [expr {$y_vdd - 0.2}] [expr {$x_tap - 0.7}] [expr {$y_vdd + 0.2}]

    # outer guard ring on vss, joined to the array ring and the cell ground rail
    set guard [list 1.0 -0.5 [expr {$ring_x2 + 1.3}] [expr {$ring_y2 + 1.3}]]
    box_at {*}$guard
    sky130::subconn_guard_draw
    lassign $guard gx1 gy1 gx2 gy2
    foreach {a b c d} [list $gx1 $gy1 $gx2 $gy1 $gx1 $gy2 $gx2 $gy2 $gx1 $gy1 $gx1 $gy2 $gx2 $gy1 $gx2 $gy2] {
        rect m1 [expr {$a - 0.15}] [expr {$b - 0.15}] [expr {$c + 0.15}] [expr {$d + 0.15}]
    }
    ring_contacts $gx1 $gy1 $gx2 $gy2 0.7
    rect m1 $gx1 [expr {$y_cell - 0.24}] [expr {$x_nor + 1.84}] [expr {$y_cell + 0.24}]
    rect m1 [expr {$ring_x1 - 0.15}] [expr {$ring_y2 - 0.15}] [expr {$ring_x2 + 0.15}] $gy2
    for {set x [expr {$ring_x1 + 0.5}]} {$x < $ring_x2 - 0.3} {set x [expr {$x + 2.0}]} {
        mcon $x $ring_y2
    }

    # ports on the left edge, in the order of the schematic
    set index 1
    set pins {}
    foreach net {vbbref vneg rbb zbb fbb tap vdd} {
        if {$net in {rbb zbb fbb}} {
            set layer metal3
            set y [dict get $y_line $net]
        } else {
            set layer metal2
            set y [expr {$net eq "vdd" ? $y_vdd : $track($net)}]
        }
        pin $net $index $layer 0.0 [expr {$y - 0.2}] 0.5 [expr {$y + 0.2}]
        lappend pins $net [list $layer $y]
        incr index
    }
    pin vss $index metal1 [expr {$gx1 - 0.15}] [expr {$gy2 - 3.0}] [expr {$gx1 + 0.15}] [expr {$gy2 - 2.0}]
    lappend pins vss [list $gx1 $gy1 $gx2 $gy2]

    select clear
    box values 0 0 0 0
    return $pins
}
