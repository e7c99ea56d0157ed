# 6T bitcell (cells/bitcell.spice) from the kit's device generators, logic rules

namespace eval mem {}

# An instance turned or flipped about its own origin, placed with that origin at (x, y)
proc mem::place {cell orientation x y} {
    lassign $::lmon::origin dx dy
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent \
        [lmon::um [expr {$x + $dx}]] [lmon::um [expr {$y + $dy}]]
}

# a rectangle and its mirror image about the cell's centre line
proc mem::both {layer x1 y1 x2 y2} {
    variable column_pitch
    lmon::rect $layer $x1 $y1 $x2 $y2
    lmon::rect $layer [expr {$column_pitch - $x1}] $y1 [expr {$column_pitch - $x2}] $y2
}

# p-tap on vpw at (x, y), with its via up to the vpw line
proc mem::ptap {x y} {
    lmon::rect psd [expr {$x - 0.125}] [expr {$y - 0.205}] [expr {$x + 0.125}] [expr {$y + 0.205}]
    lmon::square psc $x $y 0.17
    lmon::rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    lmon::square mcon $x $y 0.17
    lmon::rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    lmon::via1 $x $y
}

# n-tap on vdda at (x, y), under the vdda rail
proc mem::ntap {x y} {
    lmon::rect nsd [expr {$x - 0.125}] [expr {$y - 0.205}] [expr {$x + 0.125}] [expr {$y + 0.205}]
    lmon::square nsc $x $y 0.17
    lmon::rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    lmon::square mcon $x $y 0.17
}

proc mem::bitcell {} {
    variable column_pitch
    variable row_pitch
    variable bl_x
    variable blb_x
    variable bitline_width
    variable wordline_y
    variable wordline_width
    variable vdda_width
    variable strap_width
    variable nwell_y
    set width $column_pitch
    set height $row_pitch
    set centre [expr {$width / 2.0}]

    # devices, gate along x once turned
    set plain {guard 0 topc 0 botc 0 viagate 0 viasrc 0 viadrn 0}
    lmon::device bitcell_pd sky130_fd_pr__nfet_01v8 [dict merge $plain {w 0.84 l 0.15}]
    lmon::device bitcell_pg sky130_fd_pr__nfet_01v8 [dict merge $plain {w 0.42 l 0.15}]
    lmon::device bitcell_pu sky130_fd_pr__pfet_01v8 [dict merge $plain {w 0.42 l 0.15}]

    load bitcell
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    select clear

    # The NMOS sit on the lower edge and the PMOS on the upper one, turned so that the gates
    # run across the cell, with their outer contacts centred on the edge. A row mirrored onto
    # either edge lays its devices onto the same contacts and diffusion, which the rows share.
    # Each device's outer contact is 0.22 um from its centre, and its gate line is 0.15 um
    # wide and reaches 0.34 um (w=0.42) or 0.55 um (w=0.84) either side of the centre.
    set pg_x 0.65
    set pd_x 1.75
    set pu_x 1.75
    set low_y 0.22
    set high_y [expr {$height - 0.22}]
    foreach {cell x y} [list bitcell_pg $pg_x $low_y bitcell_pd $pd_x $low_y bitcell_pu $pu_x $high_y] {
        mem::place $cell 90 $x $y
        mem::place $cell 90 [expr {$width - $x}] $y
    }
    set low_y1 [expr {$low_y - 0.075}]
    set low_y2 [expr {$low_y + 0.075}]
    set high_y1 [expr {$high_y - 0.075}]
    set high_y2 [expr {$high_y + 0.075}]

    # access gates up to their wordline contacts near the cell's outer edges
    set wl_x 0.35
    both poly 0.215 $low_y1 [expr {$pg_x - 0.3}] $low_y2
    both poly 0.215 $low_y1 0.365 [expr {$wordline_y + 0.165}]
    both poly 0.215 [expr {$wordline_y - 0.165}] 0.485 [expr {$wordline_y + 0.165}]
    both polycont [expr {$wl_x - 0.085}] [expr {$wordline_y - 0.085}] \
        [expr {$wl_x + 0.085}] [expr {$wordline_y + 0.085}]
    both li [expr {$wl_x - 0.085}] [expr {$wordline_y - 0.165}] \
        [expr {$wl_x + 0.085}] [expr {$wordline_y + 0.165}]
    both mcon [expr {$wl_x - 0.085}] [expr {$wordline_y - 0.085}] \
        [expr {$wl_x + 0.085}] [expr {$wordline_y + 0.085}]

    # Inverter gates: one poly strap each from the pull-down gate to the pull-up gate, next
    # to the centre line. Each strap takes the other side's node on a pad, the left strap
    # above the wordline and the right one below it, so that the two node wires pass.
    set strap_x1 [expr {$pd_x + 0.495}]
    set strap_x2 [expr {$strap_x1 + 0.15}]
    both poly [expr {$pd_x + 0.5}] $low_y1 $strap_x2 $low_y2
    both poly [expr {$pu_x + 0.3}] $high_y1 $strap_x2 $high_y2
    both poly $strap_x1 $low_y1 $strap_x2 $high_y2
    set pad_y [list [expr {$wordline_y + 0.45}] [expr {$wordline_y - 0.45}]]
    set pad_x [expr {$strap_x2 - 0.135}]
    foreach side {0 1} y $pad_y {
        set x1 [expr {$strap_x2 - 0.27}]
        set x2 $strap_x2
        set cx $pad_x
        if {$side} {
            set x1 [expr {$width - $x1}]
            set x2 [expr {$width - $x2}]
            set cx [expr {$width - $cx}]
        }
        lmon::rect poly $x1 [expr {$y - 0.165}] $x2 [expr {$y + 0.165}]
        lmon::square polycont $cx $y 0.17
        lmon::rect li [expr {$cx - 0.085}] [expr {$y - 0.165}] [expr {$cx + 0.085}] [expr {$y + 0.165}]
    }

    # Storage nodes on li: access drain to pull-down drain, up to the pull-up drain, then
    # across to the far strap's pad
    set inner_y1 [expr {$low_y + 0.22 - 0.085}]
    set inner_y2 [expr {$low_y + 0.22 + 0.085}]
    both li [expr {$pg_x + 0.2}] $inner_y1 [expr {$pd_x - 0.4}] $inner_y2
    set node_x [expr {$pu_x - 0.23}]
    both li $node_x $inner_y1 [expr {$node_x + 0.17}] [expr {$high_y - 0.22 + 0.085}]
    foreach side {0 1} y [lreverse $pad_y] {
        set x1 $node_x
        set x2 [expr {$width - $pad_x + 0.085}]
        if {$side} {
            set x1 [expr {$width - $x1}]
            set x2 [expr {$width - $x2}]
        }
        lmon::rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    }

    # bitline contacts and the vss contact on the lower edge, li to metal2
    lmon::rect li [expr {$pd_x + 0.4}] -0.085 [expr {$width - $pd_x - 0.4}] 0.085
    foreach x [list $bl_x $centre $blb_x] {
        lmon::square mcon $x 0 0.17
        lmon::rect m1 [expr {$x - 0.145}] -0.115 [expr {$x + 0.145}] 0.115
        lmon::via1 $x 0
    }

    # Taps at the cell's left corners, shared by the four cells round them, and the vpw line.
    # The core adds the same on the right edge of the last column.
    ptap 0 0
    ntap 0 $height

    # pull-up sources to the vdda rail
    both mcon [expr {$pu_x - 0.085}] [expr {$height - 0.085}] [expr {$pu_x + 0.085}] [expr {$height + 0.085}]

    # n-well band, merged with the band of the mirrored row above
    lmon::rect nwell -0.305 $nwell_y $width [expr {$height + 0.385}]

    # rails and lines
    set half_wl [expr {$wordline_width / 2.0}]
    set half_vdda [expr {$vdda_width / 2.0}]
    set half_bl [expr {$bitline_width / 2.0}]
    set half_strap [expr {$strap_width / 2.0}]
    lmon::rect m1 0 [expr {$wordline_y - $half_wl}] $width [expr {$wordline_y + $half_wl}]
    lmon::rect m1 -0.145 [expr {$height - $half_vdda}] $width [expr {$height + $half_vdda}]
    foreach x [list $bl_x $blb_x] {
        lmon::rect m2 [expr {$x - $half_bl}] 0 [expr {$x + $half_bl}] $height
    }
    foreach x [list 0 $centre] {
        lmon::rect m2 [expr {$x - $half_strap}] 0 [expr {$x + $half_strap}] $height
    }

    # ports, in the order of the schematic
    set pins [list \
        bl metal2 [expr {$bl_x - $half_bl}] 0.8 [expr {$bl_x + $half_bl}] 1.2 \
        blb metal2 [expr {$blb_x - $half_bl}] 0.8 [expr {$blb_x + $half_bl}] 1.2 \
        wl metal1 1.0 [expr {$wordline_y - $half_wl}] 1.4 [expr {$wordline_y + $half_wl}] \
        vdda metal1 1.0 [expr {$height - $half_vdda}] 1.4 [expr {$height + $half_vdda}] \
        vss metal2 [expr {$centre - $half_strap}] 0.8 [expr {$centre + $half_strap}] 1.2 \
        vpw metal2 [expr {-$half_strap}] 0.8 $half_strap 1.2]
    set index 1
    foreach {name layer x1 y1 x2 y2} $pins {
        lmon::pin $name $index $layer $x1 $y1 $x2 $y2
        incr index
    }
    select clear
    box values 0 0 0 0
}
