# Gate-level Verilog of kit cells to a SPICE subcircuit, pins in the kit's own order

namespace eval netlist {
    variable supplies {VPWR vdd VPB vdd VGND vss VNB vss}
    variable tokens {}
    variable index 0
}

# Pin order and text of every subcircuit in the kit's SPICE library
proc netlist::read_kit {text} {
    set cells [dict create]
    set name {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> cell pins]} {
            set name $cell
            set body [list $line]
            set pins [regexp -all -inline {\S+} $pins]
            continue
        }
        if {$name eq ""} {
            continue
        }
        lappend body $line
        if {[regexp -nocase {^\.ends\M} $line]} {
            dict set cells $name [dict create pins $pins text [join $body \n]]
            set name {}
        }
    }
    if {[dict size $cells] == 0} {
        error "no subcircuit in the kit library"
    }
    return $cells
}

# Verilog tokens: escaped and plain names, one-bit constants, numbers, punctuation
proc netlist::tokenize {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\(\*.*?\*\)} $text " " text
    regsub -all -line {//.*$} $text " " text
    set tokens {}
    set position 0
    set length [string length $text]
    while {$position < $length} {
        if {[regexp -start $position {\A\s+} $text space]} {
            incr position [string length $space]
            continue
        }
        if {[regexp -start $position {\A\\(\S+)} $text whole name]
                || [regexp -start $position {\A([A-Za-z_][A-Za-z0-9_$]*)} $text whole name]} {
            lappend tokens [list name $name]
        } elseif {[regexp -start $position {\A1'[bB]([01])} $text whole name]} {
            lappend tokens [list constant $name]
        } elseif {[regexp -start $position {\A(\d+)(?![\d'])} $text whole name]} {
            lappend tokens [list number $name]
        } elseif {[regexp -start $position {\A([();,.\[\]:=])} $text whole name]} {
            lappend tokens [list mark $name]
        } else {
            error "unreadable text near: [string range $text $position [expr {$position + 40}]]"
        }
        incr position [string length $whole]
    }
    return $tokens
}

# token stream
proc netlist::peek {} {
    variable tokens
    variable index
    return [lindex $tokens $index 1]
}

proc netlist::take {{kind {}}} {
    variable tokens
    variable index
    if {$index >= [llength $tokens]} {
        error "netlist ends early"
    }
    lassign [lindex $tokens $index] got value
    if {$kind ne "" && $got ne $kind} {
        error "expected a $kind, found \"$value\""
    }
    incr index
    return $value
}

proc netlist::expect {mark} {
    set got [take]
    if {$got ne $mark} {
        error "expected \"$mark\", found \"$got\""
    }
}

# one bit: a name, a name with an index, a constant, or nothing
proc netlist::take_bit {} {
    variable tokens
    variable index
    lassign [lindex $tokens $index] kind value
    switch -- $kind {
        constant {
            incr index
            return [list constant $value]
        }
        name {
            incr index
            if {[peek] eq "\["} {
                take
                append value "\[[take number]\]"
                expect "\]"
            }
            return [list net $value]
        }
    }
    return {}
}

# SPICE node of a Verilog net: brackets dropped, other marks to underscores, lower case
proc netlist::node {name} {
    regsub -all {\[(\d+)\]} $name {\1} node
    regsub -all {[^A-Za-z0-9_]} $node _ node
    return [string tolower $node]
}

# group of joined nets
proc netlist::root {bit group} {
    while {[dict exists $group $bit]} {
        set bit [dict get $group $bit]
    }
    return $bit
}

# node of a bit, held by exactly one net
proc netlist::claim {bit owners_name} {
    upvar 1 $owners_name owners
    if {[lindex $bit 0] eq "constant"} {
        return [expr {[lindex $bit 1] ? "vdd" : "vss"}]
    }
    set net [lindex $bit 1]
    set node [node $net]
    if {[dict exists $owners $node] && [dict get $owners $node] ne $net} {
        error "nets [dict get $owners $node] and $net both become node $node"
    }
    dict set owners $node $net
    return $node
}

# Converts one flat module. Returns a dict: name, ports (SPICE order, vdd and vss last),
# cells (kit cells used) and subckt (the SPICE text). With pin_cap, every net gets a capacitor
# to vss of that many farads for each cell pin on it.
proc netlist::convert {verilog kit {pin_cap 0}} {
    variable supplies
    variable tokens [tokenize $verilog]
    variable index 0

    # header
    if {[take] ne "module"} {
        error "netlist does not begin with a module"
    }
    set module [take name]
    set port_names {}
    expect "("
    while {[peek] ne ")"} {
        lappend port_names [take name]
        if {[peek] eq ","} {
            take
        }
    }
    expect ")"
    expect ";"

    # body
    set ranges [dict create]
    set directions [dict create]
    set instances {}
    set aliases {}
    while {[set word [take]] ne "endmodule"} {
        switch -- $word {
            input - output - wire {
                set range {}
                if {[peek] eq "\["} {
                    take
                    set msb [take number]
                    expect ":"
                    set range [list $msb [take number]]
                    expect "\]"
                }
                while {1} {
                    set name [take name]
                    if {$word ne "wire"} {
                        dict set directions $name $word
                    }
                    if {$range ne ""} {
                        dict set ranges $name $range
                    }
                    if {[peek] ne ","} {
                        break
                    }
                    take
                }
                expect ";"
            }
            inout {
                error "inout ports are not converted"
            }
            assign {
                set left [take_bit]
                expect "="
                set right [take_bit]
                expect ";"
                if {[lindex $left 0] ne "net" || $right eq ""} {
                    error "unreadable assign in $module"
                }
                lappend aliases [list [lindex $left 1] $right]
            }
            default {
                set cell $word
                set instance [take name]
                if {![dict exists $kit $cell]} {
                    error "cell $cell of $instance is not in the kit"
                }
                set pins [dict create]
                expect "("
                while {[peek] ne ")"} {
                    expect "."
                    set pin [take name]
                    expect "("
                    set bit [take_bit]
                    expect ")"
                    if {[dict exists $pins $pin]} {
                        error "pin $pin of $instance connected twice"
                    }
                    dict set pins $pin $bit
                    if {[peek] eq ","} {
                        take
                    }
                }
                expect ")"
                expect ";"
                lappend instances [list $instance $cell $pins]
            }
        }
    }
    if {$index != [llength $tokens]} {
        error "text after endmodule"
    }

    # ports, buses from the first index declared to the last
    set ports {}
    foreach name $port_names {
        if {![dict exists $directions $name]} {
            error "port $name has no direction"
        }
        if {![dict exists $ranges $name]} {
            lappend ports $name
            continue
        }
        lassign [dict get $ranges $name] first last
        set step [expr {$first >= $last ? -1 : 1}]
        for {set bit $first} {1} {incr bit $step} {
            lappend ports "$name\[$bit\]"
            if {$bit == $last} {
                break
            }
        }
    }

    # Assigns join nets into groups. A group takes the node of its port or of its rail, or
    # else of its last net.
    set group [dict create]
    foreach alias $aliases {
        lassign $alias left right
        set a [root [list net $left] $group]
        set b [root $right $group]
        if {$a eq $b} {
            continue
        }
        set a_fixed [expr {[lindex $a 0] eq "constant" || [lindex $a 1] in $ports}]
        set b_fixed [expr {[lindex $b 0] eq "constant" || [lindex $b 1] in $ports}]
        if {$a_fixed && $b_fixed} {
            error "assign joins [lindex $a 1] and [lindex $b 1], which both keep their node"
        }
        if {$a_fixed} {
            dict set group $b $a
        } else {
            dict set group $a $b
        }
    }

    set owners [dict create vdd {} vss {}]
    set port_nodes {}
    foreach port $ports {
        lappend port_nodes [claim [list net $port] owners]
    }
    set lines [list ".subckt $module [join $port_nodes] vdd vss"]

    # instances
    set used {}
    set pin_count [dict create]
    foreach item $instances {
        lassign $item instance cell pins
        set kit_pins [dict get $kit $cell pins]
        foreach pin [dict keys $pins] {
            if {$pin ni $kit_pins} {
                error "$cell has no pin $pin ($instance)"
            }
        }
        set nodes {}
        foreach pin $kit_pins {
            if {[dict exists $supplies $pin]} {
                lappend nodes [dict get $supplies $pin]
            } elseif {![dict exists $pins $pin]} {
                error "pin $pin of $instance ($cell) is not connected"
            } elseif {[dict get $pins $pin] eq ""} {
                lappend nodes [claim [list net "$instance.$pin.open"] owners]
            } else {
                lappend nodes [claim [root [dict get $pins $pin] $group] owners]
            }
        }
        lappend lines "X[node $instance] [join $nodes] $cell"
        foreach node $nodes {
            dict incr pin_count $node
        }
        if {$cell ni $used} {
            lappend used $cell
        }
    }
    if {![string is double -strict $pin_cap] || $pin_cap < 0} {
        error "pin capacitance $pin_cap is not a capacitance"
    }
    if {$pin_cap > 0} {
        foreach node [lsort [dict keys $pin_count]] {
            if {$node ni {vdd vss}} {
                lappend lines "Cw_$node $node vss [format %.4g [expr {$pin_cap * [dict get $pin_count $node]}]]"
            }
        }
    }
    lappend lines ".ends $module"

    return [dict create name $module ports [concat $port_nodes vdd vss] \
        cells [lsort $used] subckt [join $lines \n]]
}

# Text of the listed kit subcircuits, for the deck
proc netlist::kit_text {kit cells} {
    set texts {}
    foreach cell $cells {
        if {![dict exists $kit $cell]} {
            error "cell $cell is not in the kit"
        }
        lappend texts [dict get $kit $cell text]
    }
    return [join $texts \n\n]
}
