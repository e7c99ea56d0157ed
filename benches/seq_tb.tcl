#!/usr/bin/env tclsh
# Self-checking testbench of cal_seq around the monitor model, run in Icarus

package require Tcl 8.6

namespace eval seq {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # the sequencer's own step lengths, and a second set that shows up a count fixed in the logic
    variable sizes {
        seq_tb         {}
        seq_tb_resized {-DSEQ_SIZES=.N_SETTLE(15),.N_WIN(20),.N_BIAS(15)}
    }
}

proc seq::run_dir {} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "seq: SIGNOFF_DIR is not set"
    }
    file mkdir $::env(SIGNOFF_DIR)
    return [file normalize $::env(SIGNOFF_DIR)]
}

# kit models of the clock gate cell
proc seq::kit_verilog {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "seq: PDK_ROOT is not set"
    }
    set dir [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    set files [list [file join $dir primitives.v] [file join $dir sky130_fd_sc_hd.v]]
    foreach path $files {
        if {![file readable $path]} {
            error "seq: kit model $path is missing"
        }
    }
    return $files
}

proc seq::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Compiles sources with top as the root in dir and runs them; returns what vvp printed.
# A failed compile or a run that exits non-zero is an error.
proc seq::simulate {dir name top sources {defines {}}} {
    foreach path $sources {
        if {![file readable $path]} {
            error "seq: $name: source $path is missing"
        }
    }
    set image [file join $dir $name.vvp]
    file delete -force $image
    set command [list iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= {*}$defines -s $top -o $image \
                     {*}[kit_verilog] {*}$sources]
    set failed [catch {exec {*}$command 2>@1} log]
    write_file [file join $dir $name.compile.log] $log
    if {$failed || ![file exists $image]} {
        error "seq: $name did not compile:\n$log"
    }

    set failed [catch {exec vvp -n $image 2>@1} output]
    write_file [file join $dir $name.log] $output
    if {$failed} {
        error "seq: $name failed in vvp:\n[join [lrange [split $output \n] end-20 end] \n]"
    }
    return $output
}

# Figures of one testbench log as a dict. Each name of figures (a list of name and type, integer
# or double) must appear exactly once as "name = value", the log must hold its completion line,
# and the FAIL lines must agree with the figure named by counter: none when it is 0, some when not.
proc seq::parse {text complete figures counter} {
    if {![regexp -line "^[regsub -all {\W} $complete {\\&}]\$" $text]} {
        error "seq: no '$complete' line, the run stopped before its summary"
    }
    set values {}
    foreach {name type} $figures {
        set hits [regexp -all -inline -line "^$name = (.*)\$" $text]
        set count [expr {[llength $hits] / 2}]
        if {$count != 1} {
            error "seq: $count lines of '$name = ', not one"
        }
        set value [string trim [lindex $hits 1]]
        if {![string is $type -strict $value]} {
            error "seq: $name is '$value', not $type"
        }
        dict set values $name $value
    }
    if {![dict exists $values $counter]} {
        error "seq: counter $counter is not among the figures"
    }
    set messages [regexp -all -line {^FAIL } $text]
    set counted [dict get $values $counter]
    if {$counted < 0} {
        error "seq: $counter is negative ($counted)"
    }
    if {$counted == 0 && $messages > 0} {
        error "seq: $messages FAIL lines but $counter = 0"
    }
    if {$counted > 0 && $messages == 0} {
        error "seq: $counter = $counted without a FAIL line"
    }
    if {[dict exists $values checks] && [dict get $values checks] <= 0} {
        error "seq: no check was made"
    }
    return $values
}

proc seq::fail_lines {text} {
    regexp -all -inline -line {^FAIL .*$} $text
}

# Figures of the testbench over its runs (a dict of run name to figures): checks and failures
# summed, in total and for each part of the run, the wake-to-ready count of each run under its
# own name, and the trips and sweep of the run with the sequencer's own step lengths.
proc seq::tb_figures {runs} {
    set sums {}
    set lines {}
    foreach {name values} $runs {
        dict for {figure value} $values {
            if {$figure eq "checks" || [string match failures* $figure]} {
                dict incr sums $figure $value
            }
        }
        set suffix [expr {$name eq "seq_tb" ? "" : "_[string range $name 7 end]"}]
        lappend lines "wake_to_ready_cycles$suffix = [dict get $values wake_to_ready_cycles]"
    }
    if {![dict exists $runs seq_tb]} {
        error "seq: no run of the sequencer's own step lengths"
    }
    foreach figure {i_lo_trip_na i_hi_trip_na sweep_points} {
        lappend lines "$figure = [dict get $runs seq_tb $figure]"
    }
    dict for {figure value} $sums {
        lappend lines "$figure = $value"
    }
    return $lines
}

proc seq::bench_tb {} {
    variable root
    variable sizes
    set dir [run_dir]
    set sources [list [file join $root rtl cal_seq.sv] [file join $root model lmon_model.sv] \
                     [file join $root benches seq_tb.sv]]
    set figures {
        failures integer checks integer wake_to_ready_cycles integer
        sweep_points integer i_lo_trip_na double i_hi_trip_na double
        failures_power_up integer failures_pairs integer failures_restart integer
        failures_stopped_clock integer failures_reset integer failures_sweep integer
    }
    set runs {}
    foreach {name defines} $sizes {
        set output [simulate $dir $name seq_tb $sources $defines]
        lappend runs $name [parse $output "seq_tb complete" $figures failures]
        foreach line [fail_lines $output] {
            puts "$name: $line"
        }
    }
    puts [join [tb_figures $runs] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {seq::bench_tb} message]} {
        puts stderr $message
        exit 1
    }
}
