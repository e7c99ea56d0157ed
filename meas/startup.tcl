# Start-up bench: its one wake after the supply ramp, judged as a wake of the whole macro

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] top.tcl]

namespace eval startup {}

# Figures of one run: ready, the bin against the replica current of the same window, and the
# p-well's distance from its code's level when ready rose
proc startup::figures {text} {
    set records [top::read_records $text]
    set bench [dict get $records bench]
    if {$bench eq ""} { error "no bench line in the log" }
    set wakes [dict get $records wakes]
    if {[llength $wakes] != 1} { error "[llength $wakes] wake lines for one wake" }

    lassign $bench vdd vneg vbbref
    set wake [top::wake_figures [lindex $wakes 0] $vdd $vneg $vbbref]
    if {![dict get $wake raised]} {
        return [dict create ready_ok 0 bin_ok 0 startup_ok 0]
    }
    dict create ready_ok 1 \
        t_ready_us [format %.4f [dict get $wake ready_us]] \
        i_rep_na [format %.3f [dict get $wake i_rep_na]] \
        bin [dict get $wake bin] \
        bin_ok [dict get $wake bin_ok] \
        vpw_err_mv [format %.2f [dict get $wake error_mv]] \
        startup_ok [expr {[dict get $wake bin_ok] && [dict get $wake level_ok]}]
}
