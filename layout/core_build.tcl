# Bitcell, core and row decoder, written as one GDS each
#
# Run by make core-layout in Magic with the sky130A tech, from the folder that receives the GDS.

namespace eval mem {
    variable here [file dirname [file normalize [info script]]]
}
source [file join $mem::here draw.tcl]
foreach file {array_plan bitcell core rowdec} {
    source [file join $mem::here $file.tcl]
}

mem::core
mem::rowdec
foreach cell {bitcell core rowdec} {
    load $cell
    gds write $cell.gds
}
quit -noprompt
