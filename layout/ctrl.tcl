# Access control (cells/ctrl.spice) in four rows of kit cells. The data flops fill the two
# bottom rows and take d from the bottom edge and give dq at the top edge on metal4. The
# other cells share one channel of metal3 tracks, a track a net, between the two top rows.

namespace eval periph {
    # contact point of each pin used, in the cell's own um, clear of the cell's metal1
    variable pins {
        dfxtp_1 {CLK {0.355 1.3} D {1.51 0.9} Q {7.19 1.15}}
        dfrtp_1 {CLK {0.265 1.3} D {1.645 0.8} RESET_B {7.19 1.12} Q {8.99 1.0}}
        and2_1 {A {0.45 1.2} B {1.165 1.2} X {2.09 1.2}}
        clkbuf_4 {A {0.6 1.0} X {2.46 1.16}}
        clkdlybuf4s25_1 {A {0.285 1.2} X {3.41 1.1}}
        clkdlybuf4s50_1 {A {0.31 1.18} X {3.47 1.1}}
        or2_4 {A {1.05 1.16} B {0.22 1.05} X {2.96 1.2}}
        and2_4 {A {0.28 1.3} B {0.79 1.16} X {2.995 1.2}}
        and3_4 {A {0.4 1.17} B {1.21 1.05} C {1.71 1.16} X {3.915 1.2}}
        and3b_4 {A_N {3.855 1.2} B {1.13 1.05} C {1.62 1.17} X {3.4 1.2}}
    }
    # RESET_B of the kit's flop is on metal1 already
    variable on_metal1 {dfrtp_1 RESET_B}
}

# Lay a row of {instance cell} entries from x; tap entries are "tap", fill up to x_end.
# Returns {instance {cell x}} for the entries with a name.
proc periph::lay_row {entries x y flip x_end} {
    set placed {}
    foreach {name cell} $entries {
        if {$cell eq "tap"} { set cell tapvpwrvgnd_1 }
        kit_cell $cell $x $y $flip
        if {$name ne "-"} { dict set placed $name [list $cell $x] }
        set x [expr {$x + [kit_width $cell]}]
    }
    set left [expr {round(($x_end - $x) / 0.46)}]
    foreach {cell sites} {fill_8 8 fill_4 4 fill_2 2 fill_1 1} {
        while {$left >= $sites} {
            kit_cell $cell $x $y $flip
            set x [expr {$x + $sites * 0.46}]
            incr left -$sites
        }
    }
    return $placed
}

# Pin position in the row: x, y in ctrl coordinates
proc periph::pin_at {placed name pin y_row flip} {
    variable pins
    lassign [dict get $placed $name] cell x
    lassign [dict get $pins $cell $pin] px py
    if {$flip eq "v"} { set py [expr {2.72 - $py}] }
    return [list [expr {$x + $px}] [expr {$y_row + $py}]]
}

# Metal1 on a pin: mcon on the li pin, or nothing where the pin is metal1 already
proc periph::pin_contact {cell pin x y} {
    variable on_metal1
    if {![dict exists $on_metal1 $cell] || [dict get $on_metal1 $cell] ne $pin} {
        licon_m1 $x $y v
    }
    via1 $x $y v v
}

proc periph::ctrl {} {
    load ctrl
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    select clear
    set ::lmon::origin {0 0}

    # Floorplan: a spine on the left for the supplies and the clock riser, then four rows.
    # Rows 0 and 1 share their vdd rail, rows 1 and 2 their vss rail; the channel lies
    # between rows 2 and 3.
    set x0 3.0
    set width 64.4
    set pitch 0.8
    set y_row0 0.0
    set y_row1 2.72
    set y_row2 5.44
    set y_channel [expr {$y_row2 + 2.72}]
    set x_end [expr {$x0 + $width}]

    # Data flops, two to a tap. Row 1 sits 3.22 um (seven sites) to the right of row 0,
    # so that no metal4 line of one row meets a contact of the other.
    set data {}
    foreach row {0 1} {
        set entries {}
        if {$row == 1} { lappend entries - fill_4 - fill_2 - fill_1 }
        for {set pair 0} {$pair < 4} {incr pair} {
            set bit [expr {8 * $row + 2 * $pair}]
            lappend entries - tap flopd$bit dfxtp_1 flopd[expr {$bit + 1}] dfxtp_1
        }
        lappend entries - tap
        set y [set y_row$row]
        set flip [expr {$row == 1 ? "v" : ""}]
        lappend data $row $y $flip [lay_row $entries $x0 $y $flip $x_end]
    }

    # row 2: address, write-enable and chip-enable flops; row 3: clock, ready synchroniser
    # and pulse timing
    # The pulse drivers sit at the left end of row 3, so that their outputs rise beside the
    # columns rather than under them, with the clock buffer, the settle delay and the
    # enable flops right beside them to keep the clock to wlen path short.
    set row2 [lay_row {
        - tap flopce dfxtp_1 cegate and2_1 - tap flopwe dfxtp_1 flopa0 dfxtp_1
        - tap flopa1 dfxtp_1 flopa2 dfxtp_1 - tap flopa3 dfxtp_1 - tap
    } $x0 $y_row2 "" $x_end]
    set row3_entries {
        - tap pre or2_4 wen and3_4 sae and3b_4 - tap wlen and2_4 dlyck clkdlybuf4s25_1
        ckbuf clkbuf_4 - tap dlysae1 clkdlybuf4s50_1 dlysae2 clkdlybuf4s50_1 - tap
        dlysae3 clkdlybuf4s50_1 sync1 dfrtp_1 - tap sync2 dfrtp_1 - tap
    }

    # Channel nets: pins below (row 2) and above (row 3), and which nets leave at the left
    set nets {
        ck {ckbuf X sync1 CLK sync2 CLK dlyck A pre A flopa0 CLK flopa1 CLK flopa2 CLK flopa3 CLK flopwe CLK flopce CLK}
        clk {ckbuf A}
        rdy {sync1 D sync1 RESET_B sync2 RESET_B}
        sync1 {sync1 Q sync2 D}
        sync2 {sync2 Q cegate B}
        ce {cegate A}
        ceg {cegate X flopce D}
        ceq {flopce Q wlen B wen B}
        we {flopwe D}
        weq {flopwe Q wen C sae A_N}
        a0 {flopa0 D} a1 {flopa1 D} a2 {flopa2 D} a3 {flopa3 D}
        aq0 {flopa0 Q} aq1 {flopa1 Q} aq2 {flopa2 Q} aq3 {flopa3 Q}
        ckd {dlyck X pre B wlen A wen A sae C}
        wlen {wlen X dlysae1 A}
        sd1 {dlysae1 X dlysae2 A}
        sd2 {dlysae2 X dlysae3 A}
        sd3 {dlysae3 X sae B}
    }
    set left_ports {clk rdy ce we a0 a1 a2 a3 aq0 aq1 aq2 aq3 wlen}
    set x_riser 2.2

    # Row 3 goes above the channel's tracks; every channel pin as {net x y side cell pin}
    set y_row3 [expr {$y_channel + ([dict size $nets] + 1) * $pitch}]
    set row3 [lay_row $row3_entries $x0 $y_row3 v $x_end]
    set pin_list {}
    dict for {net members} $nets {
        foreach {name pin} $members {
            if {[dict exists $row2 $name]} {
                lassign [pin_at $row2 $name $pin $y_row2 ""] x y
                set cell [lindex [dict get $row2 $name] 0]
                lappend pin_list $net $x $y below $cell $pin
            } else {
                lassign [pin_at $row3 $name $pin $y_row3 v] x y
                set cell [lindex [dict get $row3 $name] 0]
                lappend pin_list $net $x $y above $cell $pin
            }
        }
    }

    # Track order: where a pin from below and a pin from above share an x, the net from
    # below takes the lower track. Nets are then stacked in that order.
    set below_of {}
    foreach {net_a x_a y_a side_a c_a p_a} $pin_list {
        if {$side_a ne "below"} continue
        foreach {net_b x_b y_b side_b c_b p_b} $pin_list {
            if {$side_b ne "above" || $net_a eq $net_b || abs($x_a - $x_b) >= 0.5} continue
            dict lappend below_of $net_b $net_a
        }
    }
    set order {}
    set left [dict keys $nets]
    while {[llength $left]} {
        set next ""
        foreach net $left {
            set blocked 0
            if {[dict exists $below_of $net]} {
                foreach lower [dict get $below_of $net] {
                    if {$lower ni $order} { set blocked 1 }
                }
            }
            if {!$blocked} { set next $net; break }
        }
        if {$next eq ""} { error "ctrl: the channel's vertical constraints form a loop among $left" }
        lappend order $next
        set left [lsearch -all -inline -not -exact $left $next]
    }
    set index 0
    foreach net $order {
        set y_track($net) [expr {$y_channel + ($index + 1) * $pitch}]
        incr index
    }

    # drops from the pins to their tracks, and the tracks
    foreach {net x y side cell pin} $pin_list {
        pin_contact $cell $pin $x $y
        rect m2 [expr {$x - 0.1}] [expr {min($y, $y_track($net))}] [expr {$x + 0.1}] [expr {max($y, $y_track($net))}]
        via2 $x $y_track($net) v
        lappend span($net) $x
    }
    lappend span(ck) $x_riser
    foreach net $left_ports {
        lappend span($net) 0
    }
    foreach net $order {
        set xs [lsort -real $span($net)]
        rect m3 [expr {max(0, [lindex $xs 0] - 0.2)}] [expr {$y_track($net) - 0.2}] \
            [expr {[lindex $xs end] + 0.2}] [expr {$y_track($net) + 0.2}]
    }

    # pulse outputs straight up through row 3 to the top edge
    set top [expr {$y_row3 + 2.72}]
    foreach name {pre wen sae} {
        lassign [pin_at $row3 $name X $y_row3 v] x y
        pin_contact [lindex [dict get $row3 $name] 0] X $x $y
        rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $top
        set x_out($name) $x
    }

    # Data flops: clock to a track over the shared vdd rail, d and dq on metal4
    set y_clock $y_row1
    set clock_xs [list $x_riser]
    foreach {row y flip placed} $data {
        dict for {name where} $placed {
            set bit [string range $name 5 end]
            lassign [pin_at $placed $name CLK $y $flip] x y_pin
            pin_contact dfxtp_1 CLK $x $y_pin
            rect m2 [expr {$x - 0.1}] [expr {min($y_pin, $y_clock)}] [expr {$x + 0.1}] [expr {max($y_pin, $y_clock)}]
            via2 $x $y_clock v
            lappend clock_xs $x
            lassign [pin_at $placed $name D $y $flip] x y_pin
            pin_contact dfxtp_1 D $x $y_pin
            via2 $x $y_pin v
            centred m3 $x $y_pin 0.5 0.5
            via3 $x $y_pin v
            rect m4 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $y_pin
            set x_d($bit) $x
            lassign [pin_at $placed $name Q $y $flip] x y_pin
            pin_contact dfxtp_1 Q $x $y_pin
            via2 $x $y_pin v
            centred m3 $x $y_pin 0.5 0.5
            via3 $x $y_pin v
            rect m4 [expr {$x - 0.15}] $y_pin [expr {$x + 0.15}] $top
            set x_dq($bit) $x
        }
    }
    set clock_xs [lsort -real $clock_xs]
    rect m3 [expr {[lindex $clock_xs 0] - 0.2}] [expr {$y_clock - 0.2}] [expr {[lindex $clock_xs end] + 0.2}] [expr {$y_clock + 0.2}]

    # clock riser from the channel down to the data flops' track
    foreach y [list $y_clock $y_track(ck)] {
        centred m3 $x_riser $y 0.5 0.5
        via3 $x_riser $y v
    }
    rect m4 [expr {$x_riser - 0.15}] $y_clock [expr {$x_riser + 0.15}] $y_track(ck)

    # Supplies: vss and vdd straps on metal2 at both ends, every rail run out to them
    set straps [list vss 0.6 vdd 1.4 vdd [expr {$x_end + 0.6}] vss [expr {$x_end + 1.4}]]
    set rails [list vss $y_row0 vdd $y_row1 vss [expr {$y_row1 + 2.72}] vdd $y_channel vdd $y_row3 vss $top]
    foreach {net x} $straps {
        rect m2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $top
        foreach {rail y} $rails {
            if {$rail ne $net} continue
            if {$x < $x0} {
                rect m1 [expr {$x - 0.2}] [expr {$y - 0.24}] $x0 [expr {$y + 0.24}]
            } else {
                rect m1 $x_end [expr {$y - 0.24}] [expr {$x + 0.2}] [expr {$y + 0.24}]
            }
            via1 $x $y v v
        }
    }

    # ports, in the order of the schematic
    set ports [list clk ce we a0 a1 a2 a3]
    for {set bit 0} {$bit < 16} {incr bit} { lappend ports d$bit }
    lappend ports rdy aq0 aq1 aq2 aq3
    for {set bit 0} {$bit < 16} {incr bit} { lappend ports dq$bit }
    lappend ports pre_b wlen sae wen vdd vss
    set index 1
    foreach net $ports {
        if {$net in $left_ports} {
            pin $net $index metal3 0 [expr {$y_track($net) - 0.2}] 0.4 [expr {$y_track($net) + 0.2}]
        } elseif {[regexp {^d(\d+)$} $net -> bit]} {
            pin $net $index metal4 [expr {$x_d($bit) - 0.15}] 0 [expr {$x_d($bit) + 0.15}] 0.3
        } elseif {[regexp {^dq(\d+)$} $net -> bit]} {
            pin $net $index metal4 [expr {$x_dq($bit) - 0.15}] [expr {$top - 0.3}] [expr {$x_dq($bit) + 0.15}] $top
        } elseif {$net in {pre_b wen sae}} {
            set x $x_out([dict get {pre_b pre wen wen sae sae} $net])
            pin $net $index metal2 [expr {$x - 0.1}] [expr {$top - 0.3}] [expr {$x + 0.1}] $top
        } else {
            set x [dict get {vss 0.6 vdd 1.4} $net]
            pin $net $index metal2 [expr {$x - 0.2}] [expr {$top - 0.4}] [expr {$x + 0.2}] $top
        }
        incr index
    }

    # where the level above meets this block
    variable ctrl_ports
    set ctrl_ports [dict create width [expr {$x_end + 2.0}] height $top vss 0.6 vdd 1.4]
    foreach {net name} {pre_b pre wen wen sae sae} {
        dict set ctrl_ports $net $x_out($name)
    }
    for {set bit 0} {$bit < 16} {incr bit} {
        dict set ctrl_ports dq$bit $x_dq($bit)
        dict set ctrl_ports d$bit $x_d($bit)
    }
    foreach net $left_ports {
        dict set ctrl_ports $net $y_track($net)
    }
    dict set ctrl_ports outline [list 0 0 [expr {$x_end + 2.0}] $top]
}
