# array: the core, the column periphery with the access control, and the row decoder
#
# Run by make array-layout in Magic with the sky130A tech, from the folder that receives the GDS.
# It draws every piece of the array and joins them, and writes one GDS a piece. Coordinates are
# the core's: the origin is its first bitcell.

namespace eval mem {
    variable here [file dirname [file normalize [info script]]]
}
foreach file {draw array_plan bitcell core rowdec periph column ctrl columns} {
    source [file join $mem::here $file.tcl]
}

# bounding box of a cell in um
proc mem::outline {cell} {
    load $cell
    select top cell
    units microns
    set values [box values]
    units internal
    select clear
    return $values
}

proc mem::array {} {
    variable core_left
    variable core_bottom
    variable core_top
    variable vdda_y
    variable vpw_y
    variable vss_y
    variable supply_width

    lassign [outline rowdec] - rowdec_bottom - rowdec_top
    lassign $periph::columns_outline columns_left columns_bottom - columns_top
    set ctrl_x $periph::ctrl_x
    load array
    box values 0 0 0 0

    # Pieces: the decoder's wordlines meet the core's at its left edge, and the columns' bitlines
    # meet the core's at its bottom edge.
    set y_columns [expr {$core_bottom - $columns_top}]
    lmon::place core 0 0
    lmon::place rowdec $core_left 0
    lmon::place columns 0 $y_columns
    set bottom [expr {$y_columns + $columns_bottom}]
    set left [expr {$columns_left - 14.0}]

    # Pins of the pieces in array coordinates
    foreach net {clk ce we a0 a1 a2 a3 rdy aq0 aq1 aq2 aq3 wlen} {
        set y_pin($net) [expr {$y_columns + [dict get $periph::ctrl_ports $net]}]
    }
    set x_pin_left [expr {$columns_left + 0.2}]
    set decoder_pin {a0 -15.1 a1 -14.64 a2 -14.18 a3 -13.72 wlen -7.74 vdd -2.15 vss -1.15}
    foreach {net x} $decoder_pin {
        set x_decoder($net) [expr {$core_left + $x}]
    }
    set y_decoder [expr {$rowdec_bottom + 0.25}]

    # Decoder addresses: metal2 straight down beside the columns block, then metal3 across to
    # the column block's pins. The decoder's tracks step right as the pins step up, so no
    # metal3 run crosses a metal2 drop that reaches its height.
    foreach k {0 1 2 3} {
        set x $x_decoder(a$k)
        set y $y_pin(aq$k)
        lmon::rect m2 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] $y_decoder
        lmon::via via2 [expr {$x - 0.14}] [expr {$y - 0.15}] [expr {$x + 0.14}] [expr {$y + 0.15}]
        lmon::rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] $x_pin_left [expr {$y + 0.2}]
    }

    # wlen: its decoder pin lies over the columns block, so it turns left on metal3 above the
    # block's top edge, drops on metal2 outside it and comes back on metal3
    set x_drop [expr {$x_decoder(a0) - 0.9}]
    set y_turn [expr {$core_bottom + 0.5}]
    set x_wlen $x_decoder(wlen)
    lmon::via via2 [expr {$x_wlen - 0.14}] [expr {$y_turn - 0.15}] [expr {$x_wlen + 0.14}] [expr {$y_turn + 0.15}]
    lmon::rect m3 [expr {$x_drop - 0.2}] [expr {$y_turn - 0.2}] [expr {$x_wlen + 0.2}] [expr {$y_turn + 0.2}]
    lmon::via via2 [expr {$x_drop - 0.14}] [expr {$y_turn - 0.15}] [expr {$x_drop + 0.14}] [expr {$y_turn + 0.15}]
    lmon::rect m2 [expr {$x_drop - 0.1}] [expr {$y_pin(wlen) - 0.2}] [expr {$x_drop + 0.1}] [expr {$y_turn + 0.2}]
    lmon::via via2 [expr {$x_drop - 0.14}] [expr {$y_pin(wlen) - 0.15}] [expr {$x_drop + 0.14}] [expr {$y_pin(wlen) + 0.15}]
    lmon::rect m3 [expr {$x_drop - 0.2}] [expr {$y_pin(wlen) - 0.2}] $x_pin_left [expr {$y_pin(wlen) + 0.2}]

    # Supplies: vdd and vss spines on metal4 at the left edge. The column block's straps join
    # them on metal3 low down, where the block carries no metal3 beside them, the decoder's
    # straps over its top, and the core's vss bar through the decoder's vss strap.
    set spine(vdd) [expr {$left + 3.0}]
    set spine(vss) [expr {$left + 1.5}]
    set top [expr {$vss_y + 1.0}]
    foreach net {vdd vss} {
        lmon::rect m4 [expr {$spine($net) - 0.5}] $bottom [expr {$spine($net) + 0.5}] $top
    }
    foreach net {vdd vss} y [list [expr {$y_columns + 40.0}] [expr {$y_columns + 38.0}]] {
        set x [expr {$ctrl_x + [dict get $periph::ctrl_ports $net]}]
        lmon::via via2 [expr {$x - 0.14}] [expr {$y - 0.2}] [expr {$x + 0.14}] [expr {$y + 0.2}]
        lmon::rect m3 [expr {$spine($net) - 0.5}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
        lmon::via via3 [expr {$spine($net) - 0.4}] [expr {$y - 0.2}] [expr {$spine($net) + 0.4}] [expr {$y + 0.2}]
    }
    foreach net {vdd vss} y [list [expr {$rowdec_top + 0.8}] [expr {$rowdec_top + 1.8}]] {
        set x $x_decoder($net)
        lmon::rect m2 [expr {$x - 0.25}] [expr {$rowdec_top - 0.5}] [expr {$x + 0.25}] [expr {$y + 0.3}]
        lmon::via via2 [expr {$x - 0.14}] [expr {$y - 0.2}] [expr {$x + 0.14}] [expr {$y + 0.2}]
        lmon::rect m3 [expr {$spine($net) - 0.5}] [expr {$y - 0.3}] [expr {$x + 0.25}] [expr {$y + 0.3}]
        lmon::via via3 [expr {$spine($net) - 0.4}] [expr {$y - 0.2}] [expr {$spine($net) + 0.4}] [expr {$y + 0.2}]
    }
    set x $x_decoder(vss)
    set half [expr {$supply_width / 2.0}]
    lmon::rect m2 [expr {$x - 0.25}] [expr {$rowdec_top + 1.5}] [expr {$x + 0.25}] [expr {$vss_y + $half}]
    lmon::via via1 [expr {$x - 0.13}] [expr {$vss_y - 0.2}] [expr {$x + 0.13}] [expr {$vss_y + 0.2}]
    lmon::rect m1 [expr {$x - 0.25}] [expr {$vss_y - $half}] [expr {-$mem::deep_nwell_margin + 0.5}] [expr {$vss_y + $half}]

    # vdda and vpw leave the core's bars on metal1 to the left edge
    foreach net {vdda vpw} y [list $vdda_y $vpw_y] {
        lmon::rect m1 $left [expr {$y - $half}] [expr {-$mem::deep_nwell_margin + 0.5}] [expr {$y + $half}]
    }

    # Ports, in the order of the schematic. The column block's inputs run out on metal3 to the
    # left edge; d and q are labelled on the block's own pins at its bottom edge.
    set index 1
    foreach net {clk ce we a0 a1 a2 a3} {
        set y $y_pin($net)
        lmon::rect m3 $left [expr {$y - 0.2}] $x_pin_left [expr {$y + 0.2}]
        lmon::pin $net $index metal3 $left [expr {$y - 0.2}] [expr {$left + 0.5}] [expr {$y + 0.2}]
        incr index
    }
    for {set c 0} {$c < 16} {incr c} {
        set x [expr {$ctrl_x + [dict get $periph::ctrl_ports d$c]}]
        lmon::pin d$c $index metal4 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$bottom + 0.3}]
        incr index
    }
    for {set c 0} {$c < 16} {incr c} {
        set x [expr {$c * $mem::column_pitch + [dict get $periph::column_ports q]}]
        lmon::pin q$c $index metal5 [expr {$x - 0.8}] $bottom [expr {$x + 0.8}] [expr {$bottom + 1.6}]
        incr index
    }
    set y $y_pin(rdy)
    lmon::rect m3 $left [expr {$y - 0.2}] $x_pin_left [expr {$y + 0.2}]
    lmon::pin rdy $index metal3 $left [expr {$y - 0.2}] [expr {$left + 0.5}] [expr {$y + 0.2}]
    incr index
    foreach {net y} [list vpw $vpw_y] {
        lmon::pin $net $index metal1 $left [expr {$y - $half}] [expr {$left + 0.5}] [expr {$y + $half}]
        incr index
    }
    lmon::pin vdd $index metal4 [expr {$spine(vdd) - 0.5}] $bottom [expr {$spine(vdd) + 0.5}] [expr {$bottom + 1.0}]
    incr index
    lmon::pin vdda $index metal1 $left [expr {$vdda_y - $half}] [expr {$left + 0.5}] [expr {$vdda_y + $half}]
    incr index
    lmon::pin vss $index metal4 [expr {$spine(vss) - 0.5}] $bottom [expr {$spine(vss) + 0.5}] [expr {$bottom + 1.0}]

    select clear
    box values 0 0 0 0
}

mem::core
mem::rowdec
periph::columns
mem::array

# Outlines go in last: reading the kit cells halves Magic's grid, and a FIXED_BBOX set before
# that would not follow.
foreach {cell outline} [list column [dict get $periph::column_ports outline] \
        ctrl [dict get $periph::ctrl_ports outline] columns $periph::columns_outline] {
    load $cell
    box values {*}[lmap value $outline { lmon::um $value }]
    property FIXED_BBOX [box values]
}
foreach cell {bitcell core rowdec column ctrl columns array} {
    load $cell
    gds write $cell.gds
}
quit -noprompt
