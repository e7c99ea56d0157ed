# Tests of the quadratic temperature fit (meas/quadfit.tcl)

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas quadfit.tcl]

proc points_of {a0 a1 a2 temperatures} {
    set points {}
    foreach t $temperatures {
        lappend points [list $t [expr {$a0 + $a1 * $t + $a2 * $t * $t}]]
    }
    return $points
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

set temperatures {-40 -15 10 27 50 70 85}

test fit-exact {an exact quadratic comes back, sign and scale of every term} -body {
    lassign [quadfit::fit [points_of 0.37 -1.4e-3 2.0e-6 $temperatures]] a0 a1 a2
    list [near $a0 0.37 1e-9] [near $a1 -1.4e-3 1e-11] [near $a2 2.0e-6 1e-13]
} -result {1 1 1}

test fit-order {the order of the points does not matter} -body {
    set points [points_of 0.2 3e-3 -5e-6 $temperatures]
    set forward [quadfit::fit $points]
    set backward [quadfit::fit [lreverse $points]]
    set same 1
    foreach f $forward b $backward {
        if {![near $f $b 1e-12]} { set same 0 }
    }
    set same
} -result 1

test residual-zero {an exact quadratic leaves no residual} -body {
    set points [points_of 0.37 -1.4e-3 2.0e-6 $temperatures]
    lassign [quadfit::residual [quadfit::fit $points] $points] worst
    expr {$worst < 1e-9}
} -result 1

test residual-worst-first {the larger of two bumps is found when it comes first} -body {
    set points [points_of 0.3 -1e-3 0 $temperatures]
    lset points 1 1 [expr {[lindex $points 1 1] + 0.004}]
    lset points 5 1 [expr {[lindex $points 5 1] - 0.001}]
    set coefficients [quadfit::fit $points]
    lassign [quadfit::residual $coefficients $points] worst where
    list $where [expr {$worst > 0.002 && $worst < 0.004}]
} -result {-15 1}

test residual-worst-last {the larger of two bumps is found when it comes last} -body {
    set points [points_of 0.3 -1e-3 0 $temperatures]
    lset points 1 1 [expr {[lindex $points 1 1] + 0.001}]
    lset points 5 1 [expr {[lindex $points 5 1] - 0.004}]
    set coefficients [quadfit::fit $points]
    lassign [quadfit::residual $coefficients $points] worst where
    list $where [expr {$worst > 0.002 && $worst < 0.004}]
} -result {70 1}

test fit-too-few {three points leave no residual to check} -body {
    quadfit::fit {{-40 0.4} {27 0.37} {85 0.3}}
} -returnCodes error -match glob -result {*at least 4 points*}

test fit-garbled {a non-numeric value fails} -body {
    quadfit::fit {{-40 0.4} {0 nan?} {27 0.37} {85 0.3}}
} -returnCodes error -match glob -result {*not numeric*}

test fit-not-pair {a point with a missing value fails} -body {
    quadfit::fit {{-40 0.4} {0} {27 0.37} {85 0.3}}
} -returnCodes error -match glob -result {*not a pair*}

test fit-one-temperature {points at a single temperature fail} -body {
    quadfit::fit {{27 0.4} {27 0.41} {27 0.37} {27 0.38}}
} -returnCodes error -match glob -result {*do not span*}

cleanupTests
