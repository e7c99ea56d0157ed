#!/usr/bin/env tclsh
# lmon_core model bench: block simulations at the corner, model fit, model in Icarus, thr.sp

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model fit.tcl]
source [file join $root model decks.tcl]

# A failure stops the threshold search too, so that no simulation outlives the bench.
proc fail {message} {
    puts stderr "model: $message"
    if {[info exists ::thr_channel]} {
        foreach process [pid $::thr_channel] {
            catch {exec kill $process}
        }
    }
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
        fail "$name is not set"
    }
}
set work [file normalize $::env(SIGNOFF_DIR)]
set header [file normalize $::env(SIGNOFF_HEADER)]
set netlist [file normalize $::env(SIGNOFF_NETLIST)]
set vdd $::env(SIGNOFF_VDD)
set temp $::env(SIGNOFF_TEMP)
foreach {name value} [list SIGNOFF_VDD $vdd SIGNOFF_TEMP $temp] {
    if {![string is double -strict $value]} {
        fail "$name is not a number ('$value')"
    }
}
set temperatures [lsort -real -unique [list -40 27 85 $temp]]
set t_integrate $lmondecks::integrate
set i_ref 100e-9

# Runs one deck in the run folder. A non-zero exit, an error line or a missing last line fails.
proc spice_check {name log} {
    set text [lmondecks::read_file $log]
    if {[regexp -line {^\s*(Error|ERROR)\M.*$} $text line]} {
        fail "$name: '$line' (see $log)"
    }
    if {![regexp -line "^${name}_done = 1" $text] && $name ne "thr"} {
        fail "$name: the deck stopped before its end (see $log)"
    }
    return $text
}

proc spice {name} {
    set log $name.log
    if {[catch {exec ngspice -b $name.sp > $log 2>@1} message]} {
        fail "$name: ngspice failed: $message (see $log)"
    }
    spice_check $name $log
}

cd $work
lmondecks::write_file .spiceinit "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

# kit cells that the decks use beside the listed cells
set cells [lmondecks::read_file $netlist]
set library [lmondecks::read_file [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]
set kit {}
foreach cell {sky130_fd_sc_hd__buf_2} {
    if {![lmondecks::defines $cells $cell]} {
        append kit [lmondecks::subcircuits $library $cell]
    }
}
lmondecks::write_file kit_cells.spice "* kit cells of the model bench's decks\n$kit"
set extra [list [file join $work kit_cells.spice]]

# decks
set vgrep_include [file join $root benches vgrep.inc]
set vgrep [lmondecks::vgrep_typical [lmondecks::read_file $vgrep_include] $temp]
lmondecks::write_file blocks.sp [lmondecks::blocks $header $netlist $vdd $temperatures]
set core [lmondecks::core_with_nodes $cells]
lmondecks::write_file core_nodes.spice "* lmon_core with its integrating nodes as ports\n$core\n"
set flat [lmondecks::core_is_flat $cells]
set core_extra [concat $extra [list [file join $work core_nodes.spice]]]
lmondecks::write_file offsets.sp [lmondecks::core_offsets $header $netlist $core_extra $vdd $flat 12 0.032]
lmondecks::write_file release.sp [lmondecks::release $header $netlist $core_extra $vdd $flat]
lmondecks::write_file capacitance.sp \
    [lmondecks::capacitance $header $netlist [concat $extra [list [file join $work core_nodes.spice]]] $vdd $vgrep]
if {[catch {lmondecks::thr [lmondecks::read_file [file join $root benches thr.sp]] \
        $header $netlist $extra $vgrep_include $flat} thr_deck]} {
    fail $thr_deck
}
lmondecks::write_file thr.sp $thr_deck

# The transistor trip search is the long run, so it goes alongside the block simulations.
set thr_channel [open [list | ngspice -b thr.sp > thr.log 2>@1] w]

set blocks_log [spice blocks]
set offsets_log [spice offsets]
set release_log [spice release]
set capacitance_log [spice capacitance]

# block figures
if {[catch {
    set blocks [dict create t_integrate $t_integrate i_ref $i_ref]
    foreach name {c_rep1 c_rep3 c_ref3 c_ref1} {
        dict set blocks $name [lmonfit::figure $capacitance_log $name]
    }
    foreach node {rep1 rep3 ref3 ref1} {
        dict set blocks v_start_$node [lmonfit::figure $release_log v_start_$node]
    }
    set columns {vout irep iref_node i_rep1 i_rep3 i_ref3 i_ref1}
    foreach side {lo hi} {
        set rows [lmonfit::table mirror_$side.txt $columns]
        foreach output {rep1 rep3 ref3 ref1} { set points($side,$output) {} }
        foreach row $rows {
            lassign $row vout irep iref_node i_rep1 i_rep3 i_ref3 i_ref1
            foreach output {rep1 rep3 ref3 ref1} {
                lappend points($side,$output) [list $vout [set i_$output]]
            }
        }
        dict set blocks ${side}_rep [lindex $rows 0 1]
        if {$side eq "lo"} {
            dict set blocks i_ref_shunt [expr {[lindex $rows 0 2] / 1e9}]
        }
    }
    dict set blocks lo_rep1 $points(lo,rep1)
    dict set blocks lo_ref3 $points(lo,ref3)
    dict set blocks hi_rep3 $points(hi,rep3)
    dict set blocks hi_ref1 $points(hi,ref1)
    set gains [lmonfit::gains $blocks]

    set v_clamp $vdd
    foreach output {rep3 ref1} {
        set v_clamp [expr {min($v_clamp, [lmonfit::headroom $points(hi,$output) 0.5])}]
    }

    foreach side {lo hi} {
        set decisions($side) [lmonfit::decisions $offsets_log $side 1]
    }
    set vos_lo [lmonfit::flip $decisions(lo)]
    set vos_hi [lmonfit::flip $decisions(hi)]

    # replica: width and length of its devices from the netlist, current that defines vt0
    if {![regexp {\.param\s+wpd=(\S+)\s+lpd=(\S+)} $cells -> wpd lpd]} {
        error "replica device size not found in the netlist"
    }
    set units [regexp -all -line {^XU\d+\s} [lmondecks::subcircuits $cells replica]]
    if {$units < 1} {
        error "no replica units in the netlist"
    }
    set i_unit_vt [expr {100e-9 * $wpd / $lpd}]
    set replica_points {}
    set diode_points {}
    foreach t $temperatures {
        set tag [string map {- m} $t]
        set rows [lmonfit::table replica_$tag.txt {vgs vds irep vgs_held vds_held irep_held vsg_diode}]
        foreach row $rows {
            lassign $row vgs vds irep vgs_held vds_held irep_held vsg_diode
            lappend replica_points [list $t $vgs $vds $irep] [list $t $vgs_held $vds_held $irep_held]
            if {$t == $temp} {
                lappend diode_points [list $irep $vsg_diode]
            }
        }
    }
    set replica [lmonfit::replica $replica_points [expr {$units * $i_unit_vt}]]
    lassign [lmonfit::diode $diode_points] vsg_diode0 vsg_diode_slope vsg_diode_curve
} message]} {
    fail "fit: $message"
}

set parameters [dict create]
foreach name {gain_rep1 gain_rep3 gain_ref3 gain_ref1} {
    dict set parameters $name [dict get $gains $name]
}
foreach name {c_rep1 c_rep3 c_ref3 c_ref1 i_ref_shunt v_start_rep1 v_start_rep3 v_start_ref3 v_start_ref1} {
    dict set parameters $name [dict get $blocks $name]
}
dict set parameters vos_lo $vos_lo
dict set parameters vos_hi $vos_hi
dict set parameters v_clamp $v_clamp
dict set parameters t_integrate $t_integrate
set replica_parameters [dict create units $units i_unit_vt $i_unit_vt \
    vsg_diode0 $vsg_diode0 vsg_diode_slope $vsg_diode_slope vsg_diode_curve $vsg_diode_curve]
foreach name {n_slope vt0 vt_tc dibl} {
    dict set replica_parameters $name [dict get $replica $name]
}
set plusargs [lmonfit::plusargs [dict merge $parameters $replica_parameters]]
lmondecks::write_file model.args [join $plusargs \n]\n

# model in Icarus
set model_dir [file join $root model]
if {[catch {exec iverilog -g2012 -s lmon_trip_tb -o trip.vvp [file join $model_dir lmon_model.sv] \
        [file join $model_dir trip_tb.sv] 2>@1} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n trip.vvp {*}$plusargs 2>@1} vvp_log]} {
    fail "vvp: $vvp_log"
}
lmondecks::write_file trip.log $vvp_log
if {[catch {
    set model_lo [lmonfit::figure $vvp_log model_i_lo_na]
    set model_hi [lmonfit::figure $vvp_log model_i_hi_na]
    if {[lmonfit::figure $vvp_log search_failures] != 0} {
        error "the model's trip search did not bracket a threshold"
    }
    lassign [lmonfit::trips $parameters $t_integrate $i_ref] equation_lo equation_hi
    if {abs($model_lo / ($equation_lo * 1e9) - 1) > 1e-3 || abs($model_hi / ($equation_hi * 1e9) - 1) > 1e-3} {
        error "the model's decisions ($model_lo, $model_hi nA) disagree with its equations"
    }
} message]} {
    fail "model: $message"
}

# transistors
set channel $thr_channel
unset thr_channel
if {[catch {close $channel} message]} {
    fail "thr: ngspice failed: $message (see thr.log)"
}
set thr_log [spice_check thr thr.log]
if {[catch {
    set thr_lo [lmonfit::figure $thr_log i_lo_na]
    set thr_hi [lmonfit::figure $thr_log i_hi_na]
    set trip_err_pct [lmonfit::trip_error $model_lo $model_hi $thr_lo $thr_hi]
} message]} {
    fail "thr: $message"
}

puts "trip_err_pct = [format %.4f $trip_err_pct]"
puts "model_i_lo_na = [format %.4f $model_lo]"
puts "model_i_hi_na = [format %.4f $model_hi]"
puts "thr_i_lo_na = [format %.4f $thr_lo]"
puts "thr_i_hi_na = [format %.4f $thr_hi]"
puts "lo_gap_pct = [format %.4f [expr {($model_lo / $thr_lo - 1) * 100}]]"
puts "hi_gap_pct = [format %.4f [expr {($model_hi / $thr_hi - 1) * 100}]]"
foreach name {gain_rep1 gain_rep3 gain_ref3 gain_ref1} {
    puts "$name = [format %.5f [dict get $parameters $name]]"
}
foreach name {c_rep1 c_rep3 c_ref3 c_ref1} {
    puts "${name}_pf = [format %.5f [expr {[dict get $parameters $name] * 1e12}]]"
}
puts "i_ref_shunt_na = [format %.4f [expr {[dict get $parameters i_ref_shunt] * 1e9}]]"
foreach node {rep1 rep3 ref3 ref1} {
    puts "v_start_${node}_mv = [format %.4f [expr {[dict get $parameters v_start_$node] * 1e3}]]"
}
puts "vos_lo_mv = [format %.4f [expr {$vos_lo * 1e3}]]"
puts "vos_hi_mv = [format %.4f [expr {$vos_hi * 1e3}]]"
puts "v_clamp_v = [format %.4f $v_clamp]"
puts "vend_lo_v = [format %.4f [dict get $gains vend_lo]]"
puts "vend_hi_v = [format %.4f [dict get $gains vend_hi]]"
puts "vg_lo_v = [format %.5f [lmonfit::figure $blocks_log vg_lo]]"
puts "vg_hi_v = [format %.5f [lmonfit::figure $blocks_log vg_hi]]"
puts "n_slope = [format %.4f [dict get $replica n_slope]]"
puts "vt0_mv = [format %.3f [expr {[dict get $replica vt0] * 1e3}]]"
puts "vt_tc_mv_per_c = [format %.5f [expr {[dict get $replica vt_tc] * 1e3}]]"
puts "dibl_mv_per_v = [format %.3f [expr {[dict get $replica dibl] * 1e3}]]"
puts "replica_fit_residual_pct = [format %.3f [dict get $replica residual_pct]]"
