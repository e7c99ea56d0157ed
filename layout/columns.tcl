# Column periphery with its control (cells/columns.spice): sixteen columns at the array's
# pitch, the access control below them, and the channel that joins the two

proc periph::columns {} {
    variable column_ports
    variable ctrl_ports
    column
    ctrl
    load columns
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    select clear
    set ::lmon::origin {0 0}

    set pitch $mem::column_pitch
    set count 16
    set right [expr {$count * $pitch}]
    set column_height [dict get $column_ports height]
    set ctrl_height [dict get $ctrl_ports height]

    # Floorplan: the control's pulse outputs rise left of column 0 (x = 0), so the control
    # starts left of the columns by its first cells; the channel lies between the two.
    set x_ctrl [expr {-ceil([dict get $ctrl_ports sae] + 1.5)}]
    variable ctrl_x $x_ctrl
    set track_pitch 0.8
    set y_track0 [expr {$ctrl_height + 0.8}]
    set y_q_via [expr {$y_track0 + ($count - 1) * $track_pitch + 1.2}]
    set y_columns [expr {$y_q_via + 1.0}]
    set top [expr {$y_columns + $column_height}]

    place ctrl $x_ctrl 0
    for {set c 0} {$c < $count} {incr c} {
        place column [expr {$c * $pitch}] $y_columns
    }

    # dq: one track each, metal4 up from the control, metal2 down from the column
    for {set c 0} {$c < $count} {incr c} {
        set y [expr {$y_track0 + $c * $track_pitch}]
        set x_from [expr {$x_ctrl + [dict get $ctrl_ports dq$c]}]
        set x_to [expr {$c * $pitch + [dict get $column_ports d]}]
        rect m4 [expr {$x_from - 0.15}] $ctrl_height [expr {$x_from + 0.15}] $y
        centred m3 $x_from $y 0.5 0.5
        via3 $x_from $y v
        rect m2 [expr {$x_to - 0.1}] $y [expr {$x_to + 0.1}] $y_columns
        via2 $x_to $y v
        rect m3 [expr {min($x_from, $x_to) - 0.25}] [expr {$y - 0.2}] [expr {max($x_from, $x_to) + 0.25}] [expr {$y + 0.2}]
    }

    # q: metal4 out of the column onto metal5, down over the channel and the control
    for {set c 0} {$c < $count} {incr c} {
        set x [expr {$c * $pitch + [dict get $column_ports q]}]
        rect m4 [expr {$x - 0.15}] $y_q_via [expr {$x + 0.15}] $y_columns
        centred via4 $x $y_q_via 1.18 1.18
        rect m5 [expr {$x - 0.8}] 0 [expr {$x + 0.8}] [expr {$y_q_via + 0.8}]
    }

    # pre_b, wen and sae rise on metal2 left of the columns and meet their lines there
    foreach net {pre_b wen sae} {
        set x [expr {$x_ctrl + [dict get $ctrl_ports $net]}]
        set y [expr {$y_columns + [dict get $column_ports $net]}]
        rect m2 [expr {$x - 0.1}] $ctrl_height [expr {$x + 0.1}] $y
        via2 $x $y v
        rect m3 [expr {$x - 0.25}] [expr {$y - 0.2}] 0 [expr {$y + 0.2}]
    }

    # Supplies: the control's left straps run on up past the columns, and every column rail
    # runs out to its strap
    foreach net {vss vdd} {
        set x [expr {$x_ctrl + [dict get $ctrl_ports $net]}]
        set last [expr {$y_columns + [lindex [dict get $column_ports $net] end]}]
        rect m2 [expr {$x - 0.2}] $ctrl_height [expr {$x + 0.2}] [expr {$last + 0.24}]
        foreach y [dict get $column_ports $net] {
            set y [expr {$y_columns + $y}]
            rect m1 [expr {$x - 0.2}] [expr {$y - 0.24}] 0 [expr {$y + 0.24}]
            via1 $x $y v v
        }
        set y_strap($net) $last
    }

    # ports, in the order of the schematic
    set ports {}
    foreach kind {bl blb} {
        for {set c 0} {$c < $count} {incr c} { lappend ports $kind$c }
    }
    lappend ports clk ce we a0 a1 a2 a3
    for {set c 0} {$c < $count} {incr c} { lappend ports d$c }
    for {set c 0} {$c < $count} {incr c} { lappend ports q$c }
    lappend ports rdy aq0 aq1 aq2 aq3 wlen vdd vss
    set bitline [expr {$mem::bitline_width / 2.0}]
    set index 1
    foreach net $ports {
        if {[regexp {^(bl|blb)(\d+)$} $net -> kind c]} {
            set x [expr {$c * $pitch + [dict get $column_ports $kind]}]
            pin $net $index metal2 [expr {$x - $bitline}] [expr {$top - 0.3}] [expr {$x + $bitline}] $top
        } elseif {[regexp {^d(\d+)$} $net -> c]} {
            set x [expr {$x_ctrl + [dict get $ctrl_ports $net]}]
            pin $net $index metal4 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.3
        } elseif {[regexp {^q(\d+)$} $net -> c]} {
            set x [expr {$c * $pitch + [dict get $column_ports q]}]
            pin $net $index metal5 [expr {$x - 0.8}] 0 [expr {$x + 0.8}] 1.6
        } elseif {$net in {vdd vss}} {
            set x [expr {$x_ctrl + [dict get $ctrl_ports $net]}]
            pin $net $index metal2 [expr {$x - 0.2}] [expr {$y_strap($net) - 0.24}] [expr {$x + 0.2}] [expr {$y_strap($net) + 0.24}]
        } else {
            set y [dict get $ctrl_ports $net]
            pin $net $index metal3 $x_ctrl [expr {$y - 0.2}] [expr {$x_ctrl + 0.4}] [expr {$y + 0.2}]
        }
        incr index
    }

    variable columns_outline [list $x_ctrl 0 [expr {max($right, $x_ctrl + [dict get $ctrl_ports width])}] $top]
}

