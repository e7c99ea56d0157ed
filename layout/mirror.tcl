# PMOS current mirrors of the leakage monitor, with the pre-bias path and the OTA bias

namespace eval lmon {}

proc lmon::mirror {} {
    variable origin
    set origin {11.19 13.695}

    # device cells
    set pfet sky130_fd_pr__pfet_01v8
    set nfet sky130_fd_pr__nfet_01v8
    device mirror_unit $pfet {w 1 l 20 guard 0 topc 1 botc 0}
    device mirror_ota_bias $pfet {w 2.5 l 2 nf 4 guard 1 topc 1 botc 0}
    device mirror_pass_p $pfet {w 0.42 l 0.15 guard 1 topc 0 botc 1}
    device mirror_pass_n $nfet {w 0.42 l 0.15 guard 1 topc 0 botc 1}
    device mirror_prebias_diode $nfet {w 4 l 8 nf 3 guard 1 topc 1 botc 0}
    device mirror_prebias_source $nfet {w 4 l 8 nf 1 guard 1 topc 1 botc 0}

    load mirror
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    select clear

    # Common-centroid plan, rows from the bottom, columns A B C. Every group has one unit
    # per column and its rows sum to zero, so all centroids sit on the array centre.
    # The 3:1 dummy drains (DR, DF) flank their 3C outputs (RT, FT) in each column.
    set plan {
        {DR PB DF}
        {RT RC FT}
        {DR FD DF}
        {FD RD FC}
        {DF FC RC}
        {FT DR RD}
        {DF RT PB}
        {RD DR DR}
        {FC DF RT}
        {PB FT DR}
        {RC DF FD}
    }
    set drain {RD rep RC rep1 RT rep3 FD iref FT ref3 FC ref1 DR rep3 DF ref3 PB pbn}
    set gate {RD rep RC rep RT rep FD iref FT iref FC iref DR vdd DF vdd PB iref}
    set track {rep -8 iref -6 rep1 -4 rep3 -2 ref1 0 ref3 2 pbn 4 vdd 7.5}

    set pitch_x 21.2
    set pitch_y 2.0
    set rows [llength $plan]
    set ring_left -10.89
    set ring_right [expr {4 * $pitch_x + 10.89}]
    set ring_bottom -1.5
    set ring_top [expr {($rows - 1) * $pitch_y + 1.5}]

    # mirror array, dummies at both row ends
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$r * $pitch_y}]
        set units [concat X [lindex $plan $r] X]
        for {set c 0} {$c < 5} {incr c} {
            set x [expr {$c * $pitch_x}]
            set name [lindex $units $c]
            place mirror_unit $x $y
            set vdd_x [expr {$x + 7.5}]
            if {$name eq "X"} {
                rect m1 [expr {$x - 10.26}] [expr {$y - 0.33}] [expr {$x + 10.26}] [expr {$y - 0.03}]
                via1 $vdd_x [expr {$y - 0.18}]
                via1 $vdd_x [expr {$y + 0.64}]
                continue
            }
            set drain_x [expr {$x + [dict get $track [dict get $drain $name]]}]
            set gate_x [expr {$x + [dict get $track [dict get $gate $name]]}]
            rect m1 [expr {$x - 10.26}] [expr {$y - 0.33}] [expr {$drain_x + 0.18}] [expr {$y - 0.03}]
            via1 $drain_x [expr {$y - 0.18}]
            rect m1 [expr {$vdd_x - 0.18}] [expr {$y - 0.33}] [expr {$x + 10.26}] [expr {$y - 0.03}]
            via1 $vdd_x [expr {$y - 0.18}]
            via1 $gate_x [expr {$y + 0.64}]
        }
    }

    # n-tap ring with a vdd ring on metal1
    box_at $ring_left $ring_bottom $ring_right $ring_top
    sky130::nwell_draw
    set rail_vdd 29.5
    set rail_vss 30.5
    set top_edge 31.2
    rect m1 [expr {$ring_left - 0.15}] [expr {$ring_bottom - 0.15}] \
        [expr {$ring_right + 0.15}] [expr {$ring_bottom + 0.15}]
    rect m1 [expr {$ring_left - 0.15}] [expr {$ring_top - 0.15}] \
        [expr {$ring_right + 0.15}] [expr {$ring_top + 0.15}]
    foreach x [list $ring_left $ring_right] {
        rect m1 [expr {$x - 0.15}] [expr {$ring_bottom - 0.15}] [expr {$x + 0.15}] $rail_vdd
    }
    ring_contacts $ring_left $ring_bottom $ring_right $ring_top 0.7

    # column tracks on metal2, joined by metal3 buses above the ring
    set bus {rep 22.4 iref 23.4 rep1 24.4 rep3 25.4 ref1 26.4 ref3 27.4 pbn 28.4}
    set ports {rep iref rep1 rep3 ref1 ref3}
    for {set c 0} {$c < 5} {incr c} {
        set x [expr {$c * $pitch_x + 7.5}]
        vertical m2 $x $ring_bottom $ring_top 0.5
        via1 $x $ring_bottom
        via1 $x $ring_top
    }
    for {set c 1} {$c < 4} {incr c} {
        foreach {net y} $bus {
            set x [expr {$c * $pitch_x + [dict get $track $net]}]
            set top [expr {$y + 0.25}]
            if {$c == 2 && $net in $ports} {
                set top $top_edge
            }
            vertical m2 $x -0.5 $top 0.5
            via2 $x $y
        }
    }

    # risers from the bias row, left of column A
    set riser {rep -9.5 iref -8.5 pbn -7.5 iota -6.5 en_rep -5.5}
    set lane {rep -2.4 iref -3.2 iota -4.0 en_rep -4.8 en_b -5.6 pbs -6.4 pbn -7.2}
    foreach {net x} $riser {
        set y [dict get $lane $net]
        if {[dict exists $bus $net]} {
            set top [expr {[dict get $bus $net] + 0.25}]
            via2 $x [dict get $bus $net]
        } else {
            set top $top_edge
        }
        vertical m2 $x [expr {$y - 0.25}] $top 0.5
        via2 $x $y
    }
    foreach {net y} $bus {
        set x1 [expr {$pitch_x + [dict get $track $net]}]
        if {[dict exists $riser $net]} {
            set x1 [dict get $riser $net]
        }
        set x2 [expr {3 * $pitch_x + [dict get $track $net]}]
        rect m3 [expr {$x1 - 0.25}] [expr {$y - 0.25}] [expr {$x2 + 0.25}] [expr {$y + 0.25}]
    }

    # bias row below the array
    set row_y -10.8
    set vss_y [expr {$row_y - 2.63}]
    set x_diode 2.6
    set x_source 20.8
    set x_pass_n 26.9
    set x_pass_p 29.63
    set x_cells 32.2
    set x_ota 41.0
    set pass_y -11.5
    set cells_y -12.8
    set vss_x 97.0

    # pre-bias NMOS mirror: NB1-3 as three fingers, NS beside it
    place mirror_prebias_diode $x_diode $row_y
    place mirror_prebias_source $x_source $row_y
    set band_bottom [expr {$row_y + 2.005}]
    set band_top [expr {$row_y + 2.5}]
    rect m1 [expr {$x_diode - 12.55}] $band_bottom [expr {$x_source + 3.98}] $band_top
    foreach dx {-12.435 4.145} {
        set x [expr {$x_diode + $dx}]
        rect m1 [expr {$x - 0.115}] [expr {$row_y + 1.8}] [expr {$x + 0.115}] $band_bottom
    }
    foreach x [list [expr {$x_diode - 4.145}] [expr {$x_diode + 12.435}] [expr {$x_source + 4.145}]] {
        rect m1 [expr {$x - 0.115}] $vss_y [expr {$x + 0.115}] [expr {$row_y - 2.1}]
    }
    for {set x [expr {$x_diode - 12.6}]} {$x < $x_diode + 12.7} {set x [expr {$x + 1.0}]} {
        mcon $x $vss_y
    }
    for {set x [expr {$x_source - 4.3}]} {$x < $x_source + 4.4} {set x [expr {$x + 1.0}]} {
        mcon $x $vss_y
    }
    via1 [expr {$x_diode + 8.0}] [expr {$row_y + 2.25}]
    via1 [expr {$x_source - 4.145}] $row_y
    set stub [list pbn [expr {$x_diode + 8.0}] [expr {$row_y + 2.25}] \
        pbs [expr {$x_source - 4.145}] $row_y]

    # transmission gate, each device in its own guard ring
    place mirror_pass_n $x_pass_n $pass_y
    place mirror_pass_p $x_pass_p $pass_y
    foreach x [list $x_pass_n $x_pass_p] gate_net {en_b en_rep} {
        set x_drain [expr {$x - 0.22}]
        set x_source_pin [expr {$x + 0.22}]
        rect m1 [expr {$x_drain - 0.115}] [expr {$pass_y + 0.3}] [expr {$x_drain + 0.115}] [expr {$pass_y + 1.3}]
        rect m1 [expr {$x_source_pin - 0.115}] [expr {$pass_y + 0.3}] [expr {$x_source_pin + 0.115}] [expr {$pass_y + 1.8}]
        via1 $x_drain [expr {$pass_y + 1.3}]
        via1 $x_source_pin [expr {$pass_y + 1.8}]
        lappend stub pbs $x_drain [expr {$pass_y + 1.3}] rep $x_source_pin [expr {$pass_y + 1.8}]
        set gate_y [expr {$pass_y - 0.33}]
        set jog [expr {$x + 1.3}]
        via1 $x $gate_y
        rect m2 [expr {$x - 0.13}] [expr {$gate_y - 0.15}] [expr {$jog + 0.15}] [expr {$gate_y + 0.15}]
        lappend stub $gate_net $jog $gate_y
    }
    mcon [expr {$x_pass_n + 0.6}] [expr {$pass_y - 0.84}]
    rect m1 [expr {$x_pass_n + 0.455}] $vss_y [expr {$x_pass_n + 0.745}] [expr {$pass_y - 0.84}]
    mcon [expr {$x_pass_p - 0.7}] [expr {$pass_y + 0.865}]
    rect m1 [expr {$x_pass_p - 0.845}] [expr {$pass_y + 0.865}] [expr {$x_pass_p - 0.555}] $ring_bottom

    # enable inverter with its well tap
    # The kit cells are read from the PDK itself, so this cell must never be saved with
    # writeall: Magic would rewrite the kit's own .mag files.
    addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
    place sky130_fd_sc_hd__tapvpwrvgnd_1 $x_cells $cells_y
    place sky130_fd_sc_hd__inv_1 [expr {$x_cells + 0.46}] $cells_y
    set x_inv [expr {$x_cells + 0.46}]
    rect m1 $x_cells $vss_y [expr {$x_inv + 1.38}] $cells_y
    rect m1 $x_cells [expr {$cells_y + 2.72}] [expr {$x_cells + 0.4}] $ring_bottom
    foreach {net dx dy} {en_rep 0.485 1.195 en_b 0.935 1.9} {
        set x [expr {$x_inv + $dx}]
        set y [expr {$cells_y + $dy}]
        mcon $x $y
        via1 $x $y
        lappend stub $net $x $y
    }

    # OTA bias, OB1-4 as four fingers
    place mirror_ota_bias $x_ota $row_y
    rect m1 [expr {$x_ota - 4.415}] [expr {$row_y + 1.275}] [expr {$x_ota + 4.415}] [expr {$row_y + 1.55}]
    rect m1 [expr {$x_ota - 4.695}] [expr {$row_y - 1.85}] [expr {$x_ota + 4.695}] [expr {$row_y - 1.6}]
    foreach dx {-4.58 0 4.58} {
        set x [expr {$x_ota + $dx}]
        rect m1 [expr {$x - 0.115}] [expr {$row_y - 1.6}] [expr {$x + 0.115}] [expr {$row_y - 1.4}]
    }
    set ring_y [expr {$row_y + 1.905}]
    rect m1 [expr {$x_ota - 5.15}] [expr {$ring_y - 0.15}] [expr {$x_ota + 5.15}] [expr {$ring_y + 0.15}]
    for {set x [expr {$x_ota - 4.8}]} {$x < $x_ota + 4.9} {set x [expr {$x + 0.8}]} {
        mcon $x $ring_y
    }
    foreach dx {-2.29 2.29} {
        set x [expr {$x_ota + $dx}]
        via1 $x [expr {$row_y - 0.2}]
        via1 $x $ring_y
        vertical m2 $x [expr {$row_y - 0.2}] $ring_y
    }
    rect m1 [expr {$x_ota + 3.85}] $ring_y [expr {$x_ota + 4.15}] $ring_bottom
    via1 $x_ota [expr {$row_y + 1.41}]
    via1 [expr {$x_ota - 4.58}] [expr {$row_y - 1.725}]
    lappend stub iref $x_ota [expr {$row_y + 1.41}] iota [expr {$x_ota - 4.58}] [expr {$row_y - 1.725}]

    # stubs up to the metal3 lanes
    foreach {net x y} $stub {
        set lane_y [dict get $lane $net]
        vertical m2 $x $y [expr {$lane_y + 0.2}]
        via2 $x $lane_y
    }
    foreach {net y} $lane {
        set xs {}
        foreach {name x y0} $stub {
            if {$name eq $net} {lappend xs $x}
        }
        if {[dict exists $riser $net]} {lappend xs [dict get $riser $net]}
        set xs [lsort -real $xs]
        rect m3 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.2}] \
            [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.2}]
    }

    # vss line along the bottom, taken up the right side to the rail
    rect m1 [expr {$x_diode - 13.1}] [expr {$vss_y - 0.15}] [expr {$vss_x + 0.25}] [expr {$vss_y + 0.15}]
    via1 $vss_x $vss_y
    vertical m2 $vss_x $vss_y $rail_vss 0.5
    via1 $vss_x $rail_vss

    # supply rails and pins
    set left [expr {$ring_left - 0.3}]
    set right [expr {$vss_x + 0.3}]
    rect m1 $left [expr {$rail_vdd - 0.3}] $right [expr {$rail_vdd + 0.3}]
    rect m1 $left [expr {$rail_vss - 0.3}] $right [expr {$rail_vss + 0.3}]
    foreach {net y} [list vdd $rail_vdd vss $rail_vss] {
        box_at $left [expr {$y - 0.3}] [expr {$left + 1.0}] [expr {$y + 0.3}]
        label $net w m1
        port make
    }
    set pins {}
    foreach net $ports {
        lappend pins $net [expr {2 * $pitch_x + [dict get $track $net]}]
    }
    lappend pins iota [dict get $riser iota] en_rep [dict get $riser en_rep]
    foreach {net x} $pins {
        box_at [expr {$x - 0.25}] [expr {$top_edge - 0.5}] [expr {$x + 0.25}] $top_edge
        label $net n m2
        port make
    }

    select clear
    box values 0 0 0 0
    set origin {0 0}
}
