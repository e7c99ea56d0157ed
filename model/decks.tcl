# ngspice decks of the lmon_core model bench and the Monte Carlo sweep

package require Tcl 8.6

namespace eval lmondecks {
    variable integrate 4.1e-6
    variable i_lo [expr {100e-9 / 3.0}]
    variable i_hi 300e-9
}

proc lmondecks::read_file {path} {
    if {![file exists $path]} {
        error "lmondecks: $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc lmondecks::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Text of one subcircuit, from its .subckt line to the .ends that follows
proc lmondecks::subcircuit {library name} {
    if {![regexp -nocase -lineanchor -indices "^\\.subckt\\s+$name\\s" $library start]} {
        error "lmondecks: no subcircuit $name in the library"
    }
    set first [lindex $start 0]
    if {![regexp -nocase -lineanchor -indices -start $first {^\.ends\M[^\n]*} $library end]} {
        error "lmondecks: subcircuit $name has no .ends"
    }
    string range $library $first [lindex $end 1]
}

# Subcircuit text of the named cells, from a SPICE library
proc lmondecks::subcircuits {library names} {
    set result {}
    foreach name $names {
        append result [subcircuit $library $name] \n
    }
    return $result
}

proc lmondecks::defines {netlist name} {
    regexp -nocase -line "^\\.subckt\\s+$name\\s" $netlist
}

# Typical die's replica gate voltage at a temperature, from benches/vgrep.inc
proc lmondecks::vgrep_typical {include temp} {
    foreach name {a0 a1 a2} {
        if {![regexp "vg_typ_$name=(\\S+)" $include -> value] || ![string is double -strict $value]} {
            error "lmondecks: vg_typ_$name missing from the vgrep include"
        }
        set $name $value
    }
    expr {$a0 + $a1 * $temp + $a2 * $temp * $temp}
}

proc lmondecks::preamble {title header netlist extra} {
    set text "* $title\n"
    append text ".include $header\n"
    append text ".include $netlist\n"
    foreach path $extra {
        append text ".include $path\n"
    }
    return $text
}

# Replica and mirror at the corner: the gate voltages of the two thresholds, the mirror outputs
# against their voltage at each, and the replica at three temperatures with its drain on the
# mirror diode and on a held voltage.
proc lmondecks::blocks {header netlist vdd temperatures} {
    variable i_lo
    variable i_hi
    set text [preamble "lmon_core model bench: replica and mirror" $header $netlist {}]
    append text {
Vdd vdd 0 {vdd}
Vgs vg_src 0 0.4
Rg vg_src vgrep 10k
Ven en_src 0 {vdd}
Ren en_src en_rep 10k

* replica into the mirror diode
XREP rep vgrep vssrep en_rep vdd replica
Rret vssrep ret 10k
Vret ret 0 0

* second replica with its drain held for DIBL
Vdh dh_src 0 {vdd/2}
Rdh dh_src dh 10k
XREPD dh vgrep vssd en_rep vdd replica
Rretd vssd retd 10k
Vretd retd 0 0

* reference as the monitor benches feed it
Iref iref 0 100n
Rshunt iref 0 1G

* mirror outputs held at one swept voltage through ammeters
XMIR rep iref iota rep1 rep3 ref3 ref1 en_rep vdd 0 mirror
Vo vo 0 0
Vm1 rep1 vo 0
Vm3 rep3 vo 0
Vf3 ref3 vo 0
Vf1 ref1 vo 0
Viota iota iota_d 0
XOTA iota_d iota_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vg_lo = -1
let vg_hi = -1
let m_lo = -1
let m_hi = -1
}
    append text "let lg_lo = [expr {log10($i_lo)}]\n"
    append text "let lg_hi = [expr {log10($i_hi)}]\n"
    append text {
* gate voltages of the two thresholds
dc Vgs 0 0.9 5m
let lg = log10(abs(i(Vret)) + 1e-18)
meas dc m_lo when lg=lg_lo
meas dc m_hi when lg=lg_hi
let vg_lo = m_lo
let vg_hi = m_hi
if vg_lo < 0 or vg_hi < 0
  echo "ERROR: replica does not reach the threshold currents"
  quit 1
end
echo "vg_lo = $&vg_lo"
echo "vg_hi = $&vg_hi"

* mirror outputs at each threshold
}
    set step [format %.4g [expr {$vdd / 180.0}]]
    foreach name {lo hi} {
        append text "alter Vgs = vg_$name\n"
        append text "dc Vo 0 $vdd $step\n"
        append text "let vout = v(vo)\n"
        append text "let irep = i(Vret)\n"
        append text "let iref_node = v(iref)\n"
        append text "let i_rep1 = i(Vm1)\n"
        append text "let i_rep3 = i(Vm3)\n"
        append text "let i_ref3 = i(Vf3)\n"
        append text "let i_ref1 = i(Vf1)\n"
        append text "wrdata mirror_$name.txt vout irep iref_node i_rep1 i_rep3 i_ref3 i_ref1\n"
    }
    append text "\n* replica against gate, temperature and drain\n"
    append text "alter Vo = 0\n"
    foreach temp $temperatures {
        set tag [string map {- m} $temp]
        append text "option temp=$temp\n"
        append text "dc Vgs 0.05 0.9 5m\n"
        append text "let vgs = v(vgrep) - v(vssrep)\n"
        append text "let vds = v(rep) - v(vssrep)\n"
        append text "let irep = i(Vret)\n"
        append text "let vgs_held = v(vgrep) - v(vssd)\n"
        append text "let vds_held = v(dh) - v(vssd)\n"
        append text "let irep_held = i(Vretd)\n"
        append text "let vsg_diode = vdd - v(rep)\n"
        append text "wrdata replica_$tag.txt vgs vds irep vgs_held vds_held irep_held vsg_diode\n"
    }
    append text "echo \"blocks_done = 1\"\nquit 0\n.endc\n.end\n"
    return $text
}

# Control section that bisects the input difference of several comparators at once. Each entry
# of comparators is {side instance parameter latch plus minus}: the .param that sets its source
# difference, its latch output and its two input nodes. Every decision is printed as
# 'OFS side instance dv q', with dv the input difference measured just before the clear cycle,
# so that leakage through the feeds and the clear cycle's kickback stay out of it.
proc lmondecks::bisection {comparators steps span vdd t_measure} {
    set count [llength $comparators]
    set save {}
    foreach comparator $comparators {
        lassign $comparator side k param latch plus minus
        lappend save v($latch) v($plus) v($minus)
    }
    set text "\n.control\nset num_threads=1\nsave [join [lsort -unique $save]]\n"
    append text "let half = [expr {$vdd / 2.0}]\n"
    append text "let x = 0\nlet qend = 0\nlet step = 0\nlet measured = 0\n"

    # one spare entry, because a vector of length 1 cannot be indexed
    set length [expr {$count + 1}]
    append text "let low = vector($length) * 0 - $span\nlet high = vector($length) * 0 + $span\n"
    append text "\n* both ends, then bisection\n"
    append text "while step < [expr {$steps + 2}]\n"
    set index 0
    foreach comparator $comparators {
        lassign $comparator side k param
        append text "  let x = (low\[$index\] + high\[$index\]) / 2\n"
        append text "  if step = 0\n    let x = low\[$index\]\n  end\n"
        append text "  if step = 1\n    let x = high\[$index\]\n  end\n"
        append text "  alterparam $param = \$&x\n"
        incr index
    }
    append text "  reset\n  tran 0.1n 300n 0 1n\n"
    set index 0
    foreach comparator $comparators {
        lassign $comparator side k param latch plus minus
        append text "  let x = (low\[$index\] + high\[$index\]) / 2\n"
        append text "  let difference = v($plus) - v($minus)\n"
        append text "  let measured = -100\n"
        append text "  meas tran measured find difference at=$t_measure\n"
        append text "  if measured < -50\n    echo \"ERROR: input difference of $side $k not measured\"\n    quit 1\n  end\n"
        append text "  let qend = v($latch)\[length(v($latch)) - 1\]\n"
        append text "  if qend > half\n    echo \"OFS $side $k \$&measured 1\"\n"
        append text "    if step > 1\n      let high\[$index\] = x\n    end\n"
        append text "  else\n    echo \"OFS $side $k \$&measured 0\"\n"
        append text "    if step > 1\n      let low\[$index\] = x\n    end\n  end\n"
        incr index
    }
    append text "  let step = step + 1\nend\n"
    append text "echo \"offsets_done = 1\"\nquit 0\n.endc\n.end\n"
    return $text
}

# Comparator offsets of the schematic cmp at the two common modes, for mismatch. Each instance k
# carries a lo comparator (inp on C, inm on 3C with its dummy comparator) and a hi comparator
# (inp on 3C with its dummy, inm on C), which bisect their own input differences.
proc lmondecks::offsets {header netlist extra vdd count steps span {vcm_lo 0.1667} {vcm_hi 0.5}} {
    set text [preamble "comparator offsets of the cmp schematic" $header $netlist $extra]
    append text {
.param t_clear=100n t_compare=200n t_end=300n edge=100p
Vdd vdd 0 {vdd}
Vclr clr_src 0 PWL(0 0 {t_clear} 0 {t_clear+edge} {vdd} {t_compare} {vdd} {t_compare+edge} 0)
Ven en_src 0 PWL(0 0 {t_compare} 0 {t_compare+edge} {vdd} {t_end} {vdd})
Rclr clr_src clr_in 50
Ren en_src en_in 50
}
    set comparators {}
    set ic {}
    for {set k 1} {$k <= $count} {incr k} {
        # one buffer pair for every eight comparators, as in the core
        set group [expr {($k - 1) / 2}]
        if {($k - 1) % 2 == 0} {
            append text "XBCLR$group clr_in 0 0 vdd vdd clr$group sky130_fd_sc_hd__buf_2\n"
            append text "XBEN$group en_in 0 0 vdd vdd en$group sky130_fd_sc_hd__buf_2\n"
        }
        set clr clr$group
        set en en$group
        append text "\n* instance $k\n"
        append text ".param dvl_$k=0 dvh_$k=0\n"
        append text "Vlp$k lp${k}_s 0 {$vcm_lo + dvl_$k/2}\n"
        append text "Vlm$k lm${k}_s 0 {$vcm_lo - dvl_$k/2}\n"
        append text "Rlp$k lp${k}_s lp$k 100Meg\n"
        append text "Rlm$k lm${k}_s lm$k 100Meg\n"
        append text "XCLP$k lp$k 0 sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85\n"
        foreach unit {1 2 3} {
            append text "XCLM${k}_$unit lm$k 0 sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85\n"
        }
        append text "XLD$k lm$k lm$k $en $clr ld$k vdd 0 cmp\n"
        append text "XL$k lp$k lm$k $en $clr ql$k vdd 0 cmp\n"
        append text "XLL$k ql$k 0 0 vdd vdd qlb$k sky130_fd_sc_hd__buf_2\n"
        append text "Vhp$k hp${k}_s 0 {$vcm_hi + dvh_$k/2}\n"
        append text "Vhm$k hm${k}_s 0 {$vcm_hi - dvh_$k/2}\n"
        append text "Rhp$k hp${k}_s hp$k 100Meg\n"
        append text "Rhm$k hm${k}_s hm$k 100Meg\n"
        foreach unit {1 2 3} {
            append text "XCHP${k}_$unit hp$k 0 sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85\n"
        }
        append text "XCHM$k hm$k 0 sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85\n"
        append text "XHD$k hp$k hp$k $en $clr hd$k vdd 0 cmp\n"
        append text "XH$k hp$k hm$k $en $clr qh$k vdd 0 cmp\n"
        append text "XHL$k qh$k 0 0 vdd vdd qhb$k sky130_fd_sc_hd__buf_2\n"
        lappend comparators [list lo $k dvl_$k ql$k lp$k lm$k] [list hi $k dvh_$k qh$k hp$k hm$k]
        append ic ".ic v(ql$k)=0 v(xl$k.qb)={vdd} v(qh$k)=0 v(xh$k.qb)={vdd}"
        append ic " v(ld$k)=0 v(xld$k.qb)={vdd} v(hd$k)=0 v(xhd$k.qb)={vdd}\n"
    }
    append text "\n* latches start cleared\n" $ic
    append text [bisection $comparators $steps $span $vdd 95n]
    return $text
}

# The core with its integrating nodes as ports, its comparator outputs on kit buffers and its
# OTA bias output into a diode
proc lmondecks::core_instance {} {
    return "XDUT n_rep1 n_rep3 n_ref3 n_ref1 vgrep vssrep iref en_rep int_rst cmp_clr cmp_en lo hi iota vdd 0 lmon_core_nodes
XLLO lo 0 0 vdd vdd lo_buf sky130_fd_sc_hd__buf_2
XLHI hi 0 0 vdd vdd hi_buf sky130_fd_sc_hd__buf_2
Viota iota iota_d 0
XOTA iota_d iota_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
"
}

# Latches of the four comparators start cleared. An extracted core is flat, so its inner nodes
# join with an underscore.
proc lmondecks::cleared_latches {flat} {
    set separator [expr {$flat ? "_" : "."}]
    set text "\n* latches start cleared\n"
    append text ".ic v(lo)=0 v(xdut.xlo${separator}qb)={vdd} v(hi)=0 v(xdut.xhi${separator}qb)={vdd}\n"
    append text ".ic v(xdut.dum_r)=0 v(xdut.xdr${separator}qb)={vdd} v(xdut.dum_f)=0 v(xdut.xdf${separator}qb)={vdd}\n"
    return $text
}

# Offsets of the two comparators as drawn, inside the extracted core: the integrating nodes are
# held at the two common modes through 100 MOhm. The replica is off and the reference pin is left
# open, because a few nA from any mirror output would move a node by tenths of a volt.
proc lmondecks::core_offsets {header netlist extra vdd flat steps span {vcm_lo 0.1667} {vcm_hi 0.5}} {
    set text [preamble "lmon_core model bench: offsets of the drawn comparators" $header $netlist $extra]
    append text "
.param t_clear=100n t_compare=200n t_end=300n edge=100p
.param dvl=0 dvh=0
Vdd vdd 0 {vdd}
Vgs vg_src 0 0
Rg vg_src vgrep 10k
Rret vssrep ret 10k
Vret ret 0 0
Ven en_src 0 0
Ren en_src en_rep 10k
Vrst rst_src 0 0
Rrst rst_src int_rst 10k

* sequencer outputs through kit buffers
Vclr clr_src 0 PWL(0 0 {t_clear} 0 {t_clear+edge} {vdd} {t_compare} {vdd} {t_compare+edge} 0)
Vcmp cmp_src 0 PWL(0 0 {t_compare} 0 {t_compare+edge} {vdd} {t_end} {vdd})
Rclr clr_src clr_in 50
Rcmp cmp_src cmp_in 50
XBCLR clr_in 0 0 vdd vdd cmp_clr sky130_fd_sc_hd__buf_2
XBCMP cmp_in 0 0 vdd vdd cmp_en sky130_fd_sc_hd__buf_2

* integrating nodes at the common modes
Vlp lp 0 {$vcm_lo + dvl/2}
Vlm lm 0 {$vcm_lo - dvl/2}
Vhp hp 0 {$vcm_hi + dvh/2}
Vhm hm 0 {$vcm_hi - dvh/2}
Rlp lp n_rep1 100Meg
Rlm lm n_ref3 100Meg
Rhp hp n_rep3 100Meg
Rhm hm n_ref1 100Meg

"
    append text [core_instance]
    append text [cleared_latches $flat]
    set comparators [list {lo 1 dvl lo n_rep1 n_ref3} {hi 1 dvh hi n_rep3 n_ref1}]
    append text [bisection $comparators $steps $span $vdd 95n]
    return $text
}

# The extracted lmon_core with its four integrating nodes brought out as ports
proc lmondecks::core_with_nodes {netlist} {
    if {[catch {subcircuit $netlist lmon_core} body]} {
        error "lmondecks: no lmon_core subcircuit in the netlist"
    }
    foreach node {rep1 rep3 ref3 ref1} {
        if {![regexp "\\m$node\\M" [join [lrange [split $body \n] 1 end] \n]]} {
            error "lmondecks: lmon_core has no node $node"
        }
    }
    regsub -nocase -line {^\.subckt\s+lmon_core\s+} $body ".subckt lmon_core_nodes rep1 rep3 ref3 ref1 " body
    regsub -nocase -line {^\.ends\M.*$} $body ".ends lmon_core_nodes" body
    return $body
}

# Capacitance of each integrating node of the extracted core, in the state of the window
# (replica on, integrators released, comparators idle). All four nodes are driven alike, so the
# capacitance between two compared nodes, which carries no current at a trip, is left out.
proc lmondecks::capacitance {header netlist extra vdd vgrep {vcm_lo 0.0833} {vcm_hi 0.25}} {
    set text [preamble "lmon_core model bench: integrating node capacitance" $header $netlist $extra]
    append text "
Vdd vdd 0 {vdd}
Vgs vg_src 0 $vgrep
Rg vg_src vgrep 10k
Rret vssrep ret 10k
Vret ret 0 0
Iref iref 0 100n
Rshunt iref 0 1G
Ven en_src 0 {vdd}
Ren en_src en_rep 10k
Vrst rst_src 0 0
Rrst rst_src int_rst 10k
Vclr clr_src 0 0
Rclr clr_src cmp_clr 10k
Vcmp cmp_src 0 0
Rcmp cmp_src cmp_en 10k

* the nodes, each at half the swing of its threshold
Vc1 c1 0 DC $vcm_lo AC 1
Vc3 c3 0 DC $vcm_hi AC 1
Vf3 f3 0 DC $vcm_lo AC 1
Vf1 f1 0 DC $vcm_hi AC 1
Rc1 c1 n_rep1 10k
Rc3 c3 n_rep3 10k
Rf3 f3 n_ref3 10k
Rf1 f1 n_ref1 10k

"
    append text [core_instance]
    append text "
.control
set num_threads=1
ac lin 1 1e6 1e6
let omega = 2 * pi * 1e6
let c_rep1 = imag(-i(Vc1) / v(n_rep1)) / omega
let c_rep3 = imag(-i(Vc3) / v(n_rep3)) / omega
let c_ref3 = imag(-i(Vf3) / v(n_ref3)) / omega
let c_ref1 = imag(-i(Vf1) / v(n_ref1)) / omega
echo \"c_rep1 = \$&c_rep1\"
echo \"c_rep3 = \$&c_rep3\"
echo \"c_ref3 = \$&c_ref3\"
echo \"c_ref1 = \$&c_ref1\"
echo \"capacitance_done = 1\"
quit 0
.endc
.end
"
    return $text
}

# Step of each integrating node when the reset switches open (charge injection and the int_rst
# edge's coupling), on the extracted core with the mirrors idle: int_rst falls at 100 ns through
# a kit buffer as the sequencer drives it, and the nodes are read 100 ns later.
proc lmondecks::release {header netlist extra vdd flat} {
    set text [preamble "lmon_core model bench: integrator release step" $header $netlist $extra]
    append text {
.param t_release=100n edge=100p
Vdd vdd 0 {vdd}
Vgs vg_src 0 0
Rg vg_src vgrep 10k
Rret vssrep ret 10k
Vret ret 0 0
Ven en_src 0 0
Ren en_src en_rep 10k
Vclr clr_src 0 0
Rclr clr_src cmp_clr 10k
Vcmp cmp_src 0 0
Rcmp cmp_src cmp_en 10k

* int_rst through a kit buffer, as the sequencer drives it
Vrst rst_src 0 PWL(0 {vdd} {t_release} {vdd} {t_release+edge} 0)
Rrst rst_src rst_in 50
XBRST rst_in 0 0 vdd vdd int_rst sky130_fd_sc_hd__buf_2

}
    append text [core_instance]
    append text [cleared_latches $flat]
    append text "\n.control\nset num_threads=1\nsave v(n_rep1) v(n_rep3) v(n_ref3) v(n_ref1)\n"
    append text "tran 0.1n 200n 0 1n\n"
    foreach node {rep1 rep3 ref3 ref1} {
        append text "let before = -100\nlet after = -100\n"
        append text "meas tran before find v(n_$node) at=95n\n"
        append text "meas tran after find v(n_$node) at=195n\n"
        append text "if before < -50 or after < -50\n  echo \"ERROR: release step of $node not measured\"\n  quit 1\nend\n"
        append text "let v_start_$node = after - before\n"
        append text "echo \"v_start_$node = \$&v_start_$node\"\n"
    }
    append text "echo \"release_done = 1\"\nquit 0\n.endc\n.end\n"
    return $text
}

# Does the netlist hold lmon_core as its extracted layout? Magic flattens it, so it instantiates
# no subcircuit of its own pieces.
proc lmondecks::core_is_flat {netlist} {
    set body [subcircuit $netlist lmon_core]
    expr {![regexp -nocase -line {^X\S*\s.*\s(replica|mirror|intcap|cmp)\s*$} $body]}
}

# benches/thr.sp on the bench's header and netlist: its own includes of cells are dropped, as
# signoff does, and the vgrep include is taken from the project. On the extracted core the inner
# nets of a piece (xdut.xlo.qb) are flat nets of the core (xdut.xlo_qb).
proc lmondecks::thr {body header netlist extra vgrep_include {flat 1}} {
    set lines [split $body \n]
    set text [preamble "lmon_core trip currents, benches/thr.sp on the model bench's netlist" $header $netlist $extra]
    set found 0
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> path]} {
            if {[file tail $path] eq "vgrep.inc"} {
                append text ".include $vgrep_include\n"
                set found 1
            }
            continue
        }
        if {$flat} {
            regsub -all -nocase {\m(xdut\.x[a-z0-9_]+)\.([a-z0-9_]+)} $line {\1_\2} line
        }
        append text $line \n
    }
    if {!$found} {
        error "lmondecks: the threshold deck does not include vgrep.inc"
    }
    if {![regexp -line {^\s*XDUT\s} $text]} {
        error "lmondecks: the threshold deck has no XDUT"
    }
    return $text
}

# Header of the kit's models at a corner, in the form that signoff writes, with mismatch on or off
proc lmondecks::header {pdk process temp vdd mismatch seed {res typical} {cap typical}} {
    set root [file join $pdk sky130A libs.tech combined]
    set parameters [dict get {typical nom high high low low} $res]
    set capacitors [dict get {typical nom high high low low} $cap]
    set text "* $process, [expr {$mismatch ? {mismatch on} : {no mismatch}}]\n"
    append text ".param MC_MM_SWITCH=[expr {$mismatch ? 1 : 0}]\n.param MC_PR_SWITCH=0\n"
    append text ".param corner_factor=1\n.param process_mc_factor=1\n.param mismatch_factor=1\n"
    foreach file [list parameters_fet_$process parameters_res_$parameters parameters_cap_$capacitors \
            models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        append text ".include [file join $root continuous $file.spice]\n"
    }
    append text ".include [file join $root corners $process.spice]\n"
    append text ".include [file join $root corners $process specialized_cells.spice]\n"
    append text ".include [file join $root rescap res_${res}__cap_$cap.spice]\n"
    append text ".include [file join $root rescap res_${res}__cap_${cap}__lin.spice]\n"
    append text ".option seed=$seed\n.temp $temp\n.param vdd=$vdd\n.param vneg=-0.5\n"
    return $text
}

# Mirror gains of count replica-and-mirror pairs, each with its own mismatch draw, at the gate
# voltages of the two thresholds; outputs held at half the swing of their threshold. Prints
# 'MM lo k gain_rep1 gain_ref3' and 'MM hi k gain_rep3 gain_ref1'.
proc lmondecks::mirror_mismatch {header netlist extra vdd count vg_lo vg_hi vmid_lo vmid_hi} {
    set text [preamble "mirror gains under mismatch" $header $netlist $extra]
    append text "
Vdd vdd 0 {vdd}
Vgs vg_src 0 $vg_lo
Rg vg_src vgrep 10k
Ven en_src 0 {vdd}
Ren en_src en_rep 10k
Vlo vlo 0 $vmid_lo
Vhi vhi 0 $vmid_hi
"
    for {set k 1} {$k <= $count} {incr k} {
        append text "\n* pair $k\n"
        append text "XREP$k rep$k vgrep vssrep$k en_rep vdd replica\n"
        append text "Rret$k vssrep$k ret$k 10k\nVret$k ret$k 0 0\n"
        append text "Iref$k iref$k 0 100n\nRshunt$k iref$k 0 1G\n"
        append text "XMIR$k rep$k iref$k iota$k rep1_$k rep3_$k ref3_$k ref1_$k en_rep vdd 0 mirror\n"
        append text "Vm1_$k rep1_$k vlo 0\nVf3_$k ref3_$k vlo 0\nVm3_$k rep3_$k vhi 0\nVf1_$k ref1_$k vhi 0\n"
        append text "Viota$k iota$k iota_d$k 0\n"
        append text "XOTA$k iota_d$k iota_d$k 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58\n"
    }
    append text "\n.control\nset num_threads=1\n"
    foreach side {lo hi} vg [list $vg_lo $vg_hi] rep [list Vm1 Vm3] ref [list Vf3 Vf1] {
        append text "alter Vgs = $vg\nop\n"
        for {set k 1} {$k <= $count} {incr k} {
            append text "let g_rep = i(${rep}_$k) / i(Vret$k)\n"
            append text "let g_ref = i(${ref}_$k) / (100e-9 + v(iref$k) / 1e9)\n"
            append text "echo \"MM $side $k \$&g_rep \$&g_ref\"\n"
        }
    }
    append text "echo \"mismatch_done = 1\"\nquit 0\n.endc\n.end\n"
    return $text
}
