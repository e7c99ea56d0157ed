# Supply current of cal_seq on kit cells at transistor level, from the flow's own synthesis

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches netlist_spice.tcl]

namespace eval seqpower {
    variable ports {clk_cal rst_n wake lo hi ready bin1 bin0 rbb zbb fbb en_rep int_rst cmp_clr cmp_en vdd vss}
    variable figures {seq_i_cal_ua seq_i_ret_ua}
}

# A number printed once as "name = value"
proc seqpower::number {text name} {
    set lines [regexp -all -inline -line "^$name = (\\S+)\$" $text]
    if {[llength $lines] != 2} {
        error "$name printed [expr {[llength $lines] / 2}] times"
    }
    set value [lindex $lines 1]
    if {![string is double -strict $value]} {
        error "$name is not a number: $value"
    }
    return $value
}

# The currents that the deck echoes, each once and positive
proc seqpower::figures {text} {
    variable figures
    set found [dict create]
    foreach name $figures {
        set value [number $text $name]
        if {$value <= 0} {
            error "$name is not a current: $value"
        }
        dict set found $name $value
    }
    return $found
}

proc seqpower::fail {message} {
    puts stderr "seq_power: $message"
    exit 1
}

proc seqpower::slurp {path} {
    if {![file readable $path]} {
        fail "missing $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc seqpower::spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc seqpower::main {root} {
    variable ports
    global env
    foreach name {FLOW_HOME PDK_ROOT SIGNOFF_HEADER} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set"
        }
    }
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set work [file normalize $env(SIGNOFF_DIR)]
    } else {
        set work [file join $root build seq_power]
    }
    file mkdir $work

    # synthesis, as the flow's first step
    foreach folder {logs objects reports results} {
        file delete -force [file join $work $folder]
    }
    set env(SRAM_ABB_ROOT) $root
    set synth_log [file join $work synth.log]
    if {[catch {exec make -C $work -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk \
            WORK_HOME=$work NUM_CORES=1 synth >& $synth_log}]} {
        fail "synthesis failed, see $synth_log"
    }
    set verilog [file join $work results sky130hd cal_seq base 1_2_yosys.v]

    # kit cells; each pin carries 1 fF of wire and of the drain junctions that the kit's
    # cell netlists leave out
    set kit_spice $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    if {[catch {
        set kit [netlist::read_kit [slurp $kit_spice]]
        set converted [netlist::convert [slurp $verilog] $kit 1e-15]
        set cells [lsort -unique [concat [dict get $converted cells] \
            sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__buf_4]]
        set cell_text [netlist::kit_text $kit $cells]
    } message]} {
        fail "conversion: $message"
    }
    if {[lsort [dict get $converted ports]] ne [lsort $ports]} {
        fail "ports [dict get $converted ports] are not those of the deck"
    }
    set netlist [file join $work cal_seq.spice]
    spill $netlist "* cal_seq on kit cells, written by benches/seq_power.tcl from $verilog\n\n[dict get $converted subckt]\n\n$cell_text\n"

    # Ready time of the RTL under the same stimulus. A transistor-level run that loses or gains
    # a cycle still passes every check in the deck, so the two must agree.
    set t_wake_ns 437
    set kit_verilog $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
    set rtl_log [file join $work rtl.log]
    if {[catch {
        exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -DT_WAKE=[expr {$t_wake_ns + 0.15}] \
            -s seq_power_tb -o [file join $work seq_power_tb.vvp] \
            $kit_verilog/primitives.v $kit_verilog/sky130_fd_sc_hd.v \
            $root/rtl/cal_seq.sv $root/benches/seq_power_tb.sv >& $rtl_log
        exec vvp -n [file join $work seq_power_tb.vvp] >>& $rtl_log
        set rtl_ready_ns [number [slurp $rtl_log] ready_rise_ns]
    } message]} {
        fail "RTL run: $message, see $rtl_log"
    }

    # deck
    set nodes [lreplace [dict get $converted ports] end end 0]
    set deck [string map [list @header@ $env(SIGNOFF_HEADER) @netlist@ $netlist \
        @ports@ [join $nodes] @t_wake@ ${t_wake_ns}n @t_stop@ 8u] [slurp [file join $root benches seq_power.sp]]]
    spill [file join $work seq_power.sp] $deck
    set log [file join $work seq_power.log]
    spill [file join $work .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
    cd $work
    if {[catch {exec ngspice -b seq_power.sp >& $log}]} {
        fail "simulation failed, see $log"
    }
    if {[catch {
        set text [slurp $log]
        set found [figures $text]
        set ready_ns [expr {1e9 * [number $text ready_rise_s]}]
    } message]} {
        fail "$message, see $log"
    }
    if {abs($ready_ns - $rtl_ready_ns) > 20} {
        fail "ready rose at [format %.1f $ready_ns] ns, and at $rtl_ready_ns ns in the RTL"
    }
    dict for {name value} $found {
        puts "$name = $value"
    }
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    seqpower::main $root
}
