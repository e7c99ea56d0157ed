# Drawing procs shared by the column periphery and its control, coordinates in um from the
# current origin (lmon::origin)

namespace eval periph {
    namespace path ::lmon
    variable kit_cells "$::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd"
}

proc periph::centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# straight wire between two points on one axis, ends squared off by half the width
proc periph::wire {layer x1 y1 x2 y2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# a contact's metal, longer along h or v
proc periph::along {layer x y long short dir} {
    if {$dir eq "h"} {
        centred $layer $x $y $long $short
    } else {
        centred $layer $x $y $short $long
    }
}

proc periph::licon_m1 {x y {dir h}} {
    centred mcon $x $y 0.17 0.17
    along m1 $x $y 0.29 0.23 $dir
}

proc periph::via1 {x y {m1dir h} {m2dir v}} {
    centred via1 $x $y 0.26 0.26
    along m1 $x $y 0.32 0.26 $m1dir
    along m2 $x $y 0.32 0.26 $m2dir
}

proc periph::via2 {x y {m2dir h}} {
    centred via2 $x $y 0.28 0.28
    along m2 $x $y 0.37 0.28 $m2dir
    centred m3 $x $y 0.34 0.34
}

proc periph::via3 {x y {m3dir h}} {
    centred via3 $x $y 0.32 0.32
    along m3 $x $y 0.42 0.32 $m3dir
    centred m4 $x $y 0.34 0.34
}

# vias from metal1 up to metal2, metal3 or metal4 at one point
proc periph::stack {x y top {m1dir h}} {
    via1 $x $y $m1dir h
    if {$top >= 3} { via2 $x $y h }
    if {$top >= 4} { via3 $x $y h }
}

# Gate contact drawn as the device generators draw theirs: poly pad, licon, li, mcon, metal1
proc periph::gate_contact {x y} {
    centred poly $x $y 0.33 0.33
    centred pc $x $y 0.17 0.17
    centred li $x $y 0.33 0.17
    licon_m1 $x $y h
}

# Supply rail across x1..x2 on metal1, 0.48 tall like a kit cell's, with substrate or well
# contacts under it at the given x when kind is ptap or ntap
proc periph::rail {y x1 x2 kind {contacts {}}} {
    rect m1 $x1 [expr {$y - 0.24}] $x2 [expr {$y + 0.24}]
    if {$kind eq "none"} return
    set diffusion [dict get {ptap psd ntap nsd} $kind]
    set contact [dict get {ptap psc ntap nsc} $kind]
    rect $diffusion $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    foreach x $contacts {
        centred $contact $x $y 0.17 0.17
        centred mcon $x $y 0.17 0.17
    }
}

# x from x1 to x2 in steps of about pitch, kept inside by margin
proc periph::spread {x1 x2 pitch {margin 0.3}} {
    set from [expr {$x1 + $margin}]
    set to [expr {$x2 - $margin}]
    set count [expr {max(1, int(floor(($to - $from) / $pitch)) + 1)}]
    if {$count == 1} { return [list [expr {($from + $to) / 2.0}]] }
    set step [expr {($to - $from) / ($count - 1)}]
    set xs {}
    for {set i 0} {$i < $count} {incr i} {
        lappend xs [expr {$from + $i * $step}]
    }
    return $xs
}

# One kit standard cell, its lower-left corner at (x, y); flip h mirrors it left to right
# within the same footprint, flip v upside down within it
proc periph::kit_cell {cell x y {flip ""}} {
    variable kit_cells
    addpath $kit_cells/mag
    variable ::lmon::origin
    lassign $::lmon::origin dx dy
    set width [kit_width $cell]
    box values 0 0 0 0
    set at [list [um [expr {$x + $dx}]] [um [expr {$y + $dy}]]]
    switch -- $flip {
        h { getcell sky130_fd_sc_hd__$cell h child [um $width] 0 parent {*}$at }
        v { getcell sky130_fd_sc_hd__$cell v child 0 [um 2.72] parent {*}$at }
        default { getcell sky130_fd_sc_hd__$cell child 0 0 parent {*}$at }
    }
}

# width of a kit cell from its FIXED_BBOX
proc periph::kit_width {cell} {
    variable kit_cells
    variable widths
    if {![info exists widths($cell)]} {
        set file [open $kit_cells/mag/sky130_fd_sc_hd__$cell.mag]
        set text [read $file]
        close $file
        regexp {string FIXED_BBOX 0 0 (\d+) (\d+)} $text -> units
        set widths($cell) [expr {$units * 0.005}]
    }
    return $widths($cell)
}
