# Tests of the start-up bench figures (meas/startup.tcl)

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas startup.tcl]

# A log as the deck prints it, with the wake 40.5 us into the run. Options:
#   -vdd volts  -ready us  -irep na  -bin bin  -vpw volts  -stale 0|1
proc make_log {args} {
    set options [dict merge {-vdd 1.8 -ready 6.63 -irep 100.3 -bin 0 -vpw -0.0017 -stale 0} $args]
    dict with options {}
    set t_wake 40.5e-6
    set t_ready [expr {$t_wake + ${-ready} * 1e-6}]
    set after [expr {${-stale} ? ${-vdd} : 0.0}]
    set b0 [expr {${-bin} & 1 ? ${-vdd} : 0.0}]
    set b1 [expr {${-bin} & 2 ? ${-vdd} : 0.0}]
    set lines [list "wake                                         0" "bench: ${-vdd} -0.5 0.5" \
        "wake after the ramp: 40 us"]
    lappend lines [format "wake: 1 %.6e %.6e %g %.6e %.6e %.6e %g %g %g" $t_wake $t_ready $after \
        [expr {$t_wake + 1.33e-6}] [expr {$t_wake + 5.43e-6}] [expr {${-irep} * 1e-9}] $b0 $b1 ${-vpw}]
    lappend lines "lo_trip_ramps_na = 31.2"
    join $lines \n
}

proc figure {text name} {
    dict get [startup::figures $text] $name
}

test startup-1 {a typical die binned nominal with the well at 0 V passes} -body {
    set figures [startup::figures [make_log]]
    list [dict get $figures startup_ok] [dict get $figures bin] [dict get $figures i_rep_na] \
        [dict get $figures t_ready_us] [dict get $figures vpw_err_mv]
} -result {1 0 100.300 6.6300 1.70}

test startup-2 {the typical die of a wake soon after the ramp, binned leaky with the well high, fails} -body {
    set figures [startup::figures [make_log -irep 109.1 -bin 2 -vpw 0.233]]
    list [dict get $figures startup_ok] [dict get $figures bin_ok] [dict get $figures vpw_err_mv]
} -result {0 0 483.00}

test startup-3 {the right bin with the well 30 mV off its level fails on the well alone} -body {
    set figures [startup::figures [make_log -vpw 0.03]]
    list [dict get $figures startup_ok] [dict get $figures bin_ok]
} -result {0 1}

test startup-4 {the well 20 mV off its level passes, either side} -body {
    list [figure [make_log -vpw 0.02] startup_ok] [figure [make_log -vpw -0.02] startup_ok]
} -result {1 1}

test startup-5 {within 30 % of I_LO both neighbouring bins pass and the leaky bin fails} -body {
    list [figure [make_log -irep 36.8 -bin 1 -vpw 0.25] startup_ok] \
        [figure [make_log -irep 36.8 -bin 0] startup_ok] \
        [figure [make_log -irep 36.8 -bin 2 -vpw -0.25] startup_ok]
} -result {1 1 0}

test startup-6 {a slow die read as leaky fails, and a leaky die read as slow} -body {
    list [figure [make_log -irep 21.2 -bin 2 -vpw -0.25] bin_ok] \
        [figure [make_log -irep 3000 -bin 1 -vpw 0.25] bin_ok]
} -result {0 0}

test startup-7 {ready never rising fails} -body {
    startup::figures [make_log -ready -41]
} -result {ready_ok 0 bin_ok 0 startup_ok 0}

test startup-8 {ready still high just after the wake fails} -body {
    figure [make_log -stale 1] startup_ok
} -result 0

test startup-9 {bins are read against half the supply} -body {
    list [figure [make_log -vdd 1.62 -irep 21.8 -bin 1 -vpw 0.248] bin] \
        [figure [make_log -vdd 1.62 -irep 21.8 -bin 1 -vpw 0.248] startup_ok]
} -result {1 1}

test startup-10 {no bench line fails} -body {
    startup::figures [string map {"bench: 1.8 -0.5 0.5" ""} [make_log]]
} -returnCodes error -result {no bench line in the log}

test startup-11 {two wake lines fail} -body {
    set text [make_log]
    startup::figures "$text\n[lindex [split $text \n] 3]"
} -returnCodes error -result {2 wake lines for one wake}

test startup-12 {no wake line fails} -body {
    startup::figures [join [lreplace [split [make_log] \n] 3 3] \n]
} -returnCodes error -result {0 wake lines for one wake}

test startup-13 {a garbled wake line fails} -body {
    startup::figures [string map {"wake: 1 " "wake: 1 x"} [make_log]]
} -returnCodes error -match glob -result {not a number*}

test startup-14 {a failed measure left at its sentinel fails} -body {
    startup::figures [string map {" -0.0017" " 1e30"} [make_log]]
} -returnCodes error -result {wake 1: a failed measure}

test startup-15 {post script prints the figures of a log file} -body {
    set path [makeFile [make_log] startup_run.log]
    set output [exec tclsh [file join $root meas startup_post.tcl] $path]
    regexp -line {^startup_ok = 1$} $output
} -result 1

test startup-16 {post script fails on an empty log} -body {
    set path [makeFile "" startup_empty.log]
    set code [catch {exec tclsh [file join $root meas startup_post.tcl] $path} output]
    list $code [string match "*no bench line*" $output]
} -result {1 1}

cleanupTests
