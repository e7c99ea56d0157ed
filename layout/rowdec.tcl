# Row decoder (cells/rowdec.spice) from the kit's cells, one kit row a wordline

namespace eval mem {}

# y in the core of local height y within kit row r, which is flipped when r is odd
proc mem::row_y {r y} {
    variable row_pitch
    if {$r % 2} {
        return [expr {($r + 1) * $row_pitch - $y}]
    }
    return [expr {$r * $row_pitch + $y}]
}

proc mem::kit {cell r x} {
    variable row_pitch
    set y [expr {$r * $row_pitch}]
    box values 0 0 0 0
    if {$r % 2} {
        getcell sky130_fd_sc_hd__$cell v child 0 [lmon::um $row_pitch] parent [lmon::um $x] [lmon::um $y]
    } else {
        getcell sky130_fd_sc_hd__$cell child 0 0 parent [lmon::um $x] [lmon::um $y]
    }
}

# li-to-metal1 contact on a kit cell's pin, with its metal1 pad
proc mem::pin_contact {x y} {
    lmon::square mcon $x $y 0.17
    lmon::rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# The decoder's right edge is its x = 0 and its y is the core's, so that placed against the
# core's left edge it meets each wordline at mem::wordline_at. The kit rows are row_pitch
# tall and flip with the core's rows. Each row holds its word gate and driver on the right
# and, in rows 0 to 11, one predecode cell on the left, with a channel of metal2 tracks
# between them, one a net, and metal1 stubs from the tracks to the pins.
proc mem::rowdec {} {
    variable row_pitch
    variable wordline_width
    variable core_bottom
    set rows 16
    set top [expr {$rows * $row_pitch}]
    addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

    load rowdec
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    select clear

    # columns, from the right edge inwards
    set vss_x -1.15
    set vdd_x -2.15
    set strap_half 0.25
    set x_tap [expr {-2.8 - 0.46}]
    set x_driver [expr {$x_tap - 1.38}]
    set x_fill [expr {$x_driver - 0.46}]
    set x_gate [expr {$x_fill - 1.84}]
    set tracks {a0 a1 a2 a3 a0b a1b a2b a3b pl0 pl1 pl2 pl3 ph0 ph1 ph2 ph3 wlen}
    set track_pitch 0.46
    set x_track [expr {$x_gate - 0.8}]
    foreach net [lreverse $tracks] {
        set track($net) $x_track
        set x_track [expr {$x_track - $track_pitch}]
    }
    set x_pre [expr {$x_track + $track_pitch - 0.8 - 1.38}]
    set x_pre_tap [expr {$x_pre - 0.46}]

    # predecode cells: cell, then the nets on A, B and Y
    set predecode {
        inv_1 a0 {} a0b
        inv_1 a1 {} a1b
        nor2_1 a0 a1 pl0
        nor2_1 a0b a1 pl1
        nor2_1 a0 a1b pl2
        nor2_1 a0b a1b pl3
        inv_1 a2 {} a2b
        inv_1 a3 {} a3b
        nor2_1 a2 a3 ph0
        nor2_1 a2b a3 ph1
        nor2_1 a2 a3b ph2
        nor2_1 a2b a3b ph3
    }

    # Stubs as row, net, pin x, then the pin's and the stub's height within the row. The stub
    # runs on metal1 at its own height from the pin's contact to the net's track.
    set stubs {}
    set r 0
    foreach {cell a b y} $predecode {
        kit tapvpwrvgnd_1 $r $x_pre_tap
        kit $cell $r $x_pre
        if {$cell eq "inv_1"} {
            lappend stubs $r $a [expr {$x_pre + 0.485}] 1.2 1.2
            lappend stubs $r $y [expr {$x_pre + 0.885}] 0.52 0.52
        } else {
            # B sits level with A, so its stub climbs over A's contact first
            lappend stubs $r $a [expr {$x_pre + 1.12}] 1.2 1.2
            lappend stubs $r $b [expr {$x_pre + 0.26}] 1.2 1.7
            lappend stubs $r $y [expr {$x_pre + 0.68}] 0.52 0.52
        }
        incr r
    }

    # word gate, driver and tap in every row; the gate's C input is brought out to the left
    # on li, because its stub can't pass level with A and B
    for {set r 0} {$r < $rows} {incr r} {
        kit nand3_1 $r $x_gate
        kit fill_1 $r $x_fill
        kit inv_2 $r $x_driver
        kit tapvpwrvgnd_1 $r $x_tap
        lappend stubs $r wlen [expr {$x_gate + 1.6}] 1.24 1.24
        lappend stubs $r pl[expr {$r % 4}] [expr {$x_gate + 1.05}] 0.87 0.87
        lappend stubs $r ph[expr {$r / 4}] [expr {$x_gate - 0.3}] 1.9 1.9

        set c_x [expr {$x_gate - 0.385}]
        lmon::rect li $c_x [row_y $r 1.075] [expr {$x_gate + 0.33}] [row_y $r 1.245]
        lmon::rect li $c_x [row_y $r 1.075] [expr {$c_x + 0.17}] [row_y $r 1.985]

        # gate output through the filler to the driver input
        set jog_x [expr {$x_gate + 1.93}]
        lmon::rect li [expr {$x_gate + 1.6}] [row_y $r 1.665] [expr {$jog_x + 0.17}] [row_y $r 1.835]
        lmon::rect li $jog_x [row_y $r 1.1] [expr {$jog_x + 0.17}] [row_y $r 1.835]
        lmon::rect li $jog_x [row_y $r 1.1] [expr {$x_driver + 0.3}] [row_y $r 1.27]

        # wordline out to the right edge
        set y [wordline_at $r]
        pin_contact [expr {$x_driver + 0.73}] $y
        set half [expr {$wordline_width / 2.0}]
        lmon::rect m1 [expr {$x_driver + 0.585}] [expr {$y - $half}] 0 [expr {$y + $half}]
    }

    # stubs and tracks
    foreach net $tracks {
        set low($net) 1e9
        set high($net) -1e9
    }
    foreach {r net x pin_y stub_y} $stubs {
        set pin_y [row_y $r $pin_y]
        set stub_y [row_y $r $stub_y]
        pin_contact $x $pin_y
        if {$pin_y != $stub_y} {
            lmon::rect m1 [expr {$x - 0.07}] [expr {min($pin_y, $stub_y) - 0.07}] \
                [expr {$x + 0.07}] [expr {max($pin_y, $stub_y) + 0.07}]
        }
        lmon::rect m1 [expr {$x - 0.07}] [expr {$stub_y - 0.07}] $track($net) [expr {$stub_y + 0.07}]
        lmon::via1 $track($net) $stub_y
        set low($net) [expr {min($low($net), $stub_y - 0.18)}]
        set high($net) [expr {max($high($net), $stub_y + 0.18)}]
    }
    foreach net {a0 a1 a2 a3 wlen} {
        set low($net) $core_bottom
    }
    foreach net $tracks {
        lmon::rect m2 [expr {$track($net) - 0.1}] $low($net) [expr {$track($net) + 0.1}] $high($net)
    }

    # Rails across the full width, vss on even row edges and vdd on odd ones, down to
    # the two supply straps at the right
    for {set edge 0} {$edge <= $rows} {incr edge} {
        set y [expr {$edge * $row_pitch}]
        lmon::rect m1 $x_pre_tap [expr {$y - 0.24}] [expr {$vss_x + $strap_half}] [expr {$y + 0.24}]
        set x [expr {$edge % 2 ? $vdd_x : $vss_x}]
        lmon::via via1 [expr {$x - 0.2}] [expr {$y - 0.13}] [expr {$x + 0.2}] [expr {$y + 0.13}]
    }
    foreach x [list $vdd_x $vss_x] {
        lmon::rect m2 [expr {$x - $strap_half}] $core_bottom [expr {$x + $strap_half}] [expr {$top + 0.24}]
    }

    # ports, in the order of the schematic
    set index 1
    foreach net {a0 a1 a2 a3 wlen} {
        lmon::pin $net $index metal2 [expr {$track($net) - 0.1}] $core_bottom \
            [expr {$track($net) + 0.1}] [expr {$core_bottom + 0.5}]
        incr index
    }
    set half [expr {$wordline_width / 2.0}]
    for {set r 0} {$r < $rows} {incr r} {
        set y [wordline_at $r]
        lmon::pin wl$r $index metal1 -0.5 [expr {$y - $half}] 0 [expr {$y + $half}]
        incr index
    }
    foreach net {vdd vss} x [list $vdd_x $vss_x] {
        lmon::pin $net $index metal2 [expr {$x - $strap_half}] $core_bottom \
            [expr {$x + $strap_half}] [expr {$core_bottom + 0.5}]
        incr index
    }
    select clear
    box values 0 0 0 0
}
