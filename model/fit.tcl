# Parsers, fits and comparison of the lmon_core model bench

package require Tcl 8.6

namespace eval lmonfit {
    variable boltzmann_over_charge 8.617333e-5
}

proc lmonfit::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        error "lmonfit: $what is not a number ('$value')"
    }
    return $value
}

# Last value printed as 'name = number' in a simulator or testbench log
proc lmonfit::figure {text name} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)" $line -> value]} {
            set found $value
        }
    }
    if {$found eq {}} {
        error "lmonfit: no '$name = ...' line"
    }
    number $found $name
}

# Columns of a wrdata file written with wr_singlescale and wr_vecnames: the header names the
# vectors, every later line holds one number for each.
proc lmonfit::table {path names} {
    if {![file exists $path]} {
        error "lmonfit: table $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines [lsearch -all -inline -not -regexp [split $text \n] {^\s*$}]
    if {[llength $lines] < 3} {
        error "lmonfit: table $path has no data"
    }
    set header [string tolower [lindex $lines 0]]
    set columns {}
    foreach name $names {
        set index [lsearch -exact $header [string tolower $name]]
        if {$index < 0} {
            error "lmonfit: table $path has no column $name"
        }
        lappend columns $index
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $header]} {
            error "lmonfit: table $path has a short or long line: '$line'"
        }
        set row {}
        foreach index $columns name $names {
            lappend row [number [lindex $line $index] "$name in $path"]
        }
        lappend rows $row
    }
    return $rows
}

# Linear interpolation in points {{x y} ...} sorted by x
proc lmonfit::interpolate {points x} {
    set first [lindex $points 0 0]
    set last [lindex $points end 0]
    if {$x < $first || $x > $last} {
        error "lmonfit: $x lies outside the table ($first to $last)"
    }
    foreach point [lrange $points 0 end-1] next [lrange $points 1 end] {
        lassign $point x0 y0
        lassign $next x1 y1
        if {$x >= $x0 && $x <= $x1} {
            if {$x1 == $x0} { return $y0 }
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    error "lmonfit: table is not sorted"
}

# Constant current that charges a capacitor from 0 to vend in the same time as the measured
# I(V) of a mirror output: vend / integral of dV / I(V). points are {{v i} ...} sorted by v.
proc lmonfit::effective_current {points vend} {
    if {$vend <= 0} {
        error "lmonfit: end voltage $vend is not positive"
    }
    if {[lindex $points 0 0] > 0} {
        error "lmonfit: output sweep starts above 0 V"
    }
    set integral 0.0
    set previous {}
    foreach point $points {
        lassign $point v i
        if {$i <= 0} {
            error "lmonfit: output current $i at $v V is not positive"
        }
        if {$previous ne {}} {
            lassign $previous v0 i0
            if {$v <= $v0} {
                error "lmonfit: output sweep is not rising at $v V"
            }
            if {$v0 >= $vend} break
            set v1 $v
            set i1 $i
            if {$v > $vend} {
                set i1 [expr {$i0 + ($i - $i0) * ($vend - $v0) / ($v - $v0)}]
                set v1 $vend
            }
            set integral [expr {$integral + 0.5 * ($v1 - $v0) * (1.0 / $i0 + 1.0 / $i1)}]
        }
        set previous $point
    }
    if {[lindex $points end 0] < $vend} {
        error "lmonfit: output sweep ends below $vend V"
    }
    expr {$vend / $integral}
}

# Lowest voltage at which the output current has fallen to fraction of its value at 0 V
proc lmonfit::headroom {points fraction} {
    set start [lindex $points 0 1]
    if {$start <= 0} {
        error "lmonfit: output current at the start of the sweep is not positive"
    }
    set previous {}
    foreach point $points {
        lassign $point v i
        if {$i < $fraction * $start} {
            if {$previous eq {}} { return $v }
            lassign $previous v0 i0
            set level [expr {$fraction * $start}]
            return [expr {$v0 + ($v - $v0) * ($i0 - $level) / ($i0 - $i)}]
        }
        set previous $point
    }
    error "lmonfit: output current never falls to [expr {$fraction * 100}] % in the sweep"
}

# Least squares: rows of regressors, one right-hand side each; returns the coefficients
proc lmonfit::least_squares {rows rhs} {
    set size [llength [lindex $rows 0]]
    if {[llength $rows] != [llength $rhs] || [llength $rows] < $size + 1} {
        error "lmonfit: [llength $rows] rows for $size unknowns"
    }
    set matrix {}
    for {set r 0} {$r < $size} {incr r} {
        set line {}
        for {set c 0} {$c <= $size} {incr c} { lappend line 0.0 }
        lappend matrix $line
    }
    foreach row $rows y $rhs {
        for {set r 0} {$r < $size} {incr r} {
            for {set c 0} {$c < $size} {incr c} {
                lset matrix $r $c [expr {[lindex $matrix $r $c] + [lindex $row $r] * [lindex $row $c]}]
            }
            lset matrix $r $size [expr {[lindex $matrix $r $size] + [lindex $row $r] * $y}]
        }
    }
    set norm 0.0
    for {set r 0} {$r < $size} {incr r} {
        set norm [expr {max($norm, abs([lindex $matrix $r $r]))}]
    }
    for {set col 0} {$col < $size} {incr col} {
        set pivot $col
        for {set r [expr {$col + 1}]} {$r < $size} {incr r} {
            if {abs([lindex $matrix $r $col]) > abs([lindex $matrix $pivot $col])} { set pivot $r }
        }
        set scale [lindex $matrix $pivot $col]
        if {abs($scale) <= 1e-12 * $norm} {
            error "lmonfit: the data do not determine every coefficient"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $col]
        lset matrix $col $swap
        for {set r 0} {$r < $size} {incr r} {
            if {$r == $col} continue
            set factor [expr {[lindex $matrix $r $col] / $scale}]
            for {set c $col} {$c <= $size} {incr c} {
                lset matrix $r $c [expr {[lindex $matrix $r $c] - $factor * [lindex $matrix $col $c]}]
            }
        }
    }
    set result {}
    for {set r 0} {$r < $size} {incr r} {
        lappend result [expr {[lindex $matrix $r $size] / [lindex $matrix $r $r]}]
    }
    return $result
}

# Weak-inversion fit of the replica: points {{temp_c vgs vds current} ...} and the current that
# defines vt0. The model is vgs = vt0 + vt_tc*(T - 27) - dibl*vds + n*(kT/q)*ln(I / i_vt), with
# the points outside i_min to i_max left out. Returns a dict with the four coefficients and the
# worst error of the fitted current over the points used, in %.
proc lmonfit::replica {points i_vt {i_min 1e-9} {i_max 1e-6}} {
    variable boltzmann_over_charge
    set rows {}
    set rhs {}
    set used {}
    foreach point $points {
        if {[llength $point] != 4} {
            error "lmonfit: replica point '$point' does not hold four values"
        }
        lassign $point t vgs vds current
        foreach value $point { number $value "replica point" }
        if {$current < $i_min || $current > $i_max} continue
        set thermal [expr {$boltzmann_over_charge * ($t + 273.15)}]
        lappend rows [list 1.0 [expr {$t - 27.0}] [expr {-$vds}] [expr {$thermal * log($current / $i_vt)}]]
        lappend rhs $vgs
        lappend used [list $thermal $vgs $current]
    }
    if {[llength $rows] < 8} {
        error "lmonfit: only [llength $rows] replica points between $i_min and $i_max A"
    }
    lassign [least_squares $rows $rhs] vt0 vt_tc dibl n_slope
    if {$n_slope <= 0} {
        error "lmonfit: replica current does not rise with its gate voltage"
    }
    set worst 0.0
    foreach row $rows point $used {
        lassign $row one dt minus_vds
        lassign $point thermal vgs current
        set vt [expr {$vt0 + $vt_tc * $dt + $dibl * $minus_vds}]
        set model [expr {$i_vt * exp(($vgs - $vt) / ($n_slope * $thermal))}]
        set worst [expr {max($worst, abs($model / $current - 1.0) * 100.0)}]
    }
    dict create vt0 $vt0 vt_tc $vt_tc dibl $dibl n_slope $n_slope residual_pct $worst
}

# Mirror diode voltage against the decade of its current, x = log10(I / 100 nA), as a quadratic
# (the long diode runs from weak into moderate inversion over the range): points {{current vsg} ...};
# returns {vsg at 100 nA, V per decade, V per decade squared}
proc lmonfit::diode {points {i_min 1e-9} {i_max 1e-6}} {
    set rows {}
    set rhs {}
    foreach point $points {
        if {[llength $point] != 2} {
            error "lmonfit: diode point '$point' is not a pair"
        }
        lassign $point current vsg
        number $current "diode current"
        number $vsg "diode voltage"
        if {$current < $i_min || $current > $i_max} continue
        set x [expr {log10($current / 100e-9)}]
        lappend rows [list 1.0 $x [expr {$x * $x}]]
        lappend rhs $vsg
    }
    if {[llength $rows] < 6} {
        error "lmonfit: only [llength $rows] diode points between $i_min and $i_max A"
    }
    least_squares $rows $rhs
}

# Decisions {{dv q} ...} of one comparator from the offset deck's 'OFS side instance dv q' lines
proc lmonfit::decisions {text side instance} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^OFS\s+(\S+)\s+(\S+)\s+(.*)$} $line -> s k rest]} {
            if {$s ne $side || $k ne $instance} continue
            if {[llength $rest] != 2} {
                error "lmonfit: garbled decision line '$line'"
            }
            lappend result [list [number [lindex $rest 0] "input difference"] [lindex $rest 1]]
        }
    }
    if {[llength $result] == 0} {
        error "lmonfit: no decisions of $side comparator $instance"
    }
    return $result
}

# Input difference at which a comparator's decision turns from 0 to 1: decisions are
# {{dv q} ...} in any order, q 0 or 1. Every 0 must lie below every 1.
proc lmonfit::flip {decisions} {
    set below {}
    set above {}
    foreach decision $decisions {
        if {[llength $decision] != 2} {
            error "lmonfit: decision '$decision' is not a pair"
        }
        lassign $decision dv q
        number $dv "input difference"
        if {$q eq "0"} {
            if {$below eq {} || $dv > $below} { set below $dv }
        } elseif {$q eq "1"} {
            if {$above eq {} || $dv < $above} { set above $dv }
        } else {
            error "lmonfit: decision '$q' is neither 0 nor 1"
        }
    }
    if {$below eq {} || $above eq {}} {
        error "lmonfit: no change of decision over the inputs tried"
    }
    foreach decision $decisions {
        lassign $decision dv q
        if {($q eq "0" && $dv > $above) || ($q eq "1" && $dv < $below)} {
            error "lmonfit: decisions are not monotonic about $dv V"
        }
    }
    if {$above < $below} {
        error "lmonfit: decisions are not monotonic"
    }
    expr {($below + $above) / 2.0}
}

# Larger gap of the two thresholds, in % of the transistors' trip current
proc lmonfit::trip_error {model_lo model_hi transistor_lo transistor_hi} {
    foreach value [list $model_lo $model_hi $transistor_lo $transistor_hi] {
        number $value "trip current"
        if {$value <= 0} {
            error "lmonfit: trip current $value is not positive"
        }
    }
    set lo [expr {abs($model_lo - $transistor_lo) / $transistor_lo * 100.0}]
    set hi [expr {abs($model_hi - $transistor_hi) / $transistor_hi * 100.0}]
    expr {max($lo, $hi)}
}

# Model parameters from the block figures. blocks is a dict with
#   c_rep1 c_rep3 c_ref3 c_ref1      node capacitances in F
#   i_ref i_ref_shunt                bench reference and the shunt's share at the diode, in A
#   lo_rep lo_rep1 lo_ref3           replica current and {{v i} ...} of rep1 and ref3 at I_LO
#   hi_rep hi_rep3 hi_ref1           the same for rep3 and ref1 at I_HI
#   t_integrate                      integration time in s
# Each gain is taken over the ramp that its output makes up to the trip, so two passes settle the
# end voltages.
proc lmonfit::gains {blocks} {
    dict with blocks {}
    set i_diode [expr {$i_ref + $i_ref_shunt}]
    set gain_ref3 1.0
    set gain_ref1 1.0
    for {set pass 0} {$pass < 3} {incr pass} {
        set vend_lo [expr {$gain_ref3 * $i_diode * $t_integrate / $c_ref3}]
        set vend_hi [expr {$gain_ref1 * $i_diode * $t_integrate / $c_ref1}]
        set gain_ref3 [expr {[effective_current $lo_ref3 $vend_lo] / $i_diode}]
        set gain_ref1 [expr {[effective_current $hi_ref1 $vend_hi] / $i_diode}]
    }
    set gain_rep1 [expr {[effective_current $lo_rep1 $vend_lo] / $lo_rep}]
    set gain_rep3 [expr {[effective_current $hi_rep3 $vend_hi] / $hi_rep}]
    dict create gain_rep1 $gain_rep1 gain_rep3 $gain_rep3 gain_ref3 $gain_ref3 gain_ref1 $gain_ref1 \
        vend_lo $vend_lo vend_hi $vend_hi
}

# Trip currents of the model's equations, for a check of the testbench's own search
proc lmonfit::trips {parameters t_integrate i_ref} {
    dict with parameters {}
    set i_diode [expr {$i_ref + $i_ref_shunt}]
    foreach node {rep1 rep3 ref3 ref1} {
        if {![info exists v_start_$node]} { set v_start_$node 0.0 }
    }
    set lo [expr {$c_rep1 / ($gain_rep1 * $t_integrate)
                  * ($gain_ref3 * $i_diode * $t_integrate / $c_ref3 + $v_start_ref3 - $v_start_rep1 + $vos_lo)}]
    set hi [expr {$c_rep3 / ($gain_rep3 * $t_integrate)
                  * ($gain_ref1 * $i_diode * $t_integrate / $c_ref1 + $v_start_ref1 - $v_start_rep3 + $vos_hi)}]
    list $lo $hi
}

# Plusargs of the model from a dict of parameters
proc lmonfit::plusargs {parameters} {
    set result {}
    foreach name [lsort [dict keys $parameters]] {
        lappend result +$name=[format %.9g [dict get $parameters $name]]
    }
    return $result
}
