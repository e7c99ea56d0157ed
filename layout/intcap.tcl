# intcap: MIM integrating capacitors C, 3C, 3C, C with their reset switches

namespace eval lmon {}

proc lmon::intcap {} {
    # Generators draw at the origin, so each device is its own cell
    device intcap_unit sky130_fd_pr__cap_mim_m3_1 {w 19.85 l 19.85}
    device intcap_switch sky130_fd_pr__nfet_01v8 {w 0.42 l 0.5 topc 0 botc 1 viagt 100}

    load intcap
    box values -2000um -2000um 2000um 2000um
    select area
    delete

    # Unit placement. The eight units sit in one row of a three-row array, so
    # that vertical gradients cancel, and rep1 shares its centroid with ref3
    # and ref1 with rep3, the two pairs that each comparator weighs.
    set order {ref3 rep3 ref3 rep1 ref1 rep3 rep3 ref3}
    set columns 10
    set pitch_x 24.0
    set pitch_y 21.85
    set x0 11.0
    set array_bottom 15.0
    set y0 [expr {$array_bottom + 10.125}]

    # Unit geometry relative to the generator origin
    set m3_half_x 10.855
    set m3_half_y 10.125
    set plate_left -10.46
    set plate_right 9.0
    set plate_half_y 9.73
    set strip_left 10.355

    # Capacitor array
    for {set row 0} {$row < 3} {incr row} {
        for {set col 0} {$col < $columns} {incr col} {
            set x [expr {$x0 + $col * $pitch_x}]
            set y [expr {$y0 + $row * $pitch_y}]
            place intcap_unit $x $y
            if {$row != 1 || $col == 0 || $col == $columns - 1} {
                # dummy top plate tied to its own bottom plate contact
                rect m4 [expr {$x + $plate_right - 0.1}] \
                    [expr {$y - $plate_half_y}] [expr {$x + $strip_left + 0.05}] \
                    [expr {$y + $plate_half_y}]
            }
        }
    }

    # Bottom plate
    set x_first [expr {$x0 - $m3_half_x}]
    set x_last [expr {$x0 + ($columns - 1) * $pitch_x + $m3_half_x}]
    set y_top [expr {$y0 + 2 * $pitch_y + $m3_half_y}]
    rect m3 $x_first $array_bottom $x_last $y_top
    set width [expr {$x_last + 0.145}]

    # Levels below the array
    set stack_y 12.4
    set rail_bottom 9.725
    set rail_top 10.525
    set fet_y 9.0
    set reset_bottom 7.0
    set reset_top 7.5
    set bus_y [dict create ref3 5.5 rep3 3.5]
    set stub_y 1.5

    # Top plate lines. Every unit gets the same stub, line and stack down to
    # its own switch, so that the wiring load of a node follows its unit count.
    set y_core [expr {$y0 + $pitch_y}]
    set line_top [expr {$y_core - $plate_half_y + 1.0}]
    set lines {}
    for {set unit 0} {$unit < 8} {incr unit} {
        set x [expr {$x0 + ($unit + 1) * $pitch_x}]
        set line_x [expr {$x - 12.065}]
        lappend lines $line_x
        set node [lindex $order $unit]

        rect m4 [expr {$line_x + 0.45}] [expr {$y_core - $plate_half_y}] \
            [expr {$x + $plate_left + 0.06}] $line_top
        rect m4 [expr {$line_x - 0.5}] [expr {$stack_y - 0.1}] \
            [expr {$line_x + 0.5}] $line_top
        rect m3 [expr {$line_x - 0.4}] [expr {$stack_y - 0.8}] \
            [expr {$line_x + 0.4}] [expr {$stack_y + 0.8}]
        square via3 $line_x [expr {$stack_y + 0.4}] 0.4
        square via2 $line_x [expr {$stack_y - 0.4}] 0.4

        # reset switch, drain under the line
        set fet_x [expr {$line_x - 0.44}]
        place intcap_switch $fet_x $fet_y
        rect m1 [expr {$fet_x - 0.51}] [expr {$fet_y + 0.3}] \
            [expr {$fet_x - 0.28}] [expr {$fet_y + 0.8}]
        rect m1 [expr {$fet_x + 0.28}] [expr {$fet_y - 0.055}] \
            [expr {$fet_x + 0.6}] [expr {$fet_y + 0.365}]
        square via1 $line_x [expr {$fet_y + 0.155}] 0.26
        rect m1 [expr {$fet_x - 0.23}] [expr {$reset_bottom + 0.1}] \
            [expr {$fet_x + 0.23}] [expr {$fet_y - 0.3}]

        # drop to the node bus, or to the pin for a single unit
        if {[dict exists $bus_y $node]} {
            set drop_bottom [expr {[dict get $bus_y $node] - 0.3}]
            square via2 $line_x [dict get $bus_y $node] 0.4
        } else {
            set drop_bottom 0.0
            square via2 $line_x $stub_y 0.4
        }
        rect m2 [expr {$line_x - 0.3}] $drop_bottom \
            [expr {$line_x + 0.3}] [expr {$stack_y - 0.1}]
    }

    # Node buses. rep3 and ref3 run the same length, and the single units
    # carry an open stub of a third of it, to keep the wiring at 3:1.
    set bus_left [expr {[lindex $lines 0] - 0.4}]
    set bus_right [expr {[lindex $lines end] + 0.4}]
    foreach node {ref3 rep3} {
        set y [dict get $bus_y $node]
        rect m3 $bus_left [expr {$y - 0.25}] $bus_right [expr {$y + 0.25}]
    }
    set stub [expr {round(($bus_right - $bus_left) / 3.0 * 200.0) / 200.0}]
    set rep1_x [lindex $lines [lsearch $order rep1]]
    set ref1_x [lindex $lines [lsearch $order ref1]]
    rect m3 [expr {$rep1_x + 0.4 - $stub}] [expr {$stub_y - 0.25}] \
        [expr {$rep1_x + 0.4}] [expr {$stub_y + 0.25}]
    rect m3 [expr {$ref1_x - 0.4}] [expr {$stub_y - 0.25}] \
        [expr {$ref1_x - 0.4 + $stub}] [expr {$stub_y + 0.25}]

    # Reset gate line, brought out at the left end, clear of the node buses. A vss line on
    # metal1 beside it and metal2 over it, between the node drops, keep it off the buses.
    set reset_x 1.5
    set shield_x [expr {[lindex $lines 0] - 2.4}]
    rect m1 [expr {$reset_x - 0.3}] $reset_bottom [expr {[lindex $lines end]}] $reset_top
    rect m1 $shield_x 6.0 $bus_right 6.6
    via1 $shield_x 6.3
    set drops [lsort -real [concat $lines [list [expr {$rep1_x + 6.0}] [expr {$rep1_x + 18.0}]]]]
    set x_from [expr {$shield_x + 0.5}]
    foreach x_drop [concat $drops [list [expr {$bus_right + 0.8}]]] {
        set x_to [expr {$x_drop - 0.8}]
        if {$x_to - $x_from > 1.0} {
            rect m2 $x_from 6.0 $x_to 7.75
            via1 [expr {($x_from + $x_to) / 2.0}] 6.3
        }
        set x_from [expr {$x_drop + 0.8}]
    }
    via1 $shield_x [expr {($rail_bottom + $rail_top) / 2.0}]
    rect m2 [expr {$shield_x - 0.15}] 6.3 [expr {$shield_x + 0.15}] \
        [expr {($rail_bottom + $rail_top) / 2.0}]

    # Ground rail and bottom plate taps
    rect m1 0 $rail_bottom $width $rail_top
    for {set col 0} {$col < $columns} {incr col} {
        set x [expr {$x0 + $col * $pitch_x}]
        rect m3 [expr {$x - 1.0}] [expr {$stack_y - 0.8}] \
            [expr {$x + 1.0}] [expr {$array_bottom + 0.1}]
        square via2 $x [expr {$stack_y - 0.4}] 0.4
        rect m2 [expr {$x - 0.4}] [expr {$rail_bottom + 0.1}] \
            [expr {$x + 0.4}] [expr {$stack_y}]
        square via1 $x [expr {($rail_bottom + $rail_top) / 2.0}] 0.3
    }

    # Pins for the shared nodes, between the single units, and the reset
    set rep3_x [expr {$rep1_x + 6.0}]
    set ref3_x [expr {$rep1_x + 18.0}]
    rect m2 [expr {$rep3_x - 0.3}] 0 [expr {$rep3_x + 0.3}] \
        [expr {[dict get $bus_y rep3] + 0.25}]
    square via2 $rep3_x [dict get $bus_y rep3] 0.4
    rect m2 [expr {$ref3_x - 0.3}] 0 [expr {$ref3_x + 0.3}] \
        [expr {[dict get $bus_y ref3] + 0.25}]
    square via2 $ref3_x [dict get $bus_y ref3] 0.4
    rect m2 [expr {$reset_x - 0.3}] 0 [expr {$reset_x + 0.3}] $reset_top
    square via1 $reset_x [expr {($reset_bottom + $reset_top) / 2.0}] 0.3

    # Ports
    pin rep1 1 metal2 [expr {$rep1_x - 0.3}] 0 [expr {$rep1_x + 0.3}] 0.6
    pin rep3 2 metal2 [expr {$rep3_x - 0.3}] 0 [expr {$rep3_x + 0.3}] 0.6
    pin ref3 3 metal2 [expr {$ref3_x - 0.3}] 0 [expr {$ref3_x + 0.3}] 0.6
    pin ref1 4 metal2 [expr {$ref1_x - 0.3}] 0 [expr {$ref1_x + 0.3}] 0.6
    pin int_rst 5 metal2 [expr {$reset_x - 0.3}] 0 [expr {$reset_x + 0.3}] 0.6
    pin vss 6 metal1 0 $rail_bottom $width $rail_top

    select clear
    box values 0 0 0 0
}
