# StrongARM comparator with SR latch (cells/cmp.spice), drawn from the kit's generators and cells

namespace eval lmon {}

# Geometry helpers, all coordinates in um

proc lmon::cmp_centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Straight wire between two points on one axis, ends squared off by half the width
proc lmon::cmp_wire {layer x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Contacts, with the extra metal overlap along h or v
proc lmon::cmp_along {layer x y long short dir} {
    if {$dir eq "h"} {
        cmp_centred $layer $x $y $long $short
    } else {
        cmp_centred $layer $x $y $short $long
    }
}

proc lmon::cmp_mcon {x y dir} {
    cmp_centred mcon $x $y 0.17 0.17
    cmp_along m1 $x $y 0.29 0.23 $dir
}

proc lmon::cmp_via1 {x y m1dir m2dir} {
    cmp_centred via1 $x $y 0.26 0.26
    cmp_along m1 $x $y 0.32 0.26 $m1dir
    cmp_along m2 $x $y 0.32 0.26 $m2dir
}

proc lmon::cmp_via2 {x y m2dir} {
    cmp_centred via2 $x $y 0.28 0.28
    cmp_along m2 $x $y 0.37 0.28 $m2dir
    cmp_centred m3 $x $y 0.34 0.34
}

# The kit's MOS generators always draw at the origin, so each device is drawn
# there before anything else occupies that area and is then moved into place.
# Returns the centre line of its guard ring.
proc lmon::cmp_device {type params x y} {
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
    set ring [property FIXED_BBOX]
    box values {*}$ring
    box grow c 1um
    select area
    move [um $x] [um $y]
    select clear
    lassign $ring x1 y1 x2 y2
    return [list [expr {$x + [magic::i2u $x1]}] [expr {$y + [magic::i2u $y1]}] \
        [expr {$x + [magic::i2u $x2]}] [expr {$y + [magic::i2u $y2]}]]
}

# Pins of the kit's standard cells as (x, y) from the cell origin
proc lmon::cmp_pin {cell pin} {
    set pins {
        inv_1   {A {0.445 1.19} Y {0.905 1.19}}
        nor2_1  {A {1.150 1.19} B {0.230 1.19} Y {0.235 2.21}}
        nand2_1 {A {1.145 1.19} B {0.225 1.19} Y {0.685 1.19}}
        nand3_1 {A {1.615 1.19} B {1.155 1.19} C {0.235 1.19} Y {0.695 0.51}}
    }
    return [dict get $pins $cell $pin]
}

proc lmon::cmp {} {
    load cmp

    # Floorplan: NMOS row, standard cell row between the rails, PMOS latch row,
    # tail, input pair, pins on the top edge
    set width 29.44
    set height 23.2
    set xc [expr {$width / 2.0}]
    set ynmos 2.1
    set yrow 4.3
    set yvdd [expr {$yrow + 2.72}]
    set ypmos 9.3
    set ytail 12.7
    set ypair 18.1
    set ypin [expr {$height - 0.8}]

    # The generator puts each diffusion contact column 0.145 um from the gate edge
    set contact 0.145

    # Input pair, 2 x 4 fingers of 6 um in the order A A B B B B A A with inp on A
    set pairl 3.0
    set pairw 6.0
    set pitch [expr {$pairl + 2 * $contact}]
    set ring(pair) [cmp_device sky130_fd_pr__pfet_01v8_lvt [list w $pairw l $pairl nf 8] $xc $ypair]

    # Latch PMOS, two 2 um fingers each with the drain in the middle
    set xlatch 3.8
    set latchpitch [expr {1.0 + 2 * $contact}]
    foreach side {-1 1} {
        set ring(p$side) [cmp_device sky130_fd_pr__pfet_01v8_lvt {w 2 l 1 nf 2} \
            [expr {$xc + $side * $xlatch}] $ypmos]
    }

    # Tail
    set ring(tail) [cmp_device sky130_fd_pr__pfet_01v8 {w 0.42 l 1 nf 1} $xc $ytail]

    # Latch NMOS and resets
    set xnlatch 1.6
    set xrout 4.5
    set xrx 6.95
    foreach side {-1 1} {
        foreach x0 [list $xnlatch $xrout $xrx] params {{w 1 l 1 nf 1} {w 0.42 l 0.15 nf 1} {w 0.42 l 0.15 nf 1}} {
            set ring($x0,$side) [cmp_device sky130_fd_pr__nfet_01v8 $params [expr {$xc + $side * $x0}] $ynmos]
        }
    }

    # Standard cell row
    global env
    addpath $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
    set row {
        tapvpwrvgnd_1 -8.05 r {}
        inv_1   -7.59 r xien
        nor2_1  -6.21 r xton
        inv_1   -4.83 r xiclr
        nand3_1 -3.45 r xnqb
        inv_1   -1.61 r xirst
        tapvpwrvgnd_1 -0.23 r {}
        inv_1    0.23 h xiset
        nand2_1  1.61 r xnq
        tapvpwrvgnd_1 2.99 r {}
    }
    set cellwidth {tapvpwrvgnd_1 0.46 inv_1 1.38 nor2_1 1.38 nand2_1 1.38 nand3_1 1.84}
    foreach {cell offset orient name} $row {
        set x [expr {$xc + $offset}]
        box values [um $x] [um $yrow] [um $x] [um $yrow]
        if {$orient eq "h"} {
            getcell sky130_fd_sc_hd__$cell h
        } else {
            getcell sky130_fd_sc_hd__$cell
        }
        if {$name ne ""} {
            set place($name) [list $cell $x $orient [dict get $cellwidth $cell]]
        }
    }

    # Rails
    set vssrail [expr {$yrow - 0.24}]
    set vddrail [expr {$yvdd + 0.24}]
    rect m1 0 $vssrail $width [expr {$yrow + 0.24}]
    rect m1 0 [expr {$yvdd - 0.24}] $width $vddrail

    # One well over every PMOS above the row
    rect nwell [expr {$xc - 14.0}] [expr {$yvdd - 0.12}] [expr {$xc + 14.0}] [expr {$ypair + 4.1}]

    # Input pair columns: even ones tail, 1 and 7 xp, 3 and 5 xm
    set ystrap(tail) [expr {$ypair + 1.5}]
    set ystrap(xp) $ypair
    set ystrap(xm) [expr {$ypair - 1.5}]
    for {set k 0} {$k <= 8} {incr k} {
        set x [expr {$xc + ($k - 4) * $pitch}]
        if {$k % 2 == 0} {
            set net tail
        } elseif {$k == 1 || $k == 7} {
            set net xp
        } else {
            set net xm
        }
        cmp_via1 $x $ystrap($net) v h
    }
    cmp_wire m2 [expr {$xc - 4 * $pitch}] $ystrap(tail) [expr {$xc + 4 * $pitch}] $ystrap(tail) 0.4
    cmp_wire m2 [expr {$xc - 3 * $pitch}] $ystrap(xp) [expr {$xc + 3 * $pitch}] $ystrap(xp) 0.4
    cmp_wire m2 [expr {$xc - 9.0}] $ystrap(xm) [expr {$xc + 9.0}] $ystrap(xm) 0.4

    # Input pair gates: top contacts bridged per group, inp over an m2 bar,
    # inm lifted above the guard ring on m1
    set ypad [expr {$ypair + $pairw / 2.0 + 0.32}]
    set ypadlow [expr {$ypair - $pairw / 2.0 - 0.32}]
    foreach {first last} {0 1 2 5 6 7} {
        foreach y [list $ypad $ypadlow] {
            cmp_wire m1 [expr {$xc + ($first - 3.5) * $pitch}] $y \
                [expr {$xc + ($last - 3.5) * $pitch}] $y 0.23
        }
    }
    set xinp [expr {$xc - 1.0}]
    set xinm [expr {$xc + 1.0}]
    cmp_via1 [expr {$xc - 3 * $pitch}] $ypad h h
    cmp_via1 [expr {$xc + 3 * $pitch}] $ypad h h
    cmp_wire m2 [expr {$xc - 3 * $pitch}] $ypad [expr {$xc + 3 * $pitch}] $ypad 0.26
    rect m2 [expr {$xinp - 0.25}] $ypad [expr {$xinp + 0.25}] $height
    set yinm [expr {$ypad + 0.98}]
    cmp_wire m1 $xinm $ypad $xinm $yinm 0.26
    cmp_via1 $xinm $yinm v v
    rect m2 [expr {$xinm - 0.25}] [expr {$yinm - 0.16}] [expr {$xinm + 0.25}] $height

    # Input pair guard ring to vdd
    foreach x [list [lindex $ring(pair) 0] [lindex $ring(pair) 2]] {
        cmp_mcon $x $ypair v
        cmp_wire m1 $x $vddrail $x $ypair 0.23
    }

    # Tail: source to its ring and down to vdd, drain up to the tail strap,
    # gate from below on m3
    set xcol [expr {0.5 + $contact}]
    set xring [expr {$xc - [lindex $ring(tail) 0]}]
    cmp_wire m1 [expr {$xc - $xcol}] $ytail [expr {$xc - $xring}] $ytail 0.23
    cmp_mcon [expr {$xc - $xring}] $ytail v
    cmp_wire m1 [expr {$xc - $xring}] $vddrail [expr {$xc - $xring}] $ytail 0.23
    cmp_via1 [expr {$xc + $xcol}] $ytail v h
    cmp_via2 [expr {$xc + $xcol}] $ytail h
    cmp_wire m3 [expr {$xc + $xcol}] $ytail [expr {$xc + $xcol}] $ystrap(tail) 0.34
    cmp_via2 [expr {$xc + $xcol}] $ystrap(tail) h
    set ytailgate [expr {$ytail - 0.53}]
    cmp_via1 $xc $ytailgate h h
    cmp_via2 $xc $ytailgate h

    # Vertical m3 straps, x from the centre line
    set xm3(xp) -9.0
    set xm3(en_b) -7.6
    set xm3(en) -6.3
    set xm3(clr) -4.7
    set xm3(tail_b) -3.4
    set xm3(outp) -1.165
    set xm3(outm) 1.165
    set xm3(q) 2.0
    set xm3(xm) 9.0

    # Latch PMOS: outer columns to xp or xm, middle column to outp or outm,
    # gates bridged top and bottom
    foreach side {-1 1} net {xp xm} out {outp outm} {
        set x0 [expr {$xc + $side * $xlatch}]
        foreach k {-1 1} {
            cmp_via1 [expr {$x0 + $k * $latchpitch}] [expr {$ypmos - 0.5}] v h
        }
        cmp_wire m2 [expr {$x0 - $side * $latchpitch}] [expr {$ypmos - 0.5}] \
            [expr {$xc + $xm3($net)}] [expr {$ypmos - 0.5}] 0.26
        cmp_via2 [expr {$xc + $xm3($net)}] [expr {$ypmos - 0.5}] h
        cmp_via1 $x0 [expr {$ypmos + 0.5}] v h
        cmp_wire m2 $x0 [expr {$ypmos + 0.5}] [expr {$xc + $xm3($out)}] [expr {$ypmos + 0.5}] 0.26
        cmp_via2 [expr {$xc + $xm3($out)}] [expr {$ypmos + 0.5}] h
        foreach y [list [expr {$ypmos + 1.32}] [expr {$ypmos - 1.32}]] {
            cmp_wire m1 [expr {$x0 - $latchpitch / 2}] $y [expr {$x0 + $latchpitch / 2}] $y 0.23
        }
        set xtie [lindex $ring(p$side) [expr {$side + 1}]]
        cmp_mcon $xtie $ypmos v
        cmp_wire m1 $xtie $vddrail $xtie $ypmos 0.23
    }

    # Cross-coupling in the PMOS row: outp to the top of XPM, outm to the bottom of XPP
    set ytop [expr {$ypmos + 1.32}]
    set ybot [expr {$ypmos - 1.32}]
    cmp_via2 [expr {$xc + $xm3(outp)}] $ytop h
    cmp_wire m2 [expr {$xc + $xm3(outp)}] $ytop [expr {$xc + $xlatch}] $ytop 0.26
    cmp_via1 [expr {$xc + $xlatch}] $ytop h h
    cmp_via2 [expr {$xc + $xm3(outm)}] $ybot h
    cmp_wire m2 [expr {$xc + $xm3(outm)}] $ybot [expr {$xc - $xlatch}] $ybot 0.26
    cmp_via1 [expr {$xc - $xlatch}] $ybot h h

    # NMOS sources to their rings and up to vss; drains to m2
    foreach side {-1 1} {
        foreach x0 [list $xnlatch $xrout $xrx] l {1.0 0.15 0.15} {
            set xdev [expr {$xc + $side * $x0}]
            # latch sources face the centre, reset sources face outwards
            set dir [expr {$x0 == $xnlatch ? -$side : $side}]
            set xcol [expr {$l / 2 + $contact}]
            set xs [expr {$xdev + $dir * $xcol}]
            set xr [lindex $ring($x0,$side) [expr {$dir + 1}]]
            cmp_wire m1 $xs $ynmos $xr $ynmos 0.23
            cmp_mcon $xr $ynmos v
            cmp_wire m1 $xr $ynmos $xr $vssrail 0.23
            cmp_via1 [expr {$xdev - $dir * $xcol}] $ynmos v h
        }
    }

    # NMOS drains: xp and xm out to m3, outp and outm along the row
    foreach side {-1 1} net {xp xm} out {outp outm} {
        set xd [expr {$xc + $side * ($xrx - 0.075 - $contact)}]
        cmp_wire m2 $xd $ynmos [expr {$xc + $xm3($net)}] $ynmos 0.26
        cmp_via2 [expr {$xc + $xm3($net)}] $ynmos h
        cmp_wire m2 [expr {$xc + $side * ($xrout - 0.075 - $contact)}] $ynmos [expr {$xc + $xm3($out)}] $ynmos 0.26
        cmp_via2 [expr {$xc + $xm3($out)}] $ynmos h
    }

    # Cross-coupling in the NMOS row: outp to the bottom of XNM, outm to the top of XNP
    set xnd [expr {$xnlatch + 0.5 + $contact}]
    set ygate [expr {$ynmos - 0.775}]
    cmp_wire m2 [expr {$xc - $xnd}] $ynmos [expr {$xc - $xnd}] $ygate 0.26
    cmp_wire m2 [expr {$xc - $xnd}] $ygate [expr {$xc + $xnlatch}] $ygate 0.26
    cmp_via1 [expr {$xc + $xnlatch}] $ygate h h
    set ygate [expr {$ynmos + 0.775}]
    cmp_wire m2 [expr {$xc + $xnd}] $ynmos [expr {$xc + $xnd}] $ygate 0.26
    cmp_wire m2 [expr {$xc + $xnd}] $ygate [expr {$xc - $xnlatch}] $ygate 0.26
    cmp_via1 [expr {$xc - $xnlatch}] $ygate h h

    # The generator's top gate contact on a minimum reset device is below the
    # metal1 minimum area, so it is lengthened upwards
    foreach x [list -$xrx -$xrout $xrout $xrx] {
        rect m1 [expr {$xc + $x - 0.145}] [expr {$ynmos + 0.37}] \
            [expr {$xc + $x + 0.145}] [expr {$ynmos + 0.67}]
    }

    # en_b bus under the NMOS row to the reset gates
    set yenb 0.55
    cmp_wire m1 [expr {$xc + $xm3(en_b)}] $yenb [expr {$xc - $xm3(en_b)}] $yenb 0.3
    foreach x [list -$xrx -$xrout $xrout $xrx] {
        rect m1 [expr {$xc + $x - 0.145}] $yenb [expr {$xc + $x + 0.145}] [expr {$ynmos - 0.485}]
    }
    cmp_via1 [expr {$xc + $xm3(en_b)}] $yenb h h
    cmp_via2 [expr {$xc + $xm3(en_b)}] $yenb h

    # Standard cell pins: mcon on the pin, m1 stub to an m2 track, tracks
    # relative to the row
    set track(a) [expr {$yrow + 0.56}]
    set track(p) [expr {$yrow + 1.19}]
    set track(b) [expr {$yrow + 1.64}]
    set track(c) [expr {$yrow + 2.06}]
    set hookups {
        xien A en p    xien Y en_b a
        xton B en p    xton A clr p    xton Y tail_b c
        xiclr A clr p  xiclr Y clr_b p
        xnqb C clr_b p xnqb Y qb c     xnqb B q b     xnqb A rst_b a
        xirst A outp p xirst Y rst_b a
        xiset Y set_b a xiset A outm p
        xnq B qb c     xnq Y q b       xnq A set_b a
    }
    foreach {name pin net level} $hookups {
        lassign $place($name) cell x0 orient cw
        lassign [cmp_pin $cell $pin] px py
        if {$orient eq "h"} {
            set px [expr {$cw - $px}]
        }
        set x [expr {$x0 + $px}]
        set y [expr {$yrow + $py}]
        if {abs($y - $track(p)) < 0.01} {
            cmp_mcon $x $y v
        } else {
            cmp_mcon $x $y h
        }
        rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $track($level)
        cmp_via1 $x $track($level) v h
        lappend span($net) $x
        set netlevel($net) $level
    }

    # m3 landings in the row join their net's track
    foreach {net level} {en p clr p q b tail_b c en_b a outp p outm p} {
        lappend span($net) [expr {$xc + $xm3($net)}]
        cmp_via2 [expr {$xc + $xm3($net)}] $track($level) h
    }
    foreach net [array names span] {
        set xs [lsort -real $span($net)]
        cmp_wire m2 [lindex $xs 0] $track($netlevel($net)) [lindex $xs end] $track($netlevel($net)) 0.26
    }

    # m3 straps
    set ytop [expr {$height - 0.4}]
    set m3span [list \
        xp     $ynmos $ystrap(xp) \
        xm     $ynmos $ystrap(xm) \
        en_b   $yenb $track(a) \
        en     $track(p) $ytop \
        clr    $track(p) $ytop \
        q      $track(b) $ytop \
        outp   $ynmos [expr {$ypmos + 1.32}] \
        outm   $ynmos [expr {$ypmos + 0.5}] \
        tail_b $track(c) $ytailgate]
    foreach {net y1 y2} $m3span {
        cmp_wire m3 [expr {$xc + $xm3($net)}] $y1 [expr {$xc + $xm3($net)}] $y2 0.34
    }
    cmp_wire m3 [expr {$xc + $xm3(tail_b)}] $ytailgate $xc $ytailgate 0.34
    cmp_via2 [expr {$xc + $xm3(xp)}] $ystrap(xp) h
    cmp_via2 [expr {$xc + $xm3(xm)}] $ystrap(xm) h
    foreach net {en clr q} {
        set x [expr {$xc + $xm3($net)}]
        cmp_via2 $x $ytop v
        rect m2 [expr {$x - 0.25}] $ypin [expr {$x + 0.25}] $height
    }

    # Ports in the subcircuit's order
    foreach {net x} [list inp $xinp inm $xinm en [expr {$xc + $xm3(en)}] \
            clr [expr {$xc + $xm3(clr)}] q [expr {$xc + $xm3(q)}]] {
        pin $net "" metal2 [expr {$x - 0.25}] $ypin [expr {$x + 0.25}] $height
    }
    pin vdd "" metal1 0 [expr {$yvdd - 0.24}] $width $vddrail
    pin vss "" metal1 0 $vssrail $width [expr {$yrow + 0.24}]

    property FIXED_BBOX "0 0 [expr {round($width * 200)}] [expr {round($height * 200)}]"
    box values 0 0 [um $width] [um $height]
}
