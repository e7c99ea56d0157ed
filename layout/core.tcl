# 16 x 16 bitcell core (cells/core.spice) in one deep n-well with its ring

namespace eval mem {}

proc mem::core {} {
    variable column_pitch
    variable row_pitch
    variable bl_x
    variable blb_x
    variable bitline_width
    variable wordline_width
    variable vdda_width
    variable strap_width
    variable nwell_y
    variable deep_nwell_margin
    variable core_left
    variable core_bottom
    variable core_right
    variable vdda_y
    variable vpw_y
    variable vss_y
    variable supply_width
    set columns 16
    set rows 16
    set width [expr {$columns * $column_pitch}]
    set height [expr {$rows * $row_pitch}]

    mem::bitcell
    load core
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    select clear

    # Cells. Row r is mirrored about its lower edge when r is odd, so that the PMOS edges of
    # rows 2k and 2k+1 meet, and the NMOS edges of rows 2k+1 and 2k+2.
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$r * $row_pitch}]
        for {set c 0} {$c < $columns} {incr c} {
            set x [expr {$c * $column_pitch}]
            box values 0 0 0 0
            if {$r % 2} {
                getcell bitcell v child 0 [lmon::um $row_pitch] parent [lmon::um $x] [lmon::um $y]
            } else {
                getcell bitcell child 0 0 parent [lmon::um $x] [lmon::um $y]
            }
        }
    }

    # taps and the vpw line on the right edge of the last column
    for {set edge 0} {$edge <= $rows} {incr edge} {
        set y [expr {$edge * $row_pitch}]
        if {$edge % 2} {
            ntap $width $y
        } else {
            ptap $width $y
        }
    }
    set half_strap [expr {$strap_width / 2.0}]
    lmon::rect m2 [expr {$width - $half_strap}] 0 [expr {$width + $half_strap}] $height

    # Deep n-well with its ring. The cells' n-well bands run out to the ring and merge with
    # it, so the deep n-well, the n-wells and all their taps are one net, vdda.
    set margin $deep_nwell_margin
    set dn_x1 [expr {-$margin}]
    set dn_y1 [expr {-$margin}]
    set dn_x2 [expr {$width + $margin}]
    set dn_y2 [expr {$height + $margin}]
    lmon::box_at $dn_x1 $dn_y1 $dn_x2 $dn_y2
    sky130::deep_nwell_draw
    set band [expr {$row_pitch - $nwell_y}]
    for {set edge 1} {$edge < $rows} {incr edge 2} {
        set y [expr {$edge * $row_pitch}]
        lmon::rect nwell $dn_x1 [expr {$y - $band}] $dn_x2 [expr {$y + $band}]
    }

    # The ring's tap line runs 0.03 um outside the deep n-well. Its left side stays on li,
    # because the wordlines cross it on metal1; metal1 covers the other three sides, the
    # upper one widened into the vdda bar.
    set ring_x1 [expr {$dn_x1 - 0.03}]
    set ring_y1 [expr {$dn_y1 - 0.03}]
    set ring_x2 [expr {$dn_x2 + 0.03}]
    set ring_y2 [expr {$dn_y2 + 0.03}]
    set half_supply [expr {$supply_width / 2.0}]
    lmon::rect m1 [expr {$ring_x1 - 0.15}] [expr {$ring_y1 - 0.15}] [expr {$ring_x2 + 0.15}] [expr {$ring_y1 + 0.15}]
    lmon::rect m1 [expr {$ring_x2 - 0.15}] [expr {$ring_y1 - 0.15}] [expr {$ring_x2 + 0.15}] [expr {$ring_y2 + 0.15}]
    lmon::rect m1 [expr {$ring_x1 - 0.15}] [expr {$vdda_y - $half_supply}] $core_right [expr {$vdda_y + $half_supply}]
    for {set x [expr {$ring_x1 + 1.0}]} {$x < $ring_x2 - 0.5} {set x [expr {$x + 1.0}]} {
        lmon::mcon $x $ring_y1
        lmon::mcon $x $ring_y2
    }
    for {set y [expr {$ring_y1 + 1.0}]} {$y < $ring_y2 - 0.5} {set y [expr {$y + 1.0}]} {
        lmon::mcon $ring_x2 $y
    }

    # vdda rails of the row pairs out to the ring on both sides
    set half_vdda [expr {$vdda_width / 2.0}]
    for {set edge 1} {$edge < $rows} {incr edge 2} {
        set y [expr {$edge * $row_pitch}]
        lmon::rect m1 [expr {$ring_x1 - 0.145}] [expr {$y - $half_vdda}] [expr {$ring_x2 + 0.15}] [expr {$y + $half_vdda}]
        lmon::mcon $ring_x1 $y
    }

    # wordlines out to the left edge, bitlines down to the bottom edge
    set half_wl [expr {$wordline_width / 2.0}]
    set half_bl [expr {$bitline_width / 2.0}]
    for {set r 0} {$r < $rows} {incr r} {
        set y [wordline_at $r]
        lmon::rect m1 $core_left [expr {$y - $half_wl}] 0 [expr {$y + $half_wl}]
    }
    for {set c 0} {$c < $columns} {incr c} {
        foreach x [list $bl_x $blb_x] {
            set x [expr {$c * $column_pitch + $x}]
            lmon::rect m2 [expr {$x - $half_bl}] $core_bottom [expr {$x + $half_bl}] 0
        }
    }

    # vpw and vss lines up to their bars above the ring
    foreach {net bar_y} [list vpw $vpw_y vss $vss_y] {
        lmon::rect m1 $dn_x1 [expr {$bar_y - $half_supply}] $core_right [expr {$bar_y + $half_supply}]
    }
    for {set c 0} {$c <= $columns} {incr c} {
        set x [expr {$c * $column_pitch}]
        lmon::rect m2 [expr {$x - $half_strap}] $height [expr {$x + $half_strap}] [expr {$vpw_y + 0.18}]
        lmon::via1 $x $vpw_y
        if {$c == $columns} break
        set x [expr {$x + $column_pitch / 2.0}]
        lmon::rect m2 [expr {$x - $half_strap}] $height [expr {$x + $half_strap}] [expr {$vss_y + 0.18}]
        lmon::via1 $x $vss_y
    }

    # ports, in the order of the schematic
    set index 1
    foreach side {bl blb} offset [list $bl_x $blb_x] {
        for {set c 0} {$c < $columns} {incr c} {
            set x [expr {$c * $column_pitch + $offset}]
            lmon::pin $side$c $index metal2 [expr {$x - $half_bl}] $core_bottom [expr {$x + $half_bl}] [expr {$core_bottom + 0.5}]
            incr index
        }
    }
    for {set r 0} {$r < $rows} {incr r} {
        set y [wordline_at $r]
        lmon::pin wl$r $index metal1 $core_left [expr {$y - $half_wl}] [expr {$core_left + 0.5}] [expr {$y + $half_wl}]
        incr index
    }
    foreach {net y} [list vdda $vdda_y vss $vss_y vpw $vpw_y] {
        lmon::pin $net $index metal1 $dn_x1 [expr {$y - $half_supply}] [expr {$dn_x1 + 1.0}] [expr {$y + $half_supply}]
        incr index
    }
    select clear
    box values 0 0 0 0
}
