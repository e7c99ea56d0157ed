#!/usr/bin/env tclsh
# Figures of one whole-macro run, from the run.log in $SIGNOFF_DIR (or the file given)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas top.tcl]

if {[llength $argv] == 1} {
    set path [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set path [file join $env(SIGNOFF_DIR) run.log]
} else {
    puts stderr "usage: top_post.tcl RUN_LOG (or set SIGNOFF_DIR)"
    exit 2
}

if {[catch {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures [top::figures [top::parse_log $text]]
} message]} {
    puts stderr "top_post: $message"
    exit 1
}

dict for {name value} $figures {
    puts "$name = $value"
}
