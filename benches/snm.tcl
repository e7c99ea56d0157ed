#!/usr/bin/env tclsh
# snm bench: the replica's current picks the p-well biases, then the bitcell's butterflies under each

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model decks.tcl]
source [file join $root model fit.tcl]

proc fail {message} {
    puts stderr "snm: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
        fail "$name is not set"
    }
}
set work [file normalize $::env(SIGNOFF_DIR)]
set header [file normalize $::env(SIGNOFF_HEADER)]
set netlist [file normalize $::env(SIGNOFF_NETLIST)]
set vgrep [file join $root benches vgrep.inc]

# The replica and the bitcell run as two decks, because the replica's 65 devices in every point
# of the butterfly sweeps took five sixths of the run. Both decks take the same header, so the
# same seed; each device still draws its own mismatch.
proc write_deck {name extra} {
    set body [lmondecks::read_file [file join $::root benches snm_$name.sp]]
    set text "[lindex [split $body \n] 0]\n"
    append text ".include $::header\n.include $::netlist\n.include [file join $::work kit_cells.spice]\n"
    append text ".include $::vgrep\n$extra"
    append text [join [lrange [split $body \n] 1 end] \n]
    lmondecks::write_file $name.sp $text
}

# A non-zero exit, an error line or a missing last line fails the sample.
proc spice {name} {
    set log $name.log
    if {[catch {exec ngspice -b $name.sp > $log 2>@1} message]} {
        fail "$name: ngspice failed: $message (see $log)"
    }
    set text [lmondecks::read_file $log]
    if {[regexp -line {^\s*((Error|ERROR)\M|error:).*$} $text line]} {
        fail "$name: '$line' (see $log)"
    }
    if {![regexp -line "^${name}_done = 1" $text]} {
        fail "$name: the deck stopped before its end (see $log)"
    }
    return $text
}

proc figure {text name} {
    if {[catch {lmonfit::figure $text $name} value]} {
        fail "no figure $name in the log ($value)"
    }
    return $value
}

cd $work
lmondecks::write_file .spiceinit "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

# kit cells that the replica deck uses beside the listed cells
set cells [lmondecks::read_file $netlist]
set library [lmondecks::read_file [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]
set kit {}
if {![lmondecks::defines $cells sky130_fd_sc_hd__buf_2]} {
    set kit [lmondecks::subcircuits $library sky130_fd_sc_hd__buf_2]
}
lmondecks::write_file kit_cells.spice "* kit cells of the snm decks\n$kit"

write_deck replica {}
set i_rep [figure [spice replica] i_rep_na]
puts "i_rep_na = $i_rep"

# p-well offset from each bias level, 0 unless a run asks for one (--at vpw_offset_mv=...)
set offset 0
if {[info exists ::env(SIGNOFF_VPW_OFFSET_MV)]} {
    set offset $::env(SIGNOFF_VPW_OFFSET_MV)
    if {![string is double -strict $offset]} {
        fail "SIGNOFF_VPW_OFFSET_MV is not a number ('$offset')"
    }
}

write_deck cell ".csparam i_rep_na=$i_rep vpw_offset_mv=$offset\n"
set log [spice cell]
foreach name {fbb zbb rbb} {
    if {[regexp -line "^rsnm_mv_$name = " $log]} {
        puts "rsnm_mv_$name = [figure $log rsnm_mv_$name]"
    }
}
puts "bias_mv = [figure $log bias_mv]"
puts "rsnm_mv = [figure $log rsnm_mv]"
