#!/usr/bin/env tclsh
# Runs every tests/*.test in its own tclsh; a failed test, or a file that stops before its
# summary line, makes the exit status non-zero.

set here [file dirname [file normalize [info script]]]
set bad {}
foreach path [lsort [glob -directory $here *.test]] {
    set name [file tail $path]
    set code [catch {exec tclsh $path {*}$argv 2>@1} output]
    puts $output
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total passed skipped failed]} {
        lappend bad "$name: no summary (exit code $code)"
    } elseif {$failed > 0 || $total == 0} {
        lappend bad "$name: $failed of $total failed"
    }
}
if {[llength $bad] > 0} {
    puts stderr [join $bad \n]
    exit 1
}
puts "all test files passed"
