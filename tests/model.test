# Tests of the model bench's fit, decks and the real-number model (model/)

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root model fit.tcl]
source [file join $root model decks.tcl]
source [file join $root model montecarlo.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

proc relative {a b} {
    expr {abs($a / $b - 1.0)}
}

# -match expr: the expected result is a condition on $result
proc match_condition {condition actual} {
    set result $actual
    expr $condition
}
customMatch expr match_condition

# figures

test figure-value {the value of a printed figure comes back} -body {
    lmonfit::figure "noise\nc_rep1 = 9.85651E-13\nmore" c_rep1
} -result 9.85651E-13

test figure-last {a figure printed twice gives its last value} -body {
    lmonfit::figure "i_lo_na = 30\ni_lo_na = 33.79" i_lo_na
} -result 33.79

test figure-missing {a missing figure fails} -body {
    lmonfit::figure "i_hi_na = 300" i_lo_na
} -returnCodes error -match glob -result {*no 'i_lo_na*}

test figure-garbled {a figure that is not a number fails} -body {
    lmonfit::figure "i_lo_na = nan" i_lo_na
} -returnCodes error -match glob -result {*not a number*}

# tables

test table-columns {columns are picked by name} -body {
    set rows [lmonfit::table [file join $cases model_mirror.txt] {vout i_ref3}]
    list [llength $rows] [lindex $rows 2 0] [lindex $rows 2 1]
} -result {3 2.0000000000e-01 1.0000000000e-07}

test table-missing {a missing table fails} -body {
    lmonfit::table [file join $cases model_no_such_table.txt] {vout}
} -returnCodes error -match glob -result {*missing*}

test table-garbled {a table with a value that is not a number fails} -body {
    lmonfit::table [file join $cases model_mirror_garbled.txt] {vout i_rep1}
} -returnCodes error -match glob -result {*not a number*}

test table-short {a table with a short line fails} -body {
    lmonfit::table [file join $cases model_mirror_short.txt] {vout i_rep1}
} -returnCodes error -match glob -result {*short or long line*}

test table-column-missing {a table without a wanted column fails} -body {
    lmonfit::table [file join $cases model_mirror.txt] {vout i_ref1}
} -returnCodes error -match glob -result {*no column i_ref1*}

# effective current of a ramp

proc sweep {function top step} {
    set points {}
    for {set k 0} {$k * $step <= $top + 1e-12} {incr k} {
        set v [expr {$k * $step}]
        lappend points [list $v [apply $function $v]]
    }
    return $points
}

test effective-constant {a constant current is its own effective current} -body {
    set points [sweep {v {expr {100e-9}}} 1.0 0.01]
    relative [lmonfit::effective_current $points 0.5] 100e-9
} -match expr -result {$result < 1e-9}

test effective-falling {a current falling with the output gives vend * a / ln(1 + a * vend) of I0} -body {
    # I(V) = I0 / (1 + a V) has the exact answer I0 / (1 + a vend / 2)
    set points [sweep {v {expr {100e-9 / (1.0 + 0.4 * $v)}}} 1.0 0.005]
    set expected [expr {100e-9 / (1.0 + 0.4 * 0.5 / 2.0)}]
    relative [lmonfit::effective_current $points 0.5] $expected
} -match expr -result {$result < 1e-6}

test effective-end-between-points {an end voltage between two points is interpolated} -body {
    set points [sweep {v {expr {100e-9 / (1.0 + 0.4 * $v)}}} 1.0 0.1]
    set expected [expr {100e-9 / (1.0 + 0.4 * 0.25 / 2.0)}]
    relative [lmonfit::effective_current $points 0.25] $expected
} -match expr -result {$result < 1e-4}

test effective-short-sweep {a sweep that ends below the end voltage fails} -body {
    lmonfit::effective_current [sweep {v {expr {1e-7}}} 0.3 0.01] 0.5
} -returnCodes error -match glob -result {*ends below*}

test effective-dead-output {an output with no current fails} -body {
    lmonfit::effective_current [sweep {v {expr {0.0}}} 1.0 0.1] 0.5
} -returnCodes error -match glob -result {*not positive*}

test headroom-half {the half-current voltage of a falling output} -body {
    set points [sweep {v {expr {$v < 1.5 ? 1e-7 : 1e-7 * (1.8 - $v) / 0.3}}} 1.8 0.01]
    lmonfit::headroom $points 0.5
} -match expr -result {abs($result - 1.65) < 1e-6}

test headroom-never {an output that never falls fails} -body {
    lmonfit::headroom [sweep {v {expr {1e-7}}} 1.8 0.1] 0.5
} -returnCodes error -match glob -result {*never falls*}

# least squares and the replica fit

test least-squares-line {a line comes back with its sign} -body {
    set rows {}
    set rhs {}
    foreach x {0 1 2 3 4} {
        lappend rows [list 1.0 $x]
        lappend rhs [expr {0.3 - 0.02 * $x}]
    }
    lassign [lmonfit::least_squares $rows $rhs] a b
    list [near $a 0.3 1e-12] [near $b -0.02 1e-12]
} -result {1 1}

test least-squares-singular {two equal regressors fail} -body {
    lmonfit::least_squares {{1 1} {2 2} {3 3}} {1 2 3}
} -returnCodes error -match glob -result {*do not determine*}

proc replica_points {vt0 vt_tc dibl n_slope i_vt} {
    set points {}
    foreach t {-40 27 85} {
        set thermal [expr {8.617333e-5 * ($t + 273.15)}]
        foreach vds {0.9 1.3} {
            for {set vgs 0.1} {$vgs < 0.8} {set vgs [expr {$vgs + 0.01}]} {
                set vt [expr {$vt0 + $vt_tc * ($t - 27) - $dibl * $vds}]
                lappend points [list $t $vgs $vds [expr {$i_vt * exp(($vgs - $vt) / ($n_slope * $thermal))}]]
            }
        }
    }
    return $points
}

test replica-known {the four replica coefficients come back, signs included} -body {
    set fit [lmonfit::replica [replica_points 0.62 -0.9e-3 0.05 1.45 35.8e-6] 35.8e-6]
    list [near [dict get $fit vt0] 0.62 1e-9] [near [dict get $fit vt_tc] -0.9e-3 1e-12] \
        [near [dict get $fit dibl] 0.05 1e-9] [near [dict get $fit n_slope] 1.45 1e-9] \
        [expr {[dict get $fit residual_pct] < 1e-6}]
} -result {1 1 1 1 1}

test replica-range {points outside the current range are left out} -body {
    set points [replica_points 0.62 -0.9e-3 0.05 1.45 35.8e-6]
    lappend points {27 0.5 1.0 1.0}
    set fit [lmonfit::replica $points 35.8e-6]
    near [dict get $fit n_slope] 1.45 1e-9
} -result 1

test replica-garbled {a replica point that is not a number fails} -body {
    lmonfit::replica [concat [replica_points 0.62 -0.9e-3 0.05 1.45 35.8e-6] {{27 0.4 x 1e-7}}] 35.8e-6
} -returnCodes error -match glob -result {*not a number*}

test replica-too-few {a replica sweep without points in range fails} -body {
    lmonfit::replica {{27 0.1 1.0 1e-12} {27 0.2 1.0 1e-11}} 35.8e-6
} -returnCodes error -match glob -result {*only 0 replica points*}

test diode-known {a quadratic diode curve comes back} -body {
    set points {}
    foreach decade {-2 -1.5 -1 -0.5 0 0.5 1} {
        set x $decade
        lappend points [list [expr {100e-9 * pow(10, $x)}] [expr {1.18 + 0.3 * $x - 0.02 * $x * $x}]]
    }
    lassign [lmonfit::diode $points] a b c
    list [near $a 1.18 1e-9] [near $b 0.3 1e-9] [near $c -0.02 1e-9]
} -result {1 1 1}

# comparator decisions

test decisions-parse {the decisions of one comparator are read from the deck's log} -body {
    set log [lmondecks::read_file [file join $cases model_offsets.log]]
    llength [lmonfit::decisions $log hi 1]
} -result 6

test decisions-missing {a log without the comparator's decisions fails} -body {
    lmonfit::decisions "offsets_done = 1" lo 1
} -returnCodes error -match glob -result {*no decisions*}

test decisions-garbled {a garbled decision line fails} -body {
    lmonfit::decisions "OFS lo 1 0.001" lo 1
} -returnCodes error -match glob -result {*garbled*}

test flip-known {the flip lies midway between the last 0 and the first 1, both signs} -body {
    set log [lmondecks::read_file [file join $cases model_offsets.log]]
    list [lmonfit::flip [lmonfit::decisions $log lo 1]] [lmonfit::flip [lmonfit::decisions $log hi 1]]
} -result {0.003 -0.005}

test flip-order {the order of the decisions does not matter} -body {
    lmonfit::flip {{0.004 1} {-0.016 0} {0.002 0} {0.016 1}}
} -result 0.003

test flip-not-monotonic {a 1 below a 0 fails} -body {
    lmonfit::flip {{-0.016 0} {0.016 1} {0.001 1} {0.004 0}}
} -returnCodes error -match glob -result {*not monotonic*}

test flip-no-change {decisions that never change fail} -body {
    lmonfit::flip {{-0.016 1} {0.016 1}}
} -returnCodes error -match glob -result {*no change*}

test flip-garbled {a decision that is neither 0 nor 1 fails} -body {
    lmonfit::flip {{-0.016 0} {0.016 x}}
} -returnCodes error -match glob -result {*neither*}

# comparison

test trip-error-lo-worse {the low threshold's gap is taken when it is the larger} -body {
    lmonfit::trip_error 36.0 303.0 30.0 300.0
} -result 20.0

test trip-error-hi-worse {the high threshold's gap is taken when it is the larger} -body {
    lmonfit::trip_error 30.3 360.0 30.0 300.0
} -match expr -result {abs($result - 20.0) < 1e-9}

test trip-error-below {a model trip below the transistors' counts by its magnitude} -body {
    lmonfit::trip_error 15.0 300.0 30.0 300.0
} -result 50.0

test trip-error-garbled {a trip current that is not a number or not positive fails} -body {
    list [catch {lmonfit::trip_error 30 300 nan 300}] [catch {lmonfit::trip_error 30 -300 30 300}]
} -result {1 1}

# gains and trip equations

proc flat {current} {
    sweep [list v [list expr $current]] 1.8 0.01
}

proc design_blocks {} {
    dict create t_integrate 4.1e-6 i_ref 100e-9 i_ref_shunt 0.0 \
        c_rep1 1e-12 c_rep3 3e-12 c_ref3 3e-12 c_ref1 1e-12 \
        lo_rep 33e-9 lo_rep1 [flat 33e-9] lo_ref3 [flat 100e-9] \
        hi_rep 300e-9 hi_rep3 [flat 300e-9] hi_ref1 [flat 100e-9]
}

proc design_parameters {} {
    dict create gain_rep1 1.0 gain_rep3 1.0 gain_ref3 1.0 gain_ref1 1.0 i_ref_shunt 0.0 \
        c_rep1 1e-12 c_rep3 3e-12 c_ref3 3e-12 c_ref1 1e-12 vos_lo 0.0 vos_hi 0.0
}

test gains-unity {outputs that copy their diode have unity gain and the design swings} -body {
    set gains [lmonfit::gains [design_blocks]]
    list [near [dict get $gains gain_rep1] 1.0 1e-9] [near [dict get $gains gain_ref3] 1.0 1e-9] \
        [near [dict get $gains gain_rep3] 1.0 1e-9] [near [dict get $gains gain_ref1] 1.0 1e-9] \
        [near [dict get $gains vend_lo] [expr {100e-9 * 4.1e-6 / 3e-12}] 1e-9]
} -result {1 1 1 1 1}

test gains-unit-off {one of three reference units off gives a gain of 2/3 on that output} -body {
    set blocks [design_blocks]
    dict set blocks lo_ref3 [flat [expr {200e-9 / 3.0}]]
    set gains [lmonfit::gains $blocks]
    list [near [dict get $gains gain_ref3] [expr {2.0 / 3.0}] 1e-9] [near [dict get $gains gain_ref1] 1.0 1e-9]
} -result {1 1}

test gains-shunt {the shunt's current is counted in the reference diode} -body {
    set blocks [design_blocks]
    dict set blocks i_ref_shunt 1e-9
    dict set blocks lo_ref3 [flat 101e-9]
    near [dict get [lmonfit::gains $blocks] gain_ref3] 1.0 1e-9
} -result 1

test trips-design {design values trip at IREF/3 and 3 IREF} -body {
    lassign [lmonfit::trips [design_parameters] 4.1e-6 100e-9] lo hi
    list [near $lo [expr {100e-9 / 3}] 1e-15] [near $hi 300e-9 1e-15]
} -result {1 1}

test trips-offset-sign {a positive offset raises the trip current by vos * C / T} -body {
    set parameters [design_parameters]
    dict set parameters vos_lo 1e-3
    dict set parameters vos_hi -1e-3
    lassign [lmonfit::trips $parameters 4.1e-6 100e-9] lo hi
    list [near $lo [expr {100e-9 / 3 + 1e-3 * 1e-12 / 4.1e-6}] 1e-15] \
        [near $hi [expr {300e-9 - 1e-3 * 3e-12 / 4.1e-6}] 1e-15]
} -result {1 1}

test trips-unit-off {a reference-to-3C gain of 2/3 moves the low trip to 2/3} -body {
    set parameters [design_parameters]
    dict set parameters gain_ref3 [expr {2.0 / 3.0}]
    lassign [lmonfit::trips $parameters 4.1e-6 100e-9] lo hi
    list [near $lo [expr {200e-9 / 9}] 1e-15] [near $hi 300e-9 1e-15]
} -result {1 1}

test plusargs-form {parameters become sorted plusargs} -body {
    lmonfit::plusargs {vos_lo 0.001 gain_rep1 1.0}
} -result {+gain_rep1=1 +vos_lo=0.001}

# decks

test subcircuit-own-ends {a subcircuit ends at its own .ends, not the last one} -body {
    set text [lmondecks::subcircuit [lmondecks::read_file [file join $cases model_core.spice]] lmon_core]
    list [string match {*.ends lmon_core} $text] [string match {*.subckt cmp*} $text]
} -result {1 0}

test subcircuit-missing {a missing subcircuit fails} -body {
    lmondecks::subcircuit [lmondecks::read_file [file join $cases model_core.spice]] replica
} -returnCodes error -match glob -result {*no subcircuit replica*}

test core-nodes {the integrating nodes become ports of a renamed copy} -body {
    set text [lmondecks::core_with_nodes [lmondecks::read_file [file join $cases model_core.spice]]]
    list [string match ".subckt lmon_core_nodes rep1 rep3 ref3 ref1 vgrep *" $text] \
        [string match "*.ends lmon_core_nodes" $text]
} -result {1 1}

test core-nodes-missing {a core without one of the nodes fails} -body {
    lmondecks::core_with_nodes [lmondecks::read_file [file join $cases model_core_hierarchical.spice]]
} -returnCodes error -match glob -result {*no node ref1*}

test core-flat {the extracted core is flat, the schematic one is not} -body {
    list [lmondecks::core_is_flat [lmondecks::read_file [file join $cases model_core.spice]]] \
        [lmondecks::core_is_flat [lmondecks::read_file [file join $cases model_core_hierarchical.spice]]]
} -result {1 0}

test thr-deck {the threshold deck loses its cell includes and reaches the flat core's nets} -body {
    set body [lmondecks::read_file [file join $root benches thr.sp]]
    set text [lmondecks::thr $body /h.spice /n.spice {/k.spice} /p/vgrep.inc 1]
    list [regexp -line {^\.include \.\./cells} $text] [regexp -line {^\.include /p/vgrep\.inc$} $text] \
        [regexp {xdut\.xlo\.qb} $text] [regexp {xdut\.xlo_qb} $text] [regexp {xdut\.rep1} $text]
} -result {0 1 0 1 1}

test thr-deck-no-vgrep {a threshold deck without its vgrep include fails} -body {
    lmondecks::thr "* title\nXDUT a b lmon_core\n" /h.spice /n.spice {} /p/vgrep.inc
} -returnCodes error -match glob -result {*vgrep.inc*}

test vgrep-typical {the typical gate voltage of the include at 27 C} -body {
    lmondecks::vgrep_typical ".param vg_typ_a0=0.43 vg_typ_a1=-1.5e-03 vg_typ_a2=-1e-07" 27
} -match expr -result {abs($result - (0.43 - 1.5e-3 * 27 - 1e-7 * 729)) < 1e-12}

test vgrep-missing {an include without the typical die fails} -body {
    lmondecks::vgrep_typical ".param vg_slow_a0=0.25" 27
} -returnCodes error -match glob -result {*vg_typ_a0 missing*}

# the model itself, in Icarus

proc model_trips {args} {
    global root
    set work [makeDirectory model_icarus]
    set vvp [file join $work trip.vvp]
    exec iverilog -g2012 -s lmon_trip_tb -o $vvp [file join $root model lmon_model.sv] \
        [file join $root model trip_tb.sv]
    set log [exec vvp -n $vvp {*}$args]
    if {[lmonfit::figure $log search_failures] != 0} {
        error "model search did not bracket a threshold"
    }
    list [lmonfit::figure $log model_i_lo_na] [lmonfit::figure $log model_i_hi_na] \
        [lmonfit::figure $log equation_i_lo_na] [lmonfit::figure $log equation_i_hi_na]
}

test model-design {the model with design values trips at 33.33 and 300 nA} -body {
    lassign [model_trips] lo hi equation_lo equation_hi
    list [near $lo 33.3333 0.01] [near $hi 300.0 0.05] [near $equation_lo 33.3333 0.001]
} -result {1 1 1}

test model-offset-sign {a positive lo offset of 1 mV raises the lo trip by vos * C / T} -body {
    lassign [model_trips +vos_lo=1e-3 +vos_hi=-1e-3] lo hi
    list [near $lo [expr {33.3333 + 1e-3 * 0.8e-12 / 4.1e-6 * 1e9}] 0.01] \
        [near $hi [expr {300.0 - 1e-3 * 2.4e-12 / 4.1e-6 * 1e9}] 0.05]
} -result {1 1}

test model-gain {a reference-to-3C gain of 2/3 moves only the lo trip, to 2/3} -body {
    lassign [model_trips +gain_ref3=0.6666667] lo hi
    list [near $lo 22.2222 0.01] [near $hi 300.0 0.05]
} -result {1 1}

test model-clamp {with both ramps held at a clamp below the swing, no current sets lo} -body {
    model_trips +v_clamp=0.1
} -returnCodes error -match glob -result {*did not bracket*}

# offsets, release and mismatch decks

test core-offsets-flat {the drawn comparators' latches are reached by their flat names} -body {
    set text [lmondecks::core_offsets /h.spice /n.spice {} 1.8 1 12 0.032]
    list [regexp {v\(xdut\.xlo_qb\)} $text] [regexp {xdut\.xlo\.qb} $text] \
        [regexp -line {^alterparam dvl = } [string map {"  " ""} $text]] [regexp {OFS lo 1} $text]
} -result {1 0 1 1}

test core-offsets-reference-open {the offset deck leaves the reference pin without a source} -body {
    regexp -line {^I\S*\s+iref} [lmondecks::core_offsets /h.spice /n.spice {} 1.8 1 12 0.032]
} -result 0

test release-deck {the release deck reads all four nodes before and after int_rst falls} -body {
    set text [lmondecks::release /h.spice /n.spice {} 1.8 0]
    list [regexp -all {meas tran before} $text] [regexp {xdut\.xhi\.qb} $text]
} -result {4 1}

test offsets-instances {every schematic comparator instance has its own difference and latch} -body {
    set text [lmondecks::offsets /h.spice /n.spice {} 1.8 3 10 0.02]
    list [regexp -all -line {^\.param dvl_\d+=0 dvh_\d+=0$} $text] [regexp -all {alterparam dvh_} $text]
} -result {3 3}

test header-mismatch {the header switches mismatch on and names the corner's files} -body {
    set text [lmondecks::header /pdk ss -40 1.62 1 7 high high]
    list [regexp -line {^\.param MC_MM_SWITCH=1$} $text] [regexp {parameters_fet_ss\.spice} $text] \
        [regexp {res_high__cap_high\.spice} $text] [regexp -line {^\.option seed=7$} $text] \
        [regexp -line {^\.temp -40$} $text]
} -result {1 1 1 1 1}

test mirror-mismatch-deck {each pair has its own replica, reference and four ammeters} -body {
    set text [lmondecks::mirror_mismatch /h.spice /n.spice {} 1.8 5 0.34 0.44 0.07 0.21]
    list [regexp -all -line {^XMIR\d+ } $text] [regexp -all -line {^Iref\d+ } $text] [regexp -all {echo "MM lo} $text]
} -result {5 5 5}

# Monte Carlo helpers

test normal-moments {10,000 normal draws have mean 0 and sigma 1} -body {
    lmonmc::seed 1
    set values {}
    for {set k 0} {$k < 10000} {incr k} { lappend values [lmonmc::normal] }
    lassign [lmonmc::spread $values] mean sigma
    list [expr {abs($mean) < 0.03}] [expr {abs($sigma - 1.0) < 0.03}]
} -result {1 1}

test normal-repeats {the same seed gives the same draws} -body {
    lmonmc::seed 5
    set first [list [lmonmc::normal] [lmonmc::normal] [lmonmc::normal]]
    lmonmc::seed 5
    expr {$first eq [list [lmonmc::normal] [lmonmc::normal] [lmonmc::normal]]}
} -result 1

test split-normal-sides {each side of a split normal has its own sigma} -body {
    lmonmc::seed 2
    set high {}
    set low {}
    for {set k 0} {$k < 20000} {incr k} {
        set value [lmonmc::split_normal 0.01 0.03]
        if {$value >= 0} { lappend high $value } else { lappend low $value }
    }
    # the mean of a half normal is sigma * sqrt(2 / pi)
    set half [expr {sqrt(2.0 / acos(-1.0))}]
    lassign [lmonmc::spread $high] mean_high
    lassign [lmonmc::spread $low] mean_low
    list [expr {abs($mean_high / (0.03 * $half) - 1) < 0.03}] [expr {abs($mean_low / (-0.01 * $half) - 1) < 0.03}]
} -result {1 1}

test true-bin {currents below, between and above the thresholds} -body {
    list [lmonmc::true_bin 10e-9] [lmonmc::true_bin 34e-9] [lmonmc::true_bin 299e-9] [lmonmc::true_bin 301e-9]
} -result {01 00 00 10}

test true-bin-garbled {a current that is not a positive number fails} -body {
    list [catch {lmonmc::true_bin -1e-9}] [catch {lmonmc::true_bin x}]
} -result {1 1}

test spread-known {mean and sample sigma of a known set} -body {
    lmonmc::spread {1 2 3 4}
} -result {2.5 1.2909944487358056}

test spread-one {one value gives no spread} -body {
    lmonmc::spread {1}
} -returnCodes error -match glob -result {*no spread*}

test table-ranges {dies fall in their current ranges, ends included} -body {
    lmonmc::table {{5e-9 01 01} {20e-9 00 01} {20e-9 01 01} {500e-9 10 10} {2e-6 00 10}} {10e-9 100e-9 1e-6}
} -result {{0 10e-9 1 0} {10e-9 100e-9 2 1} {100e-9 1e-6 1 0} {1e-6 Inf 1 1}}

test table-edges {range edges that do not rise fail} -body {
    lmonmc::table {} {100e-9 10e-9}
} -returnCodes error -match glob -result {*not rising*}

test table-garbled {a die without its two bins fails} -body {
    lmonmc::table {{5e-9 01}} {10e-9}
} -returnCodes error -match glob -result {*does not hold*}

test distance-ranges {dies fall in their distance ranges, one side and the other, outside left out} -body {
    lmonmc::distance_table {{32e-9 01 01} {34e-9 01 00} {36e-9 00 00} {30e-9 00 01} {20e-9 01 01}} 33.333e-9 {-30 -5 0 5 30}
} -result {{-30 -5 1 1} {-5 0 1 0} {0 5 1 1} {5 30 1 0}}

test distance-scale {a factor of 2 in the threshold moves a die to another range} -body {
    list [lindex [lmonmc::distance_table {{310e-9 10 10}} 300e-9 {-10 0 10}] 1 2] \
        [lindex [lmonmc::distance_table {{310e-9 10 10}} 150e-9 {-10 0 10}] 1 2]
} -result {1 0}

test distance-garbled {a threshold that is no current, falling edges or a short die fail} -body {
    list [catch {lmonmc::distance_table {} 0 {-1 1}}] [catch {lmonmc::distance_table {} 1e-9 {1 -1}}] \
        [catch {lmonmc::distance_table {{1e-9 01}} 1e-9 {-1 1}}]
} -result {1 1 1}

cleanupTests
