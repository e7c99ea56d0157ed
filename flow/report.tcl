# Readers of the flow's reports: slack tables, router and antenna counts, applied derates

namespace eval flowreport {}

# Worst slack of an OpenSTA "report_checks -format end" report. kind is max (setup, recovery,
# gating, max_delay) or min (hold, removal, min_delay). Every table of that kind counts.
proc flowreport::worst_slack {text kind} {
    set header [dict get {max max_delay/setup min min_delay/hold} $kind]
    set worst {}
    set section none
    set rows 0
    foreach line [split $text \n] {
        set line [string trimright $line]

        # table header
        if {[regexp {^(\S+) group (.+)$} $line -> check group]} {
            set section [expr {$check eq $header ? "wanted" : "other"}]
            continue
        }
        if {$line eq "" || [regexp {^-+$} $line] || [regexp {^\s+Required\s+Actual$} $line]
                || [regexp {^Endpoint\s+Delay\s+Delay\s+Slack$} $line]} {
            continue
        }
        if {[string match "No paths found*" $line]} {
            error "no paths in the $kind report"
        }

        # endpoint row
        set number {(-?\d+(?:\.\d+)?)}
        if {![regexp "^(\\S.*\\S)\\s+$number\\s+$number\\s+$number \\((MET|VIOLATED)\\)\$" \
                $line -> endpoint required actual slack status]} {
            error "unreadable line in the $kind report: $line"
        }
        if {$section eq "none"} {
            error "endpoint before any table header in the $kind report: $line"
        }
        if {($slack < 0) != ($status eq "VIOLATED")} {
            error "slack $slack marked $status in the $kind report"
        }
        if {$section ne "wanted"} {
            continue
        }
        incr rows
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    if {$rows == 0} {
        error "no $header table in the $kind report"
    }
    return $worst
}

# One integer metric of an ORFS metrics file (JSON, one key a line)
proc flowreport::metric {text key} {
    set pattern "\"[string map {: \\:} $key]\"\\s*:\\s*(\\S+?)\\s*,?\\s*\$"
    set values {}
    foreach line [split $text \n] {
        if {[regexp $pattern [string trim $line] -> value]} {
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        error "metric $key found [llength $values] times"
    }
    set value [lindex $values 0]
    if {![string is entier -strict $value] || $value < 0} {
        error "metric $key is not a count: $value"
    }
    return $value
}

# Violation markers of the detailed router's DRC report (empty when the route is clean)
proc flowreport::drc_markers {text} {
    set count 0
    foreach line [split $text \n] {
        if {[regexp {^\s*violation type:} $line]} {
            incr count
        }
    }
    if {$count == 0 && [string trim $text] ne ""} {
        error "DRC report holds text but no violation"
    }
    return $count
}

# Antenna violations from the log of check_antennas: the larger of nets and pins
proc flowreport::antenna_violations {text} {
    set nets [regexp -all -inline {\[INFO ANT-0002\] Found (\d+) net violations\.} $text]
    set pins [regexp -all -inline {\[INFO ANT-0001\] Found (\d+) pin violations\.} $text]
    if {[llength $nets] != 2 || [llength $pins] != 2} {
        error "antenna check: expected one net and one pin count"
    }
    return [expr {max([lindex $nets 1], [lindex $pins 1])}]
}

# Count that the timing session prints as "unrouted_nets N"
proc flowreport::unrouted_nets {text} {
    set found [regexp -all -inline -line {^unrouted_nets (\d+)$} $text]
    if {[llength $found] != 2} {
        error "unrouted net count missing or repeated"
    }
    return [lindex $found 1]
}

# Lines that check_setup printed between its markers; an empty list is a clean setup
proc flowreport::setup_issues {text} {
    if {![regexp {check_setup begin\n(.*?)check_setup end} $text -> body]} {
        error "check_setup markers missing"
    }
    set issues {}
    foreach line [split $body \n] {
        if {[string trim $line] ne ""} {
            lappend issues [string trim $line]
        }
    }
    return $issues
}

# Least on-chip variation derate, in percent, of the set_timing_derate lines that write_sdc
# gives back. Cell and net delays must both be derated early and late, on rising and falling
# edges of clock and data paths. A line that names objects may only lower the figure.
proc flowreport::derate_pct {text} {
    set slots [dict create]
    set least {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match "set_timing_derate *" $line]} {
            continue
        }
        if {![regexp {^set_timing_derate\s+([^\[]*?)\s*(\[.*\])?$} $line -> options objects]} {
            error "unreadable derate: $line"
        }
        set types {}
        set timings {}
        set edges {}
        set paths {}
        set factor {}
        foreach word [regexp -all -inline {\S+} $options] {
            switch -- $word {
                -cell_delay { lappend types cell }
                -net_delay  { lappend types net }
                -cell_check { lappend types check }
                -early - -late { lappend timings [string range $word 1 end] }
                -rise - -fall  { lappend edges [string range $word 1 end] }
                -clock - -data { lappend paths [string range $word 1 end] }
                default {
                    if {$factor ne "" || ![string is double -strict $word]} {
                        error "unreadable derate: $line"
                    }
                    set factor $word
                }
            }
        }
        if {$factor eq "" || $factor <= 0} {
            error "derate without a factor: $line"
        }
        if {$types eq ""} { set types {cell net check} }
        if {$timings eq ""} { set timings {early late} }
        if {$edges eq ""} { set edges {rise fall} }
        if {$paths eq ""} { set paths {clock data} }
        foreach timing $timings {
            set percent [expr {$timing eq "early" ? 100.0 * (1.0 - $factor) : 100.0 * ($factor - 1.0)}]
            if {$objects ne ""} {
                if {("cell" in $types || "net" in $types) && ($least eq "" || $percent < $least)} {
                    set least $percent
                }
                continue
            }
            foreach type $types {
                foreach edge $edges {
                    foreach path $paths {
                        dict set slots "$type $timing $edge $path" $percent
                    }
                }
            }
        }
    }
    foreach type {cell net} {
        foreach timing {early late} {
            foreach edge {rise fall} {
                foreach path {clock data} {
                    if {![dict exists $slots "$type $timing $edge $path"]} {
                        error "no $timing derate on $type delays ($edge, $path)"
                    }
                    set percent [dict get $slots "$type $timing $edge $path"]
                    if {$least eq "" || $percent < $least} {
                        set least $percent
                    }
                }
            }
        }
    }
    return [expr {round($least * 100.0) / 100.0}]
}
