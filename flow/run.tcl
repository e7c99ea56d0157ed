# cal_seq through the stock ORFS flow on sky130hd, then timed at each corner on its own

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow report.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc slurp {path} {
    if {![file readable $path]} {
        fail "missing $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}
file mkdir $work

# Corners. Of the kit's views at the supply ends, ss at -40 C gave less setup slack than ss at
# 100 C, and ff at -40 C less hold slack than ff at 100 C.
set kit_lib $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set libs [dict create \
    slow $kit_lib/sky130_fd_sc_hd__ss_n40C_1v60.lib \
    fast $kit_lib/sky130_fd_sc_hd__ff_n40C_1v95.lib]
set env(CORNERS) [dict keys $libs]
set env(SLOW_LIB_FILES) [dict get $libs slow]
set env(FAST_LIB_FILES) [dict get $libs fast]
set env(SRAM_ABB_ROOT) $root

# stock flow
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
set orfs_log [file join $work orfs.log]
if {[catch {exec make -C $work -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk \
        WORK_HOME=$work NUM_CORES=1 finish >& $orfs_log}]} {
    fail "ORFS failed, see $orfs_log"
}
set results [file join $work results sky130hd cal_seq base]
set reports [file join $work reports sky130hd cal_seq base]
set logs [file join $work logs sky130hd cal_seq base]

# one session a corner
foreach corner {slow fast} {
    set script [file join $work time_$corner.tcl]
    set channel [open $script w]
    puts $channel [string map [list @lib@ [dict get $libs $corner] @results@ $results \
            @sdc@ $root/flow/cal_seq.sdc @work@ $work @corner@ $corner] {
read_liberty @lib@
read_db @results@/6_final.odb
read_spef @results@/6_final.spef
read_sdc @sdc@
set_propagated_clock [all_clocks]

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

report_checks -path_delay max -format end -group_path_count 1000 -endpoint_path_count 1 \
    -digits 4 > @work@/@corner@_max.rpt
report_checks -path_delay min -format end -group_path_count 1000 -endpoint_path_count 1 \
    -digits 4 > @work@/@corner@_min.rpt
write_sdc -no_timestamp @work@/@corner@_applied.sdc

check_antennas

# unrouted nets: signal nets of two pins or more without a wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
        continue
    }
    if {[$net getWire] eq "NULL"} {
        incr unrouted
    }
}
puts "unrouted_nets $unrouted"
}]
    close $channel
    set session_log [file join $work time_$corner.log]
    if {[catch {exec openroad -no_init -no_splash -exit $script >& $session_log}]} {
        fail "timing session at the $corner corner failed, see $session_log"
    }
}

# figures
if {[catch {
    foreach corner {slow fast} {
        set issues [flowreport::setup_issues [slurp $work/time_$corner.log]]
        if {[llength $issues]} {
            error "check_setup at the $corner corner: [join $issues {; }]"
        }
    }
    set setup [flowreport::worst_slack [slurp $work/slow_max.rpt] max]
    set hold [flowreport::worst_slack [slurp $work/fast_min.rpt] min]
    set drc [expr {max([flowreport::metric [slurp $logs/5_2_route.json] detailedroute__route__drc_errors],
                       [flowreport::drc_markers [slurp $reports/5_route_drc.rpt]])}]
    set antenna [flowreport::antenna_violations [slurp $work/time_slow.log]]
    set unrouted [flowreport::unrouted_nets [slurp $work/time_slow.log]]
    set derate [expr {min([flowreport::derate_pct [slurp $work/slow_applied.sdc]],
                          [flowreport::derate_pct [slurp $work/fast_applied.sdc]])}]
} message]} {
    fail $message
}

puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
puts "route_violations = [expr {$drc + $antenna + $unrouted}]"
puts "derate_pct = [format %g $derate]"
