# Tests of the flow's report readers (flow/report.tcl) and of flow/run.tcl's failure exit

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow report.tcl]

proc case {name} {
    set channel [open [file join $::root tests cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# the same report with the rows of every table in reverse order
proc reversed_rows {text} {
    set out {}
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {\((MET|VIOLATED)\)$} $line]} {
            lappend rows $line
            continue
        }
        lappend out {*}[lreverse $rows]
        set rows {}
        lappend out $line
    }
    lappend out {*}[lreverse $rows]
    return [join $out \n]
}

# slack tables
test setup-known {worst setup of three tables is the clock gate's max_delay path} -body {
    flowreport::worst_slack [case flow_setup.rpt] max
} -result 7.4819

test setup-reversed {the worst is found with the rows in the other order} -body {
    flowreport::worst_slack [reversed_rows [case flow_setup.rpt]] max
} -result 7.4819

test hold-negative {a violated hold comes back negative, first or last} -body {
    set text [case flow_hold.rpt]
    list [flowreport::worst_slack $text min] [flowreport::worst_slack [reversed_rows $text] min]
} -result {-0.0476 -0.0476}

test hold-not-setup {a hold report read for setup fails} -body {
    flowreport::worst_slack [case flow_hold.rpt] max
} -returnCodes error -match glob -result {*no max_delay/setup table*}

test setup-garbled {a damaged number fails} -body {
    flowreport::worst_slack [case flow_setup_garbled.rpt] max
} -returnCodes error -match glob -result {*unreadable line*}

test setup-empty {an empty report fails} -body {
    flowreport::worst_slack "" max
} -returnCodes error -match glob -result {*no max_delay/setup table*}

test setup-no-paths {a report without paths fails} -body {
    flowreport::worst_slack "No paths found.\n" max
} -returnCodes error -match glob -result {*no paths*}

test setup-status {a negative slack marked MET fails} -body {
    flowreport::worst_slack [string map {"7.4819 (MET)" "-7.4819 (MET)"} [case flow_setup.rpt]] max
} -returnCodes error -match glob -result {*marked MET*}

# router and antennas
test drc-metric {the final DRC count, not one of an iteration} -body {
    flowreport::metric [case flow_route.json] detailedroute__route__drc_errors
} -result 2

test drc-metric-missing {a missing metric fails} -body {
    flowreport::metric [case flow_route.json] detailedroute__route__drc_count
} -returnCodes error -match glob -result {*found 0 times*}

test drc-metric-garbled {a metric that is not a count fails} -body {
    flowreport::metric [string map {"drc_errors\": 2" "drc_errors\": two"} [case flow_route.json]] \
        detailedroute__route__drc_errors
} -returnCodes error -match glob -result {*not a count*}

test drc-markers {three violations in the router's report} -body {
    flowreport::drc_markers [case flow_route_drc.rpt]
} -result 3

test drc-markers-clean {the router leaves an empty report when clean} -body {
    flowreport::drc_markers ""
} -result 0

test drc-markers-garbled {text without any violation fails} -body {
    flowreport::drc_markers "bbox = ( 21.62, 30.15 ) - ( 21.78, 30.33 ) on Layer met1\n"
} -returnCodes error -match glob -result {*no violation*}

test antenna-count {the larger of net and pin violations} -body {
    flowreport::antenna_violations [case flow_session.log]
} -result 3

test antenna-missing {a log without the antenna check fails} -body {
    flowreport::antenna_violations "unrouted_nets 0\n"
} -returnCodes error -match glob -result {*antenna check*}

test unrouted-count {unrouted nets as the session prints them} -body {
    flowreport::unrouted_nets [case flow_session.log]
} -result 1

test unrouted-missing {a session that stopped before the count fails} -body {
    flowreport::unrouted_nets "check_setup begin\ncheck_setup end\n"
} -returnCodes error -match glob -result {*missing*}

# check_setup
test setup-clean {a clean check_setup gives no issue} -body {
    flowreport::setup_issues [case flow_session.log]
} -result {}

test setup-unclocked {an unclocked register and unconstrained endpoints are issues} -body {
    llength [flowreport::setup_issues [case flow_session_unclocked.log]]
} -result 3

test setup-markers {a log without the markers fails} -body {
    flowreport::setup_issues "Warning: There are 2 unconstrained endpoints.\n"
} -returnCodes error -match glob -result {*markers missing*}

# derates
test derate-joined {one early and one late line cover cells and nets} -body {
    flowreport::derate_pct [case flow_applied.sdc]
} -result 5.0

test derate-least {the smaller of unequal derates counts, in either order of lines} -body {
    set text [case flow_applied_split.sdc]
    list [flowreport::derate_pct $text] [flowreport::derate_pct [join [lreverse [split $text \n]] \n]]
} -result {3.0 3.0}

test derate-no-net {no derate on net delays fails} -body {
    flowreport::derate_pct [case flow_applied_no_net.sdc]
} -returnCodes error -match glob -result {*derate on net delays*}

test derate-instance {a weaker derate on one instance lowers the figure} -body {
    flowreport::derate_pct [case flow_applied_instance.sdc]
} -result 2.0

test derate-none {a constraint file without derates fails} -body {
    flowreport::derate_pct "create_clock -name clk_cal -period 100 \[get_ports clk_cal\]\n"
} -returnCodes error -match glob -result {*no early derate*}

test derate-garbled {a derate with a damaged factor fails} -body {
    flowreport::derate_pct "set_timing_derate -early 0.9x5\nset_timing_derate -late 1.05\n"
} -returnCodes error -match glob -result {*unreadable derate*}

# the script's own exit
test run-no-flow {flow/run.tcl exits non-zero without ORFS} -body {
    set folder [file join $root build flow no_flow_home]
    file mkdir $folder
    set code [catch {exec env -u FLOW_HOME SIGNOFF_DIR=$folder tclsh [file join $root flow run.tcl] 2>@1} output]
    file delete -force $folder
    list $code [string match "*FLOW_HOME is not set*" $output]
} -result {1 1}

cleanupTests
