# Drawing procs shared by the monitor's pieces, coordinates in um from the current origin

namespace eval lmon {
    variable origin {0 0}
}

proc lmon::um {value} {
    format %.3fum $value
}

proc lmon::box_at {x1 y1 x2 y2} {
    variable origin
    lassign $origin dx dy
    box values [um [expr {min($x1, $x2) + $dx}]] [um [expr {min($y1, $y2) + $dy}]] \
        [um [expr {max($x1, $x2) + $dx}]] [um [expr {max($y1, $y2) + $dy}]]
}

proc lmon::rect {layer x1 y1 x2 y2} {
    box_at $x1 $y1 $x2 $y2
    paint $layer
}

# a square of one layer about (x, y)
proc lmon::square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc lmon::mcon {x y} {
    square mcon $x $y 0.17
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# via1 or via2 over a box, with the metal enclosures of the kit's own via procs
proc lmon::via {kind x1 y1 x2 y2} {
    box_at $x1 $y1 $x2 $y2
    sky130::${kind}_draw
}

proc lmon::via1 {x y} {
    via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc lmon::via2 {x y} {
    via via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc lmon::pin {name index layer x1 y1 x2 y2} {
    box_at $x1 $y1 $x2 $y2
    label $name center $layer
    if {$index eq ""} {
        port make
    } else {
        port make $index
    }
}

# An instance with its own origin at (x, y). A flipped one is mirrored left to right about
# its centre line, so it is placed by its lower-right corner and covers the same footprint.
proc lmon::place {cell x y {flip_width ""}} {
    variable origin
    lassign $origin dx dy
    box values 0 0 0 0
    set at [list [um [expr {$x + $dx}]] [um [expr {$y + $dy}]]]
    if {$flip_width ne ""} {
        getcell $cell h child [um $flip_width] 0 parent {*}$at
    } else {
        getcell $cell child 0 0 parent {*}$at
    }
}

# One kit device in a cell of its own, drawn about the cell's origin, because the generators
# always draw at the origin
proc lmon::device {name type params} {
    if {[cellname list exists $name]} return
    load $name
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
}

# vertical wire of one layer centred on x
proc lmon::vertical {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# li-to-metal1 contacts round a rectangular ring, one a pitch, from the corners inwards
proc lmon::ring_contacts {x1 y1 x2 y2 first {pitch 1.0}} {
    for {set x [expr {$x1 + $first}]} {$x < $x2 - 0.5} {set x [expr {$x + $pitch}]} {
        mcon $x $y1
        mcon $x $y2
    }
    for {set y [expr {$y1 + $first}]} {$y < $y2 - 0.5} {set y [expr {$y + $pitch}]} {
        mcon $x1 $y
        mcon $x2 $y
    }
}
