# Whole-macro bench: access schedule and the figures computed from its log

package require Tcl 8.6

namespace eval top {
    # bench timing, ns
    variable reset_ns      200.0
    variable first_wake_ns 300.0
    variable wake_width_ns 100.0
    variable period_ns     10.0
    variable edge_ns       0.3
    variable access_wait_ns 6800.0
    variable retention_ns  500.0
    variable gap_ns        300.0
    variable tail_ns       100.0
    variable sample_ns     9.7

    # monitor thresholds, from the bench reference
    variable iref_na      100.0
    variable accept_pct   30.0
    variable vpw_tol_mv   25.0
    variable words_needed 32
}

# checkerboard word and its inverse
proc top::checker {word} {
    expr {$word % 2 == 0 ? 0x5555 : 0xAAAA}
}

proc top::inverse {word} {
    expr {[checker $word] ^ 0xFFFF}
}

# One entry for each wake: the die the bench presents and the accesses issued from the first
# rising clk edge on. The first two edges fall inside the ready synchroniser and must be ignored.
# The array starts in the inverse checkerboard (.ic), so every write of the first wake flips a
# held bit. The second die is picked by the deck from the first bin, on the far side of it.
proc top::wakes {} {
    set first {}
    lappend first [list write 14 [checker 14]] [list write 15 [checker 15]]
    for {set word 0} {$word < 16} {incr word} { lappend first [list write $word [checker $word]] }
    for {set word 0} {$word < 16} {incr word} { lappend first [list read $word [checker $word]] }

    set again {}
    lappend again [list write 0 [inverse 0]] [list write 1 [inverse 1]]
    for {set word 0} {$word < 16} {incr word} { lappend again [list read $word [checker $word]] }

    list [list typical $first] [list far $again]
}

# Stored word of every row at time zero
proc top::start_words {} {
    lmap word [lsearch -all [lrepeat 16 x] x] { inverse $word }
}

# Absolute times of every wake and access, ns
proc top::timeline {} {
    variable first_wake_ns
    variable period_ns
    variable access_wait_ns
    variable retention_ns
    variable gap_ns
    variable tail_ns

    set result {}
    set wake_ns $first_wake_ns
    set index 0
    foreach entry [wakes] {
        lassign $entry die accesses
        set first_edge_ns [expr {$wake_ns + $access_wait_ns}]
        set last_edge_ns [expr {$first_edge_ns + ([llength $accesses] - 1) * $period_ns}]
        set end_ns [expr {$last_edge_ns + $period_ns}]
        lappend result [dict create die $die wake_ns $wake_ns first_edge_ns $first_edge_ns \
            end_ns $end_ns accesses $accesses]
        incr index
        set wake_ns [expr {$end_ns + ($index == 1 ? $retention_ns : $gap_ns)}]
    }
    set stop_ns [expr {[dict get [lindex $result end] end_ns] + $tail_ns}]
    list $result $stop_ns
}

# Window of a wake's accesses for the p-well excursion: from its first clk edge until the well
# has had the bench's tail to recover after the last access
proc top::access_window {wake} {
    variable tail_ns
    list [dict get $wake first_edge_ns] [expr {[dict get $wake end_ns] + $tail_ns}]
}

# Retention window of the current figure: after the first wake's accesses, before the second wake
proc top::retention_window {} {
    lassign [timeline] wakes
    set start [expr {[dict get [lindex $wakes 0] end_ns] + 100.0}]
    set stop [expr {[dict get [lindex $wakes 1] wake_ns] - 20.0}]
    list $start $stop
}

# Log lines of the deck:
#   bench: VDD VNEG VBBREF
#   wake: K T_WAKE T_READY READY_AFTER_WAKE T_WINDOW_START T_WINDOW_END I_REP BIN0 BIN1 VPW
#   access: K T_START T_END VPW_START VPW_MAX VPW_MIN
#   qsample: N T Q0 .. Q15
#   current: I_CAL I_RET
# in volts, seconds and amperes. A failed measure leaves its sentinel: -1 for a time, 1e30 for
# a voltage or a current.
proc top::parse_log {text} {
    set parsed [read_records $text]
    if {[dict get $parsed bench] eq ""} { error "no bench line in the log" }
    if {[dict get $parsed currents] eq ""} { error "no current line in the log" }
    return $parsed
}

# Every record of a deck's log, by kind; other lines (ngspice's own listings) are passed over
proc top::read_records {text} {
    set bench {}
    set wakes {}
    set accesses {}
    set samples {}
    set currents {}
    foreach line [split $text \n] {
        set line [string trim [string map {\" ""} $line]]
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            bench: {
                if {[llength $fields] != 4} { error "garbled bench line: $line" }
                set bench [numbers [lrange $fields 1 end] $line]
            }
            wake: {
                if {[llength $fields] != 11} { error "garbled wake line: $line" }
                lappend wakes [numbers [lrange $fields 1 end] $line]
            }
            access: {
                if {[llength $fields] != 7} { error "garbled access line: $line" }
                lappend accesses [numbers [lrange $fields 1 end] $line]
            }
            qsample: {
                if {[llength $fields] != 19} { error "garbled qsample line: $line" }
                lappend samples [numbers [lrange $fields 1 end] $line]
            }
            current: {
                if {[llength $fields] != 3} { error "garbled current line: $line" }
                set currents [numbers [lrange $fields 1 end] $line]
            }
        }
    }
    dict create bench $bench wakes $wakes accesses $accesses samples $samples currents $currents
}

proc top::numbers {values line} {
    foreach value $values {
        if {![string is double -strict $value]} { error "not a number '$value' in: $line" }
    }
    return $values
}

proc top::unmeasured {args} {
    foreach value $args {
        if {abs($value) >= 1e29} { return 1 }
    }
    return 0
}

# 16 sampled q voltages to a word; empty when a bit is between 30 and 70 % of vdd
proc top::word {volts vdd} {
    set word 0
    set bit 0
    foreach volt $volts {
        if {$volt > 0.7 * $vdd} {
            set word [expr {$word | (1 << $bit)}]
        } elseif {$volt >= 0.3 * $vdd} {
            return ""
        }
        incr bit
    }
    return $word
}

# bins that a replica current allows; within accept_pct of a threshold both neighbours pass
proc top::allowed_bins {i_rep_na} {
    variable iref_na
    variable accept_pct
    set low [expr {$iref_na / 3.0}]
    set high [expr {$iref_na * 3.0}]
    set margin [expr {$accept_pct / 100.0}]
    set bins {}
    if {$i_rep_na < $low * (1 + $margin)} { lappend bins 1 }
    if {$i_rep_na > $low * (1 - $margin) && $i_rep_na < $high * (1 + $margin)} { lappend bins 0 }
    if {$i_rep_na > $high * (1 - $margin)} { lappend bins 2 }
    return $bins
}

# p-well level of a bin's code: taps of the ladder from vneg to vbbref
proc top::code_level {bin vneg vbbref} {
    set step [expr {($vbbref - $vneg) / 4.0}]
    switch -- $bin {
        1 { expr {$vneg + 3 * $step} }
        2 { expr {$vneg + $step} }
        default { expr {$vneg + 2 * $step} }
    }
}

# One wake line judged: whether ready rose after the wake, and if so the wake-to-ready time,
# the replica current, the bin against the bins that current allows, and the p-well's distance
# from its code's level when ready rose
proc top::wake_figures {record vdd vneg vbbref} {
    variable vpw_tol_mv

    lassign $record k t_wake t_ready ready_after t_start t_end i_rep bin0 bin1 vpw
    set k [expr {int($k)}]
    set vhalf [expr {$vdd / 2.0}]
    set raised [expr {$t_wake >= 0 && $t_ready > $t_wake && $ready_after < $vhalf}]
    if {!$raised} { return [dict create k $k raised 0] }

    if {$t_start < 0 || $t_end <= $t_start} { error "wake $k: no integration window" }
    if {[unmeasured $i_rep $bin0 $bin1 $vpw]} { error "wake $k: a failed measure" }
    set i_rep_na [expr {$i_rep * 1e9}]
    set bin [expr {($bin1 > $vhalf ? 2 : 0) + ($bin0 > $vhalf ? 1 : 0)}]
    set error_mv [expr {abs($vpw - [code_level $bin $vneg $vbbref]) * 1e3}]
    dict create k $k raised 1 ready_us [expr {($t_ready - $t_wake) * 1e6}] i_rep_na $i_rep_na \
        bin $bin bin_ok [expr {$bin in [allowed_bins $i_rep_na]}] \
        error_mv $error_mv level_ok [expr {$error_mv <= $vpw_tol_mv}]
}

# figures of one run from its parsed log
proc top::figures {parsed} {
    variable words_needed

    lassign [dict get $parsed bench] vdd vneg vbbref
    lassign [timeline] schedule
    set wakes [dict get $parsed wakes]
    if {[llength $wakes] != [llength $schedule]} {
        error "[llength $wakes] wake lines for [llength $schedule] wakes"
    }

    set figures [dict create]
    set all_raised 1
    set all_bins 1
    set all_levels 1
    set t_ready_us ""
    set vpw_ready_err_mv 0.0
    foreach record $wakes {
        set wake [wake_figures $record $vdd $vneg $vbbref]
        set k [dict get $wake k]
        if {![dict get $wake raised]} {
            set all_raised 0
            set all_bins 0
            set all_levels 0
            dict set figures bin_ok_$k 0
            continue
        }
        set ready_us [dict get $wake ready_us]
        if {$t_ready_us eq "" || $ready_us > $t_ready_us} { set t_ready_us $ready_us }
        dict set figures t_ready_us_$k [format %.4f $ready_us]
        if {![dict get $wake bin_ok]} { set all_bins 0 }
        if {![dict get $wake level_ok]} { set all_levels 0 }
        dict set figures i_rep_na_$k [format %.3f [dict get $wake i_rep_na]]
        dict set figures bin_$k [dict get $wake bin]
        dict set figures bin_ok_$k [dict get $wake bin_ok]
        set error_mv [dict get $wake error_mv]
        dict set figures vpw_err_mv_$k [format %.2f $error_mv]
        if {$error_mv > $vpw_ready_err_mv} { set vpw_ready_err_mv $error_mv }
    }

    # p-well excursion through each wake's accesses, both ways from its level at the first edge
    set accesses [dict get $parsed accesses]
    if {[llength $accesses] != [llength $schedule]} {
        error "[llength $accesses] access lines for [llength $schedule] wakes"
    }
    set excursion_mv 0.0
    foreach record $accesses {
        lassign $record k t_start t_end start high low
        set k [expr {int($k)}]
        if {$t_end <= $t_start || [unmeasured $start $high $low]} { error "access $k: a failed measure" }
        set up_mv [expr {($high - $start) * 1e3}]
        set down_mv [expr {($start - $low) * 1e3}]
        if {$up_mv < 0 || $down_mv < 0} { error "access $k: extremes do not enclose the start level" }
        dict set figures vpw_up_mv_$k [format %.2f $up_mv]
        dict set figures vpw_down_mv_$k [format %.2f $down_mv]
        set excursion_mv [expr {max($excursion_mv, $up_mv, $down_mv)}]
    }
    dict set figures vpw_excursion_mv [format %.2f $excursion_mv]

    # reads: sample n belongs to the n-th rising clk edge of the whole run
    set samples [dict get $parsed samples]
    set edge 0
    set reads {}
    foreach wake $schedule {
        set results {}
        foreach access [dict get $wake accesses] {
            lassign $access op word data
            if {$edge >= [llength $samples]} { error "fewer clk edges sampled than accesses issued" }
            if {$op eq "read"} {
                set sample [lindex $samples $edge]
                if {[lindex $sample 1] < 0 || [unmeasured {*}$sample]} {
                    error "clk edge [expr {$edge + 1}]: a failed measure"
                }
                set got [word [lrange $sample 2 end] $vdd]
                dict set results $word [expr {$got ne "" && $got == $data}]
            }
            incr edge
        }
        lappend reads $results
    }
    if {$edge != [llength $samples]} { error "[llength $samples] clk edges sampled for $edge accesses" }

    # every read of every wake, 16 after each
    set words_ok 0
    foreach results $reads {
        dict for {word good} $results { incr words_ok $good }
    }

    lassign [dict get $parsed currents] i_cal i_ret
    if {[unmeasured $i_cal $i_ret]} { error "a failed current measure" }
    if {$t_ready_us ne ""} { dict set figures t_ready_us [format %.4f $t_ready_us] }
    dict set figures vpw_ready_err_mv [format %.2f $vpw_ready_err_mv]
    dict set figures bin_ok [expr {$all_raised && $all_bins}]
    dict set figures words_ok $words_ok
    dict set figures main_ok [expr {$all_raised && $all_bins && $all_levels && $words_ok == $words_needed}]
    dict set figures i_cal_ua [format %.3f [expr {$i_cal * 1e6}]]
    dict set figures i_ret_ua [format %.3f [expr {$i_ret * 1e6}]]
    return $figures
}
