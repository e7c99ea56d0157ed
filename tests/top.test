# Tests of the whole-macro bench figures (meas/top.tcl)

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas top.tcl]

# A log as the deck prints it. Options change one wake or one read:
#   -ready {k us}      wake k reaches ready after us microseconds
#   -irep {k na}       replica current of wake k
#   -bin {k bin}       bin pins of wake k (0..3)
#   -vpw {k volts}     p-well at ready of wake k
#   -stale k           ready still high 20 ns after wake k
#   -bad {k word value volts}  read of word after wake k gives value, or an in-between level
#   -swing {k up down}         p-well extremes over the accesses of wake k, mV from its start
proc make_log {args} {
    set options [dict merge {-ready {} -irep {} -bin {} -vpw {} -stale {} -bad {} -swing {}} $args]
    set vdd 1.8
    set lines [list "bench: $vdd -0.5 0.5"]
    lassign [top::timeline] wakes
    set default_na {100.0 3000.0}
    set default_bin {0 2}
    set level {0.0 -0.25}
    set k 0
    foreach wake $wakes {
        incr k
        set t_wake [expr {[dict get $wake wake_ns] * 1e-9}]
        set ready_us 7.55
        set i_na [lindex $default_na $k-1]
        set bin [lindex $default_bin $k-1]
        set vpw [lindex $level $k-1]
        foreach {key var} {-ready ready_us -irep i_na -bin bin -vpw vpw} {
            foreach {which value} [dict get $options $key] {
                if {$which == $k} { set $var $value }
            }
        }
        set after [expr {$k in [dict get $options -stale] ? $vdd : 0.0}]
        set t_ready [expr {$t_wake + $ready_us * 1e-6}]
        set b0 [expr {$bin & 1 ? $vdd : 0.0}]
        set b1 [expr {$bin & 2 ? $vdd : 0.0}]
        lappend lines [format "wake: %d %.9e %.9e %g %.9e %.9e %.6e %g %g %g" $k $t_wake $t_ready \
            $after [expr {$t_wake + 1.9e-6}] [expr {$t_wake + 5.9e-6}] [expr {$i_na * 1e-9}] $b0 $b1 $vpw]
        set up 3.0
        set down 2.0
        foreach {which up_mv down_mv} [dict get $options -swing] {
            if {$which == $k} { lassign [list $up_mv $down_mv] up down }
        }
        lassign [top::access_window $wake] start_ns end_ns
        lappend lines [format "access: %d %.9e %.9e %g %g %g" $k [expr {$start_ns * 1e-9}] [expr {$end_ns * 1e-9}] \
            $vpw [expr {$vpw + $up * 1e-3}] [expr {$vpw - $down * 1e-3}]]
    }
    set n 0
    set k 0
    foreach wake $wakes {
        incr k
        set edge [dict get $wake first_edge_ns]
        foreach access [dict get $wake accesses] {
            incr n
            lassign $access op word data
            set volts {}
            set value [expr {$op eq "read" ? $data : 0}]
            set middle 0
            foreach {which bad_word bad_value} [dict get $options -bad] {
                if {$which == $k && $op eq "read" && $bad_word == $word} {
                    if {$bad_value eq "mid"} { set middle 1 } else { set value $bad_value }
                }
            }
            for {set bit 0} {$bit < 16} {incr bit} {
                lappend volts [expr {$middle && $bit == 3 ? 0.9 : (($value >> $bit) & 1 ? $vdd : 0.0)}]
            }
            lappend lines "\"qsample: $n [format %.9e [expr {$edge * 1e-9}]] $volts\""
            set edge [expr {$edge + 10.0}]
        }
    }
    lappend lines "current: 1.9e-05 1.2e-05"
    join $lines \n
}

proc figure {text name} {
    dict get [top::figures [top::parse_log $text]] $name
}

test top-1 {a clean run passes every figure} -body {
    set figures [top::figures [top::parse_log [make_log]]]
    list [dict get $figures main_ok] [dict get $figures bin_ok] [dict get $figures words_ok] \
        [dict get $figures t_ready_us] [dict get $figures bin_1] [dict get $figures bin_2]
} -result {1 1 32 7.5500 0 2}

test top-2 {supply currents in microamps} -body {
    set figures [top::figures [top::parse_log [make_log]]]
    list [dict get $figures i_cal_ua] [dict get $figures i_ret_ua]
} -result {19.000 12.000}

test top-3 {the longest wake to ready is reported, whichever wake it is} -body {
    list [figure [make_log -ready {1 9.1 2 8.2}] t_ready_us] [figure [make_log -ready {1 8.2 2 9.1}] t_ready_us]
} -result {9.1000 9.1000}

test top-4 {a word lost after the second wake counts against the second sixteen} -body {
    figure [make_log -bad {2 5 0x0000}] words_ok
} -result 31

test top-5 {all words lost in the step to reverse bias} -body {
    set bad {}
    for {set word 0} {$word < 16} {incr word} { lappend bad 2 $word [top::inverse $word] }
    set figures [top::figures [top::parse_log [make_log -bad $bad]]]
    list [dict get $figures words_ok] [dict get $figures main_ok]
} -result {16 0}

test top-6 {a word lost after the first wake} -body {
    figure [make_log -bad {1 0 0x5554}] words_ok
} -result 31

test top-7 {a bit between the thresholds is a wrong word} -body {
    figure [make_log -bad {2 7 mid}] words_ok
} -result 31

test top-8 {a leaky die given the nominal bin fails, with the other wake right} -body {
    set figures [top::figures [top::parse_log [make_log -bin {2 0} -vpw {2 0.0}]]]
    list [dict get $figures bin_ok_1] [dict get $figures bin_ok_2] [dict get $figures bin_ok] [dict get $figures main_ok]
} -result {1 0 0 0}

test top-9 {swapped bin pins: a leaky die read as slow} -body {
    figure [make_log -bin {2 1} -vpw {2 0.25}] bin_ok
} -result 0

test top-10 {within 30 % of a threshold either neighbour is accepted} -body {
    list [figure [make_log -irep {1 25.0} -bin {1 0}] bin_ok] \
         [figure [make_log -irep {1 25.0} -bin {1 1} -vpw {1 0.25}] bin_ok] \
         [figure [make_log -irep {1 22.0} -bin {1 0}] bin_ok] \
         [figure [make_log -irep {1 380.0} -bin {1 2} -vpw {1 -0.25}] bin_ok] \
         [figure [make_log -irep {1 400.0} -bin {1 0}] bin_ok]
} -result {1 1 0 1 0}

test top-11 {the invalid pair is never right} -body {
    figure [make_log -bin {1 3}] bin_ok
} -result 0

test top-12 {a p-well 30 mV off its level fails main_ok alone} -body {
    set figures [top::figures [top::parse_log [make_log -vpw {2 -0.22}]]]
    list [dict get $figures bin_ok] [dict get $figures vpw_err_mv_2] [dict get $figures main_ok]
} -result {1 30.00 0}

test top-13 {ready still high just after a wake fails main_ok} -body {
    set figures [top::figures [top::parse_log [make_log -stale 2]]]
    list [dict get $figures bin_ok] [dict get $figures main_ok]
} -result {0 0}

test top-14 {a missing current line fails} -body {
    top::parse_log [join [lrange [split [make_log] \n] 0 end-1] \n]
} -returnCodes error -match glob -result {no current line*}

test top-15 {a garbled wake line fails} -body {
    top::parse_log [string map {"wake: 2 " "wake: 2 x"} [make_log]]
} -returnCodes error -match glob -result {*}

test top-16 {a failed measure left at its sentinel fails} -body {
    top::figures [top::parse_log [string map {"current: 1.9e-05" "current: 1e30"} [make_log]]]
} -returnCodes error -result {a failed current measure}

test top-17 {a clk edge that was never sampled fails} -body {
    set lines [split [make_log] \n]
    set index [lsearch -glob $lines {"qsample: 20 *}]
    top::figures [top::parse_log [join [lreplace $lines $index $index] \n]]
} -returnCodes error -match glob -result {*clk edges sampled*}

test top-18 {the code levels follow the ladder} -body {
    list [top::code_level 0 -0.5 0.5] [top::code_level 1 -0.5 0.5] [top::code_level 2 -0.5 0.5] [top::code_level 3 -0.5 0.5]
} -result {0.0 0.25 -0.25 0.0}

test top-19 {post script prints the figures of a log file} -body {
    set path [file join [temporaryDirectory] top_run.log]
    set channel [open $path w]
    puts $channel [make_log]
    close $channel
    set output [exec tclsh [file join $root meas top_post.tcl] $path]
    file delete $path
    regexp -line {^main_ok = 1$} $output
} -result 1

test top-20 {post script fails on an empty log} -body {
    set path [file join [temporaryDirectory] empty_run.log]
    close [open $path w]
    set code [catch {exec tclsh [file join $root meas top_post.tcl] $path} output]
    file delete $path
    list $code [string match "*no bench line*" $output]
} -result {1 1}

test top-21 {node listings of the operating point are not figures} -body {
    set text "wake                                         0\nqsample 3\n[make_log]"
    dict get [top::figures [top::parse_log $text]] main_ok
} -result 1

test top-22 {the array starts in the inverse checkerboard, row by row} -body {
    set words [top::start_words]
    list [llength $words] [format %04X [lindex $words 0]] [format %04X [lindex $words 1]] [format %04X [lindex $words 15]]
} -result {16 AAAA 5555 5555}

test top-23 {every write of the first wake flips the bit it lands on} -body {
    set flips 0
    foreach access [lindex [top::wakes] 0 1] {
        lassign $access op word data
        if {$op eq "write"} {
            incr flips [expr {($data ^ [lindex [top::start_words] $word]) == 0xFFFF}]
        }
    }
    set flips
} -result 18

test top-24 {the p-well excursion is the largest swing either way over both wakes} -body {
    list [figure [make_log -swing {1 12.5 4.0 2 3.0 30.25}] vpw_excursion_mv] \
         [figure [make_log -swing {1 30.25 4.0 2 3.0 12.5}] vpw_excursion_mv] \
         [figure [make_log -swing {1 4.0 12.5 2 30.25 3.0}] vpw_excursion_mv] \
         [figure [make_log -swing {2 4.0 30.25}] vpw_down_mv_2]
} -result {30.25 30.25 30.25 30.25}

test top-25 {each way is reported on its own, upward and downward} -body {
    set figures [top::figures [top::parse_log [make_log -swing {1 57.0 82.0}]]]
    list [dict get $figures vpw_up_mv_1] [dict get $figures vpw_down_mv_1] [dict get $figures vpw_excursion_mv]
} -result {57.00 82.00 82.00}

test top-26 {a missing access line fails} -body {
    set lines [split [make_log] \n]
    set index [lsearch -glob $lines {access: 2 *}]
    top::figures [top::parse_log [join [lreplace $lines $index $index] \n]]
} -returnCodes error -match glob -result {1 access lines for 2 wakes}

test top-27 {a garbled access line fails} -body {
    top::parse_log [string map {"access: 1 " "access: 1 x "} [make_log]]
} -returnCodes error -match glob -result {*access*}

test top-28 {an access extreme left at its sentinel fails} -body {
    set lines [split [make_log] \n]
    set index [lsearch -glob $lines {access: 1 *}]
    set fields [lreplace [lindex $lines $index] end end 1e30]
    top::figures [top::parse_log [join [lreplace $lines $index $index $fields] \n]]
} -returnCodes error -result {access 1: a failed measure}

test top-29 {the worst p-well error at ready is the larger of the two wakes} -body {
    list [figure [make_log -vpw {1 0.004 2 -0.257}] vpw_ready_err_mv] \
         [figure [make_log -vpw {1 0.007 2 -0.252}] vpw_ready_err_mv]
} -result {7.00 7.00}

test top-30 {the access windows start at each wake's first clk edge} -body {
    lassign [top::timeline] wakes
    lmap wake $wakes { top::access_window $wake }
} -result {{7100.0 7540.0} {14740.0 15020.0}}

cleanupTests
