#!/usr/bin/env tclsh
# Reset test of cal_seq in Icarus: unknown outputs after reset

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] seq_tb.tcl]

proc seq::bench_reset {} {
    variable root
    set dir [run_dir]
    set sources [list [file join $root rtl cal_seq.sv] [file join $root benches seq_reset.sv]]
    set output [simulate $dir seq_reset seq_reset $sources]
    set values [parse $output "seq_reset complete" \
                    {unknown_outputs integer checks integer calibrations integer} unknown_outputs]
    if {[dict get $values calibrations] < 1} {
        error "seq: the reset test ran no calibration"
    }
    foreach line [fail_lines $output] {
        puts "seq_reset: $line"
    }
    foreach figure {calibrations checks unknown_outputs} {
        puts "$figure = [dict get $values $figure]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {seq::bench_reset} message]} {
        puts stderr $message
        exit 1
    }
}
