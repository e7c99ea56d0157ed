# Tests of the netlist converter (benches/netlist_spice.tcl) and of the figures that
# benches/seq_power.tcl reads from its deck

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches seq_power.tcl]

proc case {name} {
    set channel [open [file join $::root tests cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

set kit_path [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set channel [open $kit_path]
set kit [netlist::read_kit [read $channel]]
close $channel

# kit library
test kit-pin-order {the kit's own pin order of a reset flop} -body {
    dict get $kit sky130_fd_sc_hd__dfrtp_1 pins
} -result {CLK D RESET_B VGND VNB VPB VPWR Q}

test kit-text {a kit subcircuit is copied whole} -body {
    set text [netlist::kit_text $kit sky130_fd_sc_hd__inv_1]
    list [lindex [split $text \n] 0] [regexp -all -line {^X\d+ } $text] [lindex [split $text \n] end]
} -result {{.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y} 2 .ends}

test kit-empty {a library without subcircuits fails} -body {
    netlist::read_kit "* nothing here\n"
} -returnCodes error -match glob -result {*no subcircuit*}

# conversion
test convert-known {a small netlist: bus, escaped names, assign, constant and open pins} -body {
    dict get [netlist::convert [case seq_power_small.v] $kit] subckt
} -result {.subckt small clk rst_n d q1 q0 done vdd vss
Xcount1__dff_pn0_ clk done rst_n vss vss vdd vdd count1 sky130_fd_sc_hd__dfrtp_1
X_1_ count1 vdd vss vss vdd vdd done sky130_fd_sc_hd__nand2_1
X_2_ d count1 vss vss vdd vdd _2__cout_open q0 sky130_fd_sc_hd__ha_1
X_3_ vss vss vdd vdd q1 _3__lo_open sky130_fd_sc_hd__conb_1
.ends small}

test convert-ports {ports in declared order, bus from its first index, rails last} -body {
    dict get [netlist::convert [case seq_power_small.v] $kit] ports
} -result {clk rst_n d q1 q0 done vdd vss}

test convert-cells {the kit cells used, once each} -body {
    dict get [netlist::convert [case seq_power_small.v] $kit] cells
} -result {sky130_fd_sc_hd__conb_1 sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__ha_1 sky130_fd_sc_hd__nand2_1}

test convert-pin-cap {one capacitor a net, scaled by its pins} -body {
    set lines [split [dict get [netlist::convert [case seq_power_small.v] $kit 1e-15] subckt] \n]
    lsearch -all -inline $lines Cw_*
} -result {{Cw__2__cout_open _2__cout_open vss 1e-15} {Cw__3__lo_open _3__lo_open vss 1e-15} {Cw_clk clk vss 1e-15} {Cw_count1 count1 vss 3e-15} {Cw_d d vss 1e-15} {Cw_done done vss 2e-15} {Cw_q0 q0 vss 1e-15} {Cw_q1 q1 vss 1e-15} {Cw_rst_n rst_n vss 1e-15}}

test convert-not-in-kit {a cell missing from the kit fails} -body {
    netlist::convert [case seq_power_nokit.v] $kit
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__nokit_1 of _0_ is not in the kit*}

test convert-garbled {a missing parenthesis fails} -body {
    netlist::convert [case seq_power_garbled.v] $kit
} -returnCodes error -match glob -result {*expected*}

test convert-stray-text {text the reader does not know fails} -body {
    netlist::convert [string map {"input a;" "input a; #5"} [case seq_power_nokit.v]] $kit
} -returnCodes error -match glob -result {*unreadable text*}

test convert-collision {two nets on one node name fail} -body {
    netlist::convert [case seq_power_collide.v] $kit
} -returnCodes error -match glob -result {*both become node n1*}

test convert-open-input {a kit pin left out of an instance fails} -body {
    netlist::convert [case seq_power_open_input.v] $kit
} -returnCodes error -match glob -result {*pin B of _0_*not connected*}

test convert-unknown-pin {a pin that the kit cell lacks fails} -body {
    netlist::convert [string map {".Y(y)" ".Z(y)"} [case seq_power_nokit.v]] \
        [dict create sky130_fd_sc_hd__nokit_1 {pins {A VGND VNB VPB VPWR Y} text {}}]
} -returnCodes error -match glob -result {*has no pin Z*}

test convert-truncated {a netlist without endmodule fails} -body {
    netlist::convert [string map {endmodule ""} [case seq_power_small.v]] $kit
} -returnCodes error -match glob -result {*ends early*}

# deck figures
test figures-known {both currents from a passing log} -body {
    seqpower::figures [case seq_power_pass.log]
} -result {seq_i_cal_ua 4.82482 seq_i_ret_ua 0.0743431}

test figures-ready {the ready time in seconds} -body {
    seqpower::number [case seq_power_pass.log] ready_rise_s
} -result 7.1262E-06

test figures-missing {a run that stopped before its figures fails} -body {
    seqpower::figures [case seq_power_ready_missing.log]
} -returnCodes error -match glob -result {*seq_i_cal_ua printed 0 times*}

test figures-twice {a figure printed twice fails} -body {
    set text [case seq_power_pass.log]
    seqpower::figures "$text\nseq_i_ret_ua = 0.0743431\n"
} -returnCodes error -match glob -result {*seq_i_ret_ua printed 2 times*}

test figures-sign {a current of the wrong sign fails} -body {
    seqpower::figures [string map {"seq_i_ret_ua = 0.0743431" "seq_i_ret_ua = -0.0743431"} [case seq_power_pass.log]]
} -returnCodes error -match glob -result {*not a current*}

test figures-garbled {a damaged number fails} -body {
    seqpower::figures [string map {"seq_i_cal_ua = 4.82482" "seq_i_cal_ua = 4.82.482"} [case seq_power_pass.log]]
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
