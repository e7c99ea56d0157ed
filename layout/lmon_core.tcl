# lmon_core: replica, mirrors, integrators and the four comparators, strapped in one channel
#
# Run by make layout in Magic with the sky130A tech, from the folder that receives the GDS.

namespace eval lmon {
    variable here [file dirname [file normalize [info script]]]
}

foreach file {draw replica mirror intcap cmp} {
    source [file join $lmon::here $file.tcl]
}

proc lmon::lmon_core {} {
    # pieces
    foreach piece {replica mirror intcap cmp} {
        lmon::$piece
    }
    load lmon_core

    # Floorplan: replica, mirror and the comparator row along the bottom, the capacitor array
    # on top, one strap channel between them and the supply spines on the left. The mirror's
    # n-well keeps the 4.5 um that the replica's deep n-well needs.
    set cmp_width 29.44
    set mirror_width 108.49
    set x_mirror 26.0
    set x_cmp [expr {$x_mirror + $mirror_width + 4.0}]
    set x_cap 12.0
    set y_cap 69.0
    set left -10.0
    place replica 0 0
    place mirror $x_mirror 0
    set cmp_at {}
    set x $x_cmp
    foreach {name flip} {XDR 0 XLO 0 XHI 1 XDF 1} {
        place cmp $x 0 [expr {$flip ? $cmp_width : ""}]
        lappend cmp_at $name [list $x $flip]
        set x [expr {$x + $cmp_width}]
    }
    place intcap $x_cap $y_cap

    # pin centres on the pieces' top and bottom edges
    set pins {}
    foreach {net x} {rep 5.51 vgrep 9.23 vssrep 13.43 en_rep 15.93} {
        lappend pins $net $x 25.16
    }
    foreach {net x} {iota 4.69 en_rep 5.69 rep 45.59 iref 47.59 rep1 49.59 rep3 51.59 ref1 53.59 ref3 55.59} {
        lappend pins $net [expr {$x_mirror + $x}] 44.895
    }
    set cmp_nets {
        XDR {inp rep3 inm rep3 en cmp_en clr cmp_clr}
        XLO {inp rep1 inm ref3 en cmp_en clr cmp_clr q lo}
        XHI {inp rep3 inm ref1 en cmp_en clr cmp_clr q hi}
        XDF {inp ref3 inm ref3 en cmp_en clr cmp_clr}
    }
    set cmp_pin {inp 13.72 inm 15.72 en 8.42 clr 10.02 q 16.72}
    dict for {name nets} $cmp_nets {
        lassign [dict get $cmp_at $name] x flip
        dict for {port net} $nets {
            set local [dict get $cmp_pin $port]
            set offset [expr {$flip ? $cmp_width - $local : $local}]
            lappend pins $net [expr {$x + $offset}] 23.2
        }
    }
    foreach {net x} {rep1 94.935 rep3 100.935 int_rst 1.5 ref3 112.935 ref1 118.935} {
        lappend pins $net [expr {$x_cap + $x}] $y_cap
    }

    # Channel: one metal3 track a net, metal2 drops from every pin. The capacitor nets take the
    # top tracks, so drops from the array never meet drops from below. Each integrating node
    # and each mirror gate runs between vss tracks, because cmp_en alone coupled 8.5 fF onto
    # ref1 from the next track, and the four nodes 16 fF onto each other.
    set tracks {vss rep1 vss rep3 vss ref3 vss ref1 vss cmp_en cmp_clr int_rst lo hi vss rep vss
        iref iota en_rep vgrep vssrep}
    set ports {vgrep vssrep iref en_rep int_rst cmp_clr cmp_en lo hi iota vdd vss}
    set y_track [expr {$y_cap - 2.2}]
    set shields {}
    foreach net $tracks {
        if {$net eq "vss"} {
            lappend shields $y_track
        } else {
            set y($net) $y_track
        }
        set y_track [expr {$y_track - 1.0}]
    }
    set x_channel_end 0
    foreach {pin_net x y_pin} $pins {
        set x_channel_end [expr {max($x_channel_end, $x + 0.5)}]
    }
    foreach y_shield $shields {
        rect m3 -5.0 [expr {$y_shield - 0.2}] $x_channel_end [expr {$y_shield + 0.2}]
        via via2 -4.39 [expr {$y_shield - 0.14}] -4.11 [expr {$y_shield + 0.14}]
    }
    foreach net [lsearch -all -inline -not -exact $tracks vss] {
        set xs {}
        foreach {pin_net x y_pin} $pins {
            if {$pin_net ne $net} continue
            lappend xs $x
            rect m2 [expr {$x - 0.25}] $y_pin [expr {$x + 0.25}] $y($net)
            via via2 [expr {$x - 0.14}] [expr {$y($net) - 0.2}] [expr {$x + 0.14}] [expr {$y($net) + 0.2}]
        }
        set x_low [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        if {$net in $ports} { set x_low $left }
        rect m3 $x_low [expr {$y($net) - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y($net) + 0.2}]
    }

    # Supplies. Spines on metal2 at the left edge; the mirror rails run out to them over the
    # replica, and two metal2 straps in the gap join the mirror rails to the comparator row.
    set mirror_vdd {42.895 43.495}
    set mirror_vss {43.895 44.495}
    set cmp_vdd {6.78 7.26}
    set cmp_vss {4.06 4.54}
    set cap_vss [list [expr {$y_cap + 9.725}] [expr {$y_cap + 10.525}]]
    set spine_vdd {-8.0 -6.5}
    set spine_vss {-5.0 -3.5}
    set top [expr {[lindex $cap_vss 1] + 1.0}]
    rect m2 {*}[lindex $spine_vdd 0] 0 {*}[lindex $spine_vdd 1] $top
    rect m2 {*}[lindex $spine_vss 0] 0 {*}[lindex $spine_vss 1] $top
    rect m1 [lindex $spine_vdd 0] {*}[lindex $mirror_vdd 0] $x_mirror [lindex $mirror_vdd 1]
    via via1 {*}[lindex $spine_vdd 0] [lindex $mirror_vdd 0] [lindex $spine_vdd 1] [lindex $mirror_vdd 1]
    rect m1 [lindex $spine_vss 0] [lindex $mirror_vss 0] $x_mirror [lindex $mirror_vss 1]
    via via1 [lindex $spine_vss 0] [lindex $mirror_vss 0] [lindex $spine_vss 1] [lindex $mirror_vss 1]

    # replica ring to the vdd spine
    rect m1 [lindex $spine_vdd 0] 12.0 0.52 12.6
    via via1 [lindex $spine_vdd 0] 12.0 [lindex $spine_vdd 1] 12.6

    # capacitor array rail to the vss spine
    rect m1 [lindex $spine_vss 0] {*}[lindex $cap_vss 0] $x_cap [lindex $cap_vss 1]
    via via1 [lindex $spine_vss 0] [lindex $cap_vss 0] [lindex $spine_vss 1] [lindex $cap_vss 1]

    # gap straps between the mirror and the comparator row
    set x_mirror_end [expr {$x_mirror + $mirror_width}]
    set strap_vdd [list [expr {$x_mirror_end + 0.6}] [expr {$x_mirror_end + 1.6}]]
    set strap_vss [list [expr {$x_mirror_end + 2.2}] [expr {$x_mirror_end + 3.2}]]
    rect m1 $x_mirror_end [lindex $mirror_vdd 0] [lindex $strap_vdd 1] [lindex $mirror_vdd 1]
    rect m1 $x_mirror_end [lindex $mirror_vss 0] [lindex $strap_vss 1] [lindex $mirror_vss 1]
    rect m1 [lindex $strap_vdd 0] [lindex $cmp_vdd 0] $x_cmp [lindex $cmp_vdd 1]
    rect m1 [lindex $strap_vss 0] [lindex $cmp_vss 0] $x_cmp [lindex $cmp_vss 1]
    rect m2 [lindex $strap_vdd 0] [lindex $cmp_vdd 0] [lindex $strap_vdd 1] [lindex $mirror_vdd 1]
    rect m2 [lindex $strap_vss 0] [lindex $cmp_vss 0] [lindex $strap_vss 1] [lindex $mirror_vss 1]
    foreach {strap rails} [list $strap_vdd [list $mirror_vdd $cmp_vdd] $strap_vss [list $mirror_vss $cmp_vss]] {
        foreach rail $rails {
            via via1 [lindex $strap 0] [lindex $rail 0] [lindex $strap 1] [lindex $rail 1]
        }
    }

    # ports, in the order of the schematic
    set index 1
    foreach net $ports {
        switch -- $net {
            vdd { pin vdd $index metal2 {*}[lindex $spine_vdd 0] 0 [lindex $spine_vdd 1] 1.0 }
            vss { pin vss $index metal2 [lindex $spine_vss 0] 0 [lindex $spine_vss 1] 1.0 }
            default {
                pin $net $index metal3 $left [expr {$y($net) - 0.2}] [expr {$left + 0.5}] [expr {$y($net) + 0.2}]
            }
        }
        incr index
    }
}

lmon::lmon_core
foreach cell {replica mirror intcap cmp lmon_core} {
    load $cell
    gds write $cell.gds
}
quit -noprompt
