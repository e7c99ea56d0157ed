# Least-squares quadratic in temperature, used for the replica gate fit

package require Tcl 8.6

namespace eval quadfit {}

# Coefficients {a0 a1 a2} of y = a0 + a1*t + a2*t*t through the points {{t y} ...}
proc quadfit::fit {points} {
    if {[llength $points] < 4} {
        error "quadfit: need at least 4 points for a residual, got [llength $points]"
    }
    set sums [lrepeat 5 0.0]
    set rhs [lrepeat 3 0.0]
    foreach point $points {
        if {[llength $point] != 2} {
            error "quadfit: point '$point' is not a pair"
        }
        lassign $point t y
        if {![string is double -strict $t] || ![string is double -strict $y]} {
            error "quadfit: point '$point' is not numeric"
        }
        for {set k 0} {$k < 5} {incr k} {
            lset sums $k [expr {[lindex $sums $k] + pow($t, $k)}]
        }
        for {set k 0} {$k < 3} {incr k} {
            lset rhs $k [expr {[lindex $rhs $k] + $y * pow($t, $k)}]
        }
    }

    # normal equations, Gauss elimination with partial pivoting
    set matrix {}
    for {set row 0} {$row < 3} {incr row} {
        set line {}
        for {set col 0} {$col < 3} {incr col} {
            lappend line [lindex $sums [expr {$row + $col}]]
        }
        lappend line [lindex $rhs $row]
        lappend matrix $line
    }
    for {set col 0} {$col < 3} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < 3} {incr row} {
            if {abs([lindex $matrix $row $col]) > abs([lindex $matrix $pivot $col])} {
                set pivot $row
            }
        }
        set scale [lindex $matrix $pivot $col]
        if {abs($scale) < 1e-12 * abs([lindex $sums 4] + 1.0)} {
            error "quadfit: temperatures do not span a quadratic"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $col]
        lset matrix $col $swap
        for {set row 0} {$row < 3} {incr row} {
            if {$row == $col} continue
            set factor [expr {[lindex $matrix $row $col] / $scale}]
            for {set k $col} {$k < 4} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $col $k]}]
            }
        }
    }
    set coefficients {}
    for {set row 0} {$row < 3} {incr row} {
        lappend coefficients [expr {[lindex $matrix $row 3] / [lindex $matrix $row $row]}]
    }
    return $coefficients
}

proc quadfit::value {coefficients t} {
    lassign $coefficients a0 a1 a2
    expr {$a0 + $a1 * $t + $a2 * $t * $t}
}

# Largest |fit - y| over the points, and the temperature where it occurs
proc quadfit::residual {coefficients points} {
    set worst -1.0
    set where {}
    foreach point $points {
        lassign $point t y
        set error [expr {abs([value $coefficients $t] - $y)}]
        if {$error > $worst} {
            set worst $error
            set where $t
        }
    }
    list $worst $where
}
