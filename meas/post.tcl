# Runs a measurement on one run.log, the file given or the one in $SIGNOFF_DIR, and prints its
# figures as signoff reads them

namespace eval post {}

proc post::main {name argv command} {
    global env
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) run.log]
    } else {
        puts stderr "usage: $name.tcl RUN_LOG (or set SIGNOFF_DIR)"
        exit 2
    }

    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        set figures [{*}$command $text]
    } message]} {
        puts stderr "$name: $message"
        exit 1
    }

    dict for {figure value} $figures {
        puts "$figure = $value"
    }
}
