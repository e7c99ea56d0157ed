# Tests of the snm command bench (benches/snm.tcl) with ngspice replaced by a canned log

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set bench [file join $root benches snm.tcl]

# one run folder a case, with ngspice on PATH as the stand-in script
proc run_bench {case args} {
    set work [makeDirectory snm_$case]
    set bin [makeDirectory snm_bin_$case]
    file copy -force [file join $::root tests cases snm_ngspice.sh] [file join $bin ngspice]
    set header [makeFile "* header\n.option seed=3\n" snm_header_$case.spice]
    set netlist [makeFile ".subckt bitcell a b c d e f\n.ends\n" snm_netlist_$case.spice]
    set path $::env(PATH)
    set ::env(PATH) "$bin:$path"
    set ::env(SIGNOFF_DIR) $work
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_NETLIST) $netlist
    set ::env(SNM_CASE) $case
    foreach {name value} $args {
        set ::env($name) $value
    }
    set code [catch {exec tclsh $::bench 2>@1} output]
    set ::env(PATH) $path
    foreach name [list SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SNM_CASE {*}[dict keys $args]] {
        unset ::env($name)
    }
    list $code $output
}

test snm-figures {both biases' margins, the bias and the lower margin are printed} -body {
    run_bench two
} -result [list 0 "i_rep_na = 25.5\nrsnm_mv_fbb = 401.2\nrsnm_mv_zbb = 420.7\nbias_mv = 250\nrsnm_mv = 401.2"]

test snm-replica-current {the replica's current reaches the cell deck} -body {
    lindex [run_bench two SNM_REPLICA_NA 312.75] 1
} -match glob -result "i_rep_na = 312.75\n*rsnm_mv = 401.2"

test snm-offset {a p-well offset reaches the cell deck} -body {
    lindex [run_bench two SIGNOFF_VPW_OFFSET_MV -82.5] 0
} -result 0

test snm-offset-garbled {an offset that is not a number fails the run} -body {
    run_bench two SIGNOFF_VPW_OFFSET_MV 60mv
} -match glob -result {1 *not a number*}

test snm-error-line {an error line in a deck's log fails the run} -body {
    run_bench error
} -match glob -result {1 *Error: singular matrix*}

test snm-cut-short {a log that stops before its end fails the run} -body {
    run_bench cut
} -match glob -result {1 *stopped before its end*}

test snm-garbled {a figure that is not a number fails the run} -body {
    run_bench garbled
} -match glob -result {1 *no figure rsnm_mv*}

cleanupTests
