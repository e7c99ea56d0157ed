#!/usr/bin/env tclsh
# Wake trials of array_rw at one corner, outside CI: rdy falls in 0.1 ns steps across a write
# pulse, and the corner's section of doc/wake_access.md is rewritten from the results.
#
#   tclsh gen/wake_access.tcl CORNER ?OUT? ?JOBS?
#
# The trials run in chunks, one signoff sim each, JOBS at a time. A chunk whose run log is
# already complete in OUT is read again rather than rerun.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

lassign $argv corner out jobs
if {$corner eq ""} {
    puts stderr "usage: tclsh gen/wake_access.tcl CORNER ?OUT? ?JOBS?"
    exit 2
}
if {$out eq ""} { set out [file join $root build wake_access] }
if {$jobs eq ""} { set jobs 3 }
set out [file normalize $out]

# first fall (ns after the write's clock edge), last fall, trials a chunk
set first -2.0
set last 8.5
set chunk 15
set config signoff/array.toml
set document doc/wake_access.md

# corner's temperature and supply from the configuration
proc corner_point {config corner} {
    set text [read [set f [open $config]]]
    close $f
    foreach block [lrange [split [string map {"\[\[corner\]\]" \x01} $text] \x01] 1 end] {
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> name] || $name ne $corner} continue
        regexp -line {^temp\s*=\s*(\S+)} $block -> temp
        regexp -line {^vdd\s*=\s*(\S+)} $block -> vdd
        return [list $temp $vdd]
    }
    error "no corner $corner in $config"
}
lassign [corner_point $config $corner] temp vdd

# chunks as {name first trials}
set total [expr {round(($last - $first) / 0.1) + 1}]
set chunks {}
for {set start 0} {$start < $total} {incr start $chunk} {
    set count [expr {min($chunk, $total - $start)}]
    set from [format %.1f [expr {$first + 0.1 * $start}]]
    lappend chunks [format %s_%02d $corner [expr {$start / $chunk}]] $from $count
}

proc run_log {folder} {
    lindex [glob -nocomplain [file join $folder spec array_rw * run.log]] 0
}

proc finished {folder} {
    set log [run_log $folder]
    if {$log eq ""} { return 0 }
    set f [open $log]
    set text [read $f]
    close $f
    return [regexp {wake_neither = } $text]
}

# run the chunks not yet done, at most $jobs at once
file mkdir $out
set waiting {}
foreach {name from count} $chunks {
    if {![finished [file join $out $name]]} { lappend waiting $name $from $count }
}
set running {}
while {[llength $waiting] || [llength $running]} {
    while {[llength $waiting] && [llength $running] < $jobs} {
        set waiting [lassign $waiting name from count]
        file delete -force [file join $out $name] [file join $out $name.rc]
        set command [list signoff sim $config array_rw --corner $corner --at temp=$temp --at vdd=$vdd \
            --at wake_trials=$count --at wake_first=$from --samples 0 --out [file join $out $name]]
        exec sh -c "[join $command] > [file join $out $name.log] 2>&1; echo \$? > [file join $out $name.rc]" &
        lappend running $name
        puts "started $name: $count trials from $from ns"
    }
    after 10000
    foreach name $running {
        if {[file exists [file join $out $name.rc]]} {
            set running [lsearch -all -inline -not -exact $running $name]
            puts "finished $name"
        }
    }
}

# trials, in order of the fall time
set rows {}
foreach {name from count} $chunks {
    set log [run_log [file join $out $name]]
    if {![finished [file join $out $name]]} {
        puts stderr "wake_access: $name did not finish, see [file join $out $name.log]"
        exit 1
    }
    set f [open $log]
    foreach line [split [read $f] \n] {
        if {[regexp {^wake trial (\d+): rdy (\S+) ns after clk, wen (\S+) ns, wl0 (\S+) ns, word (\S+), (\w+)} \
                $line -> trial rdy wen wl word result]} {
            lappend rows [list $rdy $wen $wl $word $result]
        }
    }
    close $f
}
if {[llength $rows] != $total} {
    puts stderr "wake_access: [llength $rows] trials read, $total expected"
    exit 1
}

# Steps with the same result and the same state of the pulse make one row of the table
set groups {}
foreach row $rows {
    lassign $row rdy wen wl word result
    set key [list $result [expr {$wen > 0}]]
    if {[llength $groups] && [lindex $groups end 0] eq $key} {
        lset groups end 2 $rdy
        lset groups end 3 [expr {min([lindex $groups end 3], $wen)}]
        lset groups end 4 [expr {max([lindex $groups end 4], $wen)}]
        lset groups end 5 [expr {min([lindex $groups end 5], $wl)}]
        lset groups end 6 [expr {max([lindex $groups end 6], $wl)}]
        lset groups end 7 [expr {[lindex $groups end 7] + 1}]
    } else {
        lappend groups [list $key $rdy $rdy $wen $wen $wl $wl 1 $word]
    }
}
proc span {low high} {
    set low [format %.2f $low]
    set high [format %.2f $high]
    if {$low eq $high} { return $low }
    return "$low to $high"
}
set counts [dict create old 0 new 0 neither 0]
foreach row $rows { dict incr counts [lindex $row 4] }

set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set section "<!-- corner $corner -->\n## $corner, $temp C, $vdd V\n\n"
append section "From `make wake-access CORNER=$corner` on $date: $total trials of array_rw on the extracted array, "
append section "rdy falling from $first to $last ns after the write's clock edge in 0.1 ns steps "
append section "(times below are measured at the array's pins). "
append section "[dict get $counts old] read back old, [dict get $counts new] new and [dict get $counts neither] neither.\n\n"
append section "| rdy after clk (ns) | trials | wen pulse (ns) | wordline pulse (ns) | word read back |\n"
append section "|---|---|---|---|---|\n"
foreach group $groups {
    lassign $group key rdy_from rdy_to wen_low wen_high wl_low wl_high count word
    lassign $key result pulse
    set wen [expr {$pulse ? [span $wen_low $wen_high] : "none"}]
    set wl [expr {$wl_high > 0 ? [span $wl_low $wl_high] : "none"}]
    if {$word >= 0} {
        set shown [format 0x%04X [expr {int($word)}]]
    } else {
        set shown "late wordline"
    }
    append section "| [span $rdy_from $rdy_to] | $count | $wen | $wl | $result ($shown) |\n"
}
append section "<!-- end $corner -->\n"

# rewrite this corner's section, keep the others
set header "<!-- Generated by gen/wake_access.tcl, one section a corner. Do not edit. -->\n"
append header "# Accesses at a wake\n\n"
append header "A wake pulls ready low at once, and ready clears only the two synchroniser flops of the access control. "
append header "An access captured before that keeps its wordline and write pulses to the fall of clk, and no access is captured while ready is low. "
append header "Each trial writes word 0 with 0x5555 and then 0xAAAA, so every bit flips, lets rdy fall during the second write, "
append header "offers a write of 0xFFFF on the next edge with rdy low, and reads the word back on the third edge after rdy returns. "
append header "Every word must read back as its old data (0x5555) or its new data (0xAAAA).\n\n"
set sections {}
if {[file exists $document]} {
    set f [open $document]
    set text [read $f]
    close $f
    foreach {whole name} [regexp -all -inline {<!-- corner (\w+) -->.*?<!-- end \1 -->\n} $text] {
        if {$name ne $corner} { dict set sections $name $whole }
    }
}
dict set sections $corner $section
set f [open $document w]
puts -nonewline $f $header
set order [concat {tt ss ff} [lsearch -all -inline -not -regexp [lsort [dict keys $sections]] {^(tt|ss|ff)$}]]
foreach name $order {
    if {![dict exists $sections $name]} continue
    puts -nonewline $f "[dict get $sections $name]\n"
}
close $f
puts "wrote $document: [dict get $counts old] old, [dict get $counts new] new, [dict get $counts neither] neither"
exit [expr {[dict get $counts neither] > 0}]
