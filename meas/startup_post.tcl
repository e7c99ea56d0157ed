#!/usr/bin/env tclsh
# Figures of one start-up run, from the run.log in $SIGNOFF_DIR (or the file given)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas startup.tcl]
source [file join $root meas post.tcl]

post::main startup_post $argv startup::figures
