# Draws, bins and tables of the Monte Carlo sweep of the model

package require Tcl 8.6

namespace eval lmonmc {
    variable i_lo [expr {100e-9 / 3.0}]
    variable i_hi 300e-9
    variable spare {}
}

# Seeds Tcl's own generator, which is the same on every machine for a given seed
proc lmonmc::seed {value} {
    variable spare
    set spare {}
    expr {srand($value)}
    return
}

# Standard normal draw, Box-Muller in pairs
proc lmonmc::normal {} {
    variable spare
    if {$spare ne {}} {
        set value $spare
        set spare {}
        return $value
    }
    set u1 [expr {1.0 - rand()}]
    set u2 [expr {rand()}]
    set radius [expr {sqrt(-2.0 * log($u1))}]
    set spare [expr {$radius * sin(2.0 * acos(-1.0) * $u2)}]
    expr {$radius * cos(2.0 * acos(-1.0) * $u2)}
}

# Split normal: sigma_high above the centre, sigma_low below
proc lmonmc::split_normal {sigma_low sigma_high} {
    set z [normal]
    expr {$z >= 0 ? $z * $sigma_high : $z * $sigma_low}
}

# Bin that a current selects, in cal_seq's code: 01 slow, 00 nominal, 10 leaky
proc lmonmc::true_bin {current} {
    variable i_lo
    variable i_hi
    if {![string is double -strict $current] || $current <= 0} {
        error "lmonmc: current '$current' is not a positive number"
    }
    if {$current < $i_lo} { return 01 }
    if {$current > $i_hi} { return 10 }
    return 00
}

# Mean and sample standard deviation
proc lmonmc::spread {values} {
    set count [llength $values]
    if {$count < 2} {
        error "lmonmc: $count values give no spread"
    }
    set sum 0.0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "lmonmc: '$value' is not a number"
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    list $mean [expr {sqrt($squares / ($count - 1))}]
}

# Share of misbinned dies in each current range. dies are {{current model_bin true_bin} ...},
# edges the range limits in A, rising. Returns {{low high count misbinned} ...}, with the
# ranges below the first and above the last edge included.
proc lmonmc::table {dies edges} {
    set previous {}
    foreach edge $edges {
        if {$previous ne {} && $edge <= $previous} {
            error "lmonmc: range edges are not rising"
        }
        set previous $edge
    }
    set limits [concat 0 $edges Inf]
    set rows {}
    for {set k 0} {$k < [llength $limits] - 1} {incr k} {
        set count($k) 0
        set wrong($k) 0
    }
    foreach die $dies {
        if {[llength $die] != 3} {
            error "lmonmc: die '$die' does not hold current and two bins"
        }
        lassign $die current model truth
        if {![string is double -strict $current]} {
            error "lmonmc: current '$current' is not a number"
        }
        for {set k 0} {$k < [llength $limits] - 1} {incr k} {
            set high [lindex $limits [expr {$k + 1}]]
            if {$high eq "Inf" || $current < $high} break
        }
        incr count($k)
        if {$model ne $truth} { incr wrong($k) }
    }
    for {set k 0} {$k < [llength $limits] - 1} {incr k} {
        lappend rows [list [lindex $limits $k] [lindex $limits [expr {$k + 1}]] $count($k) $wrong($k)]
    }
    return $rows
}

# Share of misbinned dies by distance from one threshold, in percent of its current. dies are
# {{current model_bin true_bin} ...}, edges the distance limits in percent, rising; dies outside
# the first and last edge are left out. Returns {{low high count misbinned} ...}.
proc lmonmc::distance_table {dies threshold edges} {
    if {![string is double -strict $threshold] || $threshold <= 0} {
        error "lmonmc: threshold '$threshold' is not a positive number"
    }
    if {[llength $edges] < 2} {
        error "lmonmc: distance table needs two edges or more"
    }
    set currents {}
    foreach edge $edges {
        if {![string is double -strict $edge]} {
            error "lmonmc: distance edge '$edge' is not a number"
        }
        lappend currents [expr {$threshold * (1.0 + $edge / 100.0)}]
    }
    set rows {}
    foreach row [lrange [table $dies $currents] 1 end-1] low [lrange $edges 0 end-1] high [lrange $edges 1 end] {
        lappend rows [list $low $high [lindex $row 2] [lindex $row 3]]
    }
    return $rows
}
