# bbdrv: the tap ladder with the OTA above it, strapped in a channel on the left
#
# Run by make driver-layout in Magic with the sky130A tech, from the folder that receives the GDS,
# once for each cell named in DRIVER_CELL.

namespace eval lmon {
    variable here [file dirname [file normalize [info script]]]
}

foreach file {draw bb_ota bb_ladder} {
    source [file join $lmon::here $file.tcl]
}

proc bbd::bbdrv {} {
    set ota [bb_ota]
    set ladder [bb_ladder]
    load bbdrv
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    select clear

    # the OTA's guard ring 1 um above the ladder's
    lassign [dict get $ladder vss] lx1 ly1 lx2 ly2
    lassign [dict get $ota vss] ox1 oy1 ox2 oy2
    set y_ota [expr {$ly2 - $oy1 + 1.0}]
    place bb_ladder 0 0
    place bb_ota 0 $y_ota

    # pin heights in bbdrv
    foreach {net where} $ladder {
        if {$net ne "vss"} { set at_ladder($net) [lindex $where 1] }
    }
    foreach {net where} $ota {
        if {$net ne "vss"} { set at_ota($net) [expr {$y_ota + [lindex $where 1]}] }
    }

    # guard rings joined across the gap, vss out to the left edge
    set left -9.0
    rect m1 $left [expr {$ly2 - 0.15}] [expr {min($lx2, $ox2) + 0.15}] [expr {$y_ota + $oy1 + 0.15}]

    # channel straps on metal3, metal2 stubs onto the pieces' pins
    set straps [list \
        -2.0 $at_ladder(tap) $at_ota(inp) \
        -3.5 $at_ladder(vneg) $at_ota(vneg) \
        -5.0 $at_ladder(vdd) $at_ota(vdd)]
    foreach {x y1 y2} $straps {
        foreach y [list $y1 $y2] {
            rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] 0.5 [expr {$y + 0.2}]
            via2 $x $y
        }
        vertical m3 $x $y1 $y2 0.4
    }

    # port stubs to the left edge
    set stubs [list \
        vbbref metal2 $at_ladder(vbbref) \
        rbb metal3 $at_ladder(rbb) \
        zbb metal3 $at_ladder(zbb) \
        fbb metal3 $at_ladder(fbb) \
        ib metal2 $at_ota(ib) \
        out metal2 $at_ota(out) \
        sense metal2 $at_ota(inn)]
    foreach {net layer y} $stubs {
        rect [expr {$layer eq "metal2" ? "m2" : "m3"}] $left [expr {$y - 0.2}] 0.5 [expr {$y + 0.2}]
    }

    # ports, in the order of the schematic
    set index 1
    foreach {net layer y} $stubs {
        pin $net $index $layer $left [expr {$y - 0.2}] [expr {$left + 0.5}] [expr {$y + 0.2}]
        incr index
    }
    foreach {net x y} [list vdd -5.0 $at_ladder(vdd) vneg -3.5 $at_ladder(vneg)] {
        pin $net $index metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$y + 0.5}]
        incr index
    }
    pin vss $index metal1 $left [expr {$ly2 - 0.15}] [expr {$left + 0.5}] [expr {$y_ota + $oy1 + 0.15}]

    select clear
    box values 0 0 0 0
}

# Magic leaves the poly resistor implant (RPM) out of every GDS but the first that a session
# writes, and the resistors then extract as generic poly, so each run writes one cell.
set cell $env(DRIVER_CELL)
bbd::$cell
load $cell
gds write $cell.gds
quit -noprompt
