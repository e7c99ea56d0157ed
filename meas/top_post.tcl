#!/usr/bin/env tclsh
# Figures of one whole-macro run, from the run.log in $SIGNOFF_DIR (or the file given)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas top.tcl]
source [file join $root meas post.tcl]

post::main top_post $argv {apply {{text} { top::figures [top::parse_log $text] }}}
