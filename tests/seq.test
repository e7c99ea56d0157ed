# Tests of the sequencer benches' runner and log parser (benches/seq_tb.tcl, benches/seq_reset.tcl)

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches seq_tb.tcl]

set cases [file join $root tests cases]
set scratch [file join $root build seq tests]
file mkdir $scratch

proc case_text {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

set tb_figures {
    failures integer checks integer wake_to_ready_cycles integer sweep_points integer
    i_lo_trip_na double i_hi_trip_na double failures_restart integer failures_pairs integer
}
set reset_figures {unknown_outputs integer checks integer calibrations integer}

# logs as the testbenches print them

test parse-pass {a clean testbench log gives its figures} -body {
    set values [seq::parse [case_text seq_tb_pass.log] "seq_tb complete" $tb_figures failures]
    lmap name {failures checks wake_to_ready_cycles sweep_points i_lo_trip_na i_hi_trip_na} {
        dict get $values $name
    }
} -result {0 48086 67 53 33.3333 300.0000}

test parse-failures {failures are counted and their messages kept} -body {
    set text [case_text seq_tb_restart_fail.log]
    set values [seq::parse $text "seq_tb complete" $tb_figures failures]
    list [dict get $values failures] [dict get $values failures_restart] \
        [dict get $values failures_pairs] [llength [seq::fail_lines $text]]
} -result {24 24 0 24}

test parse-reset-pass {a clean reset test has no unknown output} -body {
    dict get [seq::parse [case_text seq_reset_pass.log] "seq_reset complete" $reset_figures \
                  unknown_outputs] unknown_outputs
} -result 0

test parse-reset-unknown {unknown outputs are counted} -body {
    set text [case_text seq_reset_bin_unreset.log]
    set values [seq::parse $text "seq_reset complete" $reset_figures unknown_outputs]
    list [dict get $values unknown_outputs] [llength [seq::fail_lines $text]]
} -result {2 2}

# missing and garbled logs

test parse-truncated {a log that stops before its summary fails} -body {
    set text [case_text seq_tb_pass.log]
    seq::parse [string range $text 0 [string first "checks =" $text]-1] "seq_tb complete" \
        $tb_figures failures
} -returnCodes error -match glob -result {*stopped before its summary*}

test parse-empty {an empty log fails} -body {
    seq::parse "" "seq_reset complete" $reset_figures unknown_outputs
} -returnCodes error -match glob -result {*stopped before its summary*}

test parse-marker-inside {the completion text inside another line is no summary} -body {
    set text [string map {"seq_tb complete" "seq_tb completed only the power-up part"} \
                  [case_text seq_tb_pass.log]]
    seq::parse $text "seq_tb complete" $tb_figures failures
} -returnCodes error -match glob -result {*stopped before its summary*}

test parse-garbled-integer {a count that is not a number fails} -body {
    set text [string map {"failures = 0\n" "failures = O\n"} [case_text seq_tb_pass.log]]
    seq::parse $text "seq_tb complete" $tb_figures failures
} -returnCodes error -match glob -result {*failures is 'O', not integer*}

test parse-garbled-double {a trip current that is not a number fails} -body {
    set text [string map {"33.3333" "33.3.33"} [case_text seq_tb_pass.log]]
    seq::parse $text "seq_tb complete" $tb_figures failures
} -returnCodes error -match glob -result {*i_lo_trip_na is '33.3.33', not double*}

test parse-missing {a figure that is not printed fails} -body {
    set text [string map {"unknown_outputs = 0\n" ""} [case_text seq_reset_pass.log]]
    seq::parse $text "seq_reset complete" $reset_figures unknown_outputs
} -returnCodes error -match glob -result {*0 lines of 'unknown_outputs = '*}

test parse-duplicate {a figure printed twice fails} -body {
    set text "failures = 3\n[case_text seq_tb_pass.log]"
    seq::parse $text "seq_tb complete" $tb_figures failures
} -returnCodes error -match glob -result {*2 lines of 'failures = '*}

test parse-message-without-count {a failure message with a count of zero fails} -body {
    set text "FAIL at 1.000 ns: ready low\n[case_text seq_tb_pass.log]"
    seq::parse $text "seq_tb complete" $tb_figures failures
} -returnCodes error -match glob -result {*1 FAIL lines but failures = 0*}

test parse-count-without-message {a count with no failure message fails} -body {
    set text [regsub -all -line {^FAIL .*\n} [case_text seq_reset_bin_unreset.log] ""]
    seq::parse $text "seq_reset complete" $reset_figures unknown_outputs
} -returnCodes error -match glob -result {*unknown_outputs = 2 without a FAIL line*}

test parse-no-checks {a run that made no check fails} -body {
    set text [string map {"checks = 1032" "checks = 0"} [case_text seq_reset_pass.log]]
    seq::parse $text "seq_reset complete" $reset_figures unknown_outputs
} -returnCodes error -match glob -result {*no check was made*}

test parse-negative {a negative count fails} -body {
    set text [string map {"unknown_outputs = 0" "unknown_outputs = -1"} [case_text seq_reset_pass.log]]
    seq::parse $text "seq_reset complete" $reset_figures unknown_outputs
} -returnCodes error -match glob -result {*negative*}

# figures over the two runs

set stock {failures 2 checks 100 failures_restart 2 wake_to_ready_cycles 67
           i_lo_trip_na 33.3 i_hi_trip_na 300.0 sweep_points 53}
set resized {failures 5 checks 80 failures_restart 4 wake_to_ready_cycles 56
             i_lo_trip_na 40.0 i_hi_trip_na 250.0 sweep_points 50}

test figures-sum {counts add up and the trips come from the stock run} -body {
    seq::tb_figures [list seq_tb $stock seq_tb_resized $resized]
} -result {{wake_to_ready_cycles = 67} {wake_to_ready_cycles_resized = 56} {i_lo_trip_na = 33.3} {i_hi_trip_na = 300.0} {sweep_points = 53} {failures = 7} {checks = 180} {failures_restart = 6}}

test figures-order {the resized run first gives the same figures} -body {
    lsort [seq::tb_figures [list seq_tb_resized $resized seq_tb $stock]]
} -result [lsort {{wake_to_ready_cycles = 67} {wake_to_ready_cycles_resized = 56} {i_lo_trip_na = 33.3} {i_hi_trip_na = 300.0} {sweep_points = 53} {failures = 7} {checks = 180} {failures_restart = 6}}]

test figures-no-stock {figures without the stock run fail} -body {
    seq::tb_figures [list seq_tb_resized $resized]
} -returnCodes error -match glob -result {*no run of the sequencer's own step lengths*}

# compile and run in Icarus

test simulate-broken {a testbench that does not compile fails} -body {
    seq::simulate $scratch broken seq_broken [list [file join $cases seq_broken.sv]]
} -returnCodes error -match glob -result {*broken did not compile*}

test simulate-early {a run that ends before its summary fails} -body {
    set output [seq::simulate $scratch early seq_early [list [file join $cases seq_early.sv]]]
    seq::parse $output "seq_tb complete" {checks integer} checks
} -returnCodes error -match glob -result {*stopped before its summary*}

test simulate-fatal {a run that dies in vvp fails even after a whole summary} -body {
    seq::simulate $scratch fatal seq_fatal [list [file join $cases seq_fatal.sv]]
} -returnCodes error -match glob -result {*fatal failed in vvp*}

test simulate-missing-source {a missing source fails} -body {
    seq::simulate $scratch missing seq_tb [list [file join $cases seq_nowhere.sv]]
} -returnCodes error -match glob -result {*seq_nowhere.sv is missing*}

test run-dir-unset {the benches refuse to run without SIGNOFF_DIR} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    seq::run_dir
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {*SIGNOFF_DIR is not set*}

test bench-reset {the reset bench prints its figures from a fresh run} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [file join $scratch reset]
} -body {
    set output [exec tclsh [file join $root benches seq_reset.tcl]]
    list [regexp -line {^unknown_outputs = \d+$} $output] [regexp -line {^calibrations = 4$} $output]
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result {1 1}

test bench-reset-exit {the reset bench exits non-zero when it cannot run} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    catch {exec tclsh [file join $root benches seq_reset.tcl] 2>@1} message options
    list [lindex [dict get $options -errorcode] 0] [string match *SIGNOFF_DIR* $message]
} -cleanup {
    array set ::env $saved
} -result {CHILDSTATUS 1}

cleanupTests
