# One column of the periphery: write driver, sense amplifier and precharge (cells/column.spice),
# at the array's column pitch. x below is measured from the column's centre line.

namespace eval periph {}

proc periph::column {} {
    set pitch $mem::column_pitch
    set half [expr {$pitch / 2.0}]
    set bl [expr {$mem::bl_x - $half}]
    set blb [expr {$mem::blb_x - $half}]
    set bitline $mem::bitline_width
    if {$pitch < 4.0 - 1e-9 || $bl > -1.3 + 1e-9 || $blb < 1.3 - 1e-9} {
        error "column: needs a pitch of 4 um or more and bitlines at least 1.3 um off the centre line"
    }
    if {abs($half * 200 - round($half * 200)) > 1e-6} {
        error "column: the centre line falls off the 5 nm grid at a pitch of $pitch um"
    }

    # device cells, every one with its diffusion centred on its origin
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set bare {guard 0 topc 0 botc 0}
    device col_wdrv $nfet [dict merge $bare {w 1.5 l 0.15}]
    device col_inv_n $nfet [dict merge $bare {w 0.42 l 0.15}]
    device col_inv_p $pfet [dict merge $bare {w 0.84 l 0.15}]
    device col_pair $nfet [dict merge $bare {w 1.5 l 0.3}]
    device col_cross_n $nfet [dict merge $bare {w 0.84 l 0.15}]
    device col_cross_p $pfet [dict merge $bare {w 0.84 l 0.15}]
    device col_reset $pfet [dict merge $bare {w 0.42 l 0.15}]
    device col_tail $nfet [dict merge $bare {w 0.5 l 0.15}]
    device col_precharge $pfet [dict merge $bare {w 0.84 l 0.15}]
    device col_equalise $pfet [dict merge $bare {w 0.42 l 0.15}]

    load column
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    select clear
    set ::lmon::origin [list $half 0]

    # Heights from the bottom edge. A gate contact's centre sits 0.275 um from n diffusion
    # and 0.32 um from p diffusion, the kit's own spacing.
    set height 21.5
    set y_vdd0 0.45
    set y_inv_p 1.44
    set y_inv_gate 2.23
    set y_inv_n 2.81
    set y_vss1 3.6
    set y_data_gate 4.12
    set y_stack 5.375
    set y_wen_gate 6.4
    set y_vss2 6.91
    set y_vdd3 [expr {$y_vss2 + 2.72}]
    set y_reset_gate 10.17
    set y_reset 10.7
    set y_cross_p 11.8
    set y_cross_low 12.54
    set y_x1_jog 12.7
    set y_cross_high 13.09
    set y_cross_n 13.785
    set y_x2_jog 14.47
    set y_pair_gate 14.65
    set y_pair 15.675
    set y_sae 16.0
    set y_tail_bar 16.68
    set y_tail 17.185
    set y_tail_gate 17.71
    set y_vss4 18.25
    set y_pre_gate 18.76
    set y_equalise 19.29
    set y_pre_bridge 19.65
    set y_precharge 20.22
    set y_vdd5 21.11

    set left [expr {-$half}]
    set right $half

    # Rails with their taps; the kit cells' row keeps its own. Taps stop 0.2 um short of
    # the edges, which keeps their implant inside the column and the n-taps inside the n-well.
    set inside [spread $left $right 0.5 0.45]
    set tap_left [expr {$left + 0.2}]
    set tap_right [expr {$right - 0.2}]
    foreach {y kind} [list $y_vdd0 ntap $y_vss1 ptap $y_vss2 none $y_vdd3 none $y_vss4 ptap $y_vdd5 ntap] {
        rail $y $left $right none
        if {$kind ne "none"} {
            rail $y $tap_left $tap_right $kind $inside
        }
    }

    # n-wells, across the full width so that neighbouring columns join them
    rect nwell $left 0 $right [expr {$y_inv_p + 0.73}]
    rect nwell $left [expr {$y_vss2 + 1.305}] $right [expr {$y_cross_p + 0.73}]
    rect nwell $left 18.65 $right $height

    # Inverter of the write data, its gates joined between the two devices and contacted
    # on the data lane
    set x_inv -0.66
    set x_data 0.44
    place col_inv_p $x_inv $y_inv_p
    place col_inv_n $x_inv $y_inv_n
    rect poly [expr {$x_inv - 0.075}] [expr {$y_inv_p + 0.42}] [expr {$x_inv + 0.075}] [expr {$y_inv_n - 0.21}]
    wire poly $x_inv $y_inv_gate $x_data $y_inv_gate 0.15
    gate_contact $x_data $y_inv_gate
    set x_source [expr {$x_inv - 0.22}]
    set x_drain [expr {$x_inv + 0.22}]
    rect m1 [expr {$x_source - 0.115}] [expr {$y_vdd0 + 0.2}] [expr {$x_source + 0.115}] $y_inv_p
    rect m1 [expr {$x_source - 0.115}] $y_inv_n [expr {$x_source + 0.115}] [expr {$y_vss1 - 0.2}]
    rect m1 [expr {$x_drain - 0.115}] $y_inv_p [expr {$x_drain + 0.115}] $y_inv_n
    via1 $x_drain $y_inv_n v v

    # Write driver: bl - wen - n1 - db - vss - d - n2 - wen - blb in one diffusion,
    # data gates contacted below it, wen gates above
    foreach x {-0.66 -0.22 0.22 0.66} {
        place col_wdrv $x $y_stack
    }
    set y_stack_low [expr {$y_stack - 0.75}]
    set y_stack_high [expr {$y_stack + 0.75}]
    foreach {x_gate x_pad} [list -0.22 -$x_data 0.22 $x_data] {
        rect poly [expr {$x_gate - 0.075}] [expr {$y_data_gate - 0.075}] [expr {$x_gate + 0.075}] $y_stack_low
        wire poly $x_gate $y_data_gate $x_pad $y_data_gate 0.15
        gate_contact $x_pad $y_data_gate
        via1 $x_pad $y_data_gate h v
    }
    rect m2 [expr {$x_data - 0.1}] 0 [expr {$x_data + 0.1}] $y_data_gate
    via1 $x_data $y_inv_gate v v
    rect m2 [expr {-$x_data - 0.1}] $y_inv_n [expr {-$x_data + 0.1}] $y_data_gate

    # wen gates down to their line, vss up to the rail, bitlines in from the sides
    foreach side {-1 1} {
        set x [expr {$side * 0.66}]
        set x_pad [expr {$side * 0.7}]
        rect poly [expr {$x - 0.075}] $y_stack_high [expr {$x + 0.075}] $y_wen_gate
        gate_contact $x_pad $y_wen_gate
        via1 $x_pad $y_wen_gate h v
        rect m2 [expr {$x_pad - 0.1}] $y_stack [expr {$x_pad + 0.1}] $y_wen_gate
        via2 $x_pad $y_stack v
    }
    rect m3 $left [expr {$y_stack - 0.2}] $right [expr {$y_stack + 0.2}]
    rect m1 -0.115 $y_stack_high 0.115 [expr {$y_vss2 - 0.2}]
    wire m1 $bl $y_stack -0.88 $y_stack 0.26
    via1 $bl $y_stack h v
    wire m1 0.88 $y_stack $blb $y_stack 0.26
    via1 $blb $y_stack h v

    # Latch row: XL1 | tap | XL2 mirrored, set inputs (A) facing the centre
    set y_row $y_vss2
    kit_cell nand2_1 -1.61 $y_row
    kit_cell tapvpwrvgnd_1 -0.23 $y_row
    kit_cell nand2_1 0.23 $y_row h
    set y_pin [expr {$y_row + 1.19}]
    set y_q [expr {$y_row + 2.0}]
    set y_qb [expr {$y_row + 0.6}]

    # q from XL1's output over to XL2's B, qb from XL2's output back to XL1's B
    licon_m1 -0.91 $y_q h
    wire m1 -0.91 $y_q 1.345 $y_q 0.23
    wire m1 1.345 $y_pin 1.345 $y_q 0.23
    licon_m1 1.345 $y_pin v
    licon_m1 0.66 $y_qb h
    wire m1 0.66 $y_qb -1.345 $y_qb 0.23
    wire m1 -1.345 $y_qb -1.345 $y_pin 0.23
    licon_m1 -1.345 $y_pin v

    # q down to the bottom edge on metal4, over the tap cell
    stack 0 $y_q 4
    centred m3 0 $y_q 0.5 0.5
    rect m4 -0.15 0 0.15 $y_q

    # outn and outp from the sense amplifier down to the set inputs
    foreach side {-1 1} {
        set x_pin [expr {$side * 0.505}]
        licon_m1 $x_pin $y_pin h
        via1 $x_pin $y_pin v v
        set x_lane [expr {$side * 0.45}]
        rect m2 [expr {$x_lane - 0.1}] $y_pin [expr {$x_lane + 0.1}] $y_reset
        via1 [expr {$side * 0.4}] $y_reset v v
    }

    # Sense amplifier. Each half is a column of devices on two contact lines, x1 at the
    # outside: reset pair (x1 reset, outn reset), cross-coupled PMOS, cross-coupled NMOS.
    set gate_reset_outer 1.06
    set gate_cross 0.62
    foreach side {-1 1} {
        set x [expr {$side * $gate_cross}]
        place col_reset [expr {$side * $gate_reset_outer}] $y_reset
        place col_reset $x $y_reset
        place col_cross_p $x $y_cross_p
        place col_cross_n $x $y_cross_n

        # vdd contact line from the rail up through both PMOS rows
        set x_vdd [expr {$side * 0.84}]
        rect m1 [expr {$x_vdd - 0.115}] [expr {$y_vdd3 + 0.2}] [expr {$x_vdd + 0.115}] $y_cross_p

        # outn (outp) through both PMOS rows and the gap up to the NMOS
        set x_out [expr {$side * 0.4}]
        rect m1 [expr {$x_out - 0.115}] $y_reset [expr {$x_out + 0.115}] $y_cross_n

        # x1 (x2) from the reset up the outside and in to the NMOS
        set x_reset [expr {$side * 1.28}]
        rect m1 [expr {$x_reset - 0.115}] $y_reset [expr {$x_reset + 0.115}] $y_x1_jog
        wire m1 $x_reset $y_x1_jog $x_vdd $y_x1_jog 0.23
        rect m1 [expr {$x_vdd - 0.115}] $y_x1_jog [expr {$x_vdd + 0.115}] $y_cross_n

        # PMOS and NMOS gates joined across the well edge
        rect poly [expr {$x - 0.075}] [expr {$y_cross_p + 0.42}] [expr {$x + 0.075}] [expr {$y_cross_n - 0.42}]
    }

    # reset gates joined under the row, one contact on the centre line
    set y_bottom [expr {$y_reset - 0.21}]
    foreach x [list -$gate_reset_outer -$gate_cross $gate_cross $gate_reset_outer] {
        rect poly [expr {$x - 0.075}] [expr {$y_reset_gate - 0.075}] [expr {$x + 0.075}] $y_bottom
    }
    wire poly -$gate_reset_outer $y_reset_gate $gate_reset_outer $y_reset_gate 0.15
    gate_contact 0 $y_reset_gate

    # Cross-coupling: the left gates (outp) reach over to outp low in the gap, the right
    # gates (outn) reach over to outn higher up
    wire poly -$gate_cross $y_cross_low 0.1 $y_cross_low 0.15
    gate_contact 0.1 $y_cross_low
    wire m1 0.1 $y_cross_low 0.4 $y_cross_low 0.23
    wire poly $gate_cross $y_cross_high -0.1 $y_cross_high 0.15
    gate_contact -0.1 $y_cross_high
    wire m1 -0.1 $y_cross_high -0.4 $y_cross_high 0.23

    # Input pair, both devices in one orientation (x on the left, tail on the right).
    # x1 drops straight to the NMOS, x2 jogs in from the right.
    place col_pair -0.575 $y_pair
    place col_pair 0.575 $y_pair
    set y_pair_bottom [expr {$y_pair - 0.75}]
    set y_pair_top [expr {$y_pair + 0.75}]
    rect m1 -0.985 [expr {$y_cross_n + 0.42}] -0.755 $y_pair_bottom
    rect m1 0.725 [expr {$y_cross_n + 0.42}] 0.955 $y_x2_jog
    wire m1 0.84 $y_x2_jog 0.28 $y_x2_jog 0.23
    rect m1 0.165 $y_x2_jog 0.395 $y_pair_bottom

    # pair gates out to pads under the bitlines
    foreach side {-1 1} {
        set x [expr {$side * 0.575}]
        set x_pad [expr {$side * 1.3}]
        set x_line [expr {$side == -1 ? $bl : $blb}]
        rect poly [expr {$x - 0.15}] [expr {$y_pair_gate - 0.075}] [expr {$x + 0.15}] $y_pair_bottom
        wire poly $x $y_pair_gate $x_pad $y_pair_gate 0.15
        gate_contact $x_pad $y_pair_gate
        wire m1 $x_pad $y_pair_gate $x_line $y_pair_gate 0.23
        via1 $x_line $y_pair_gate h v
    }

    # tail: the pair's sources and the tail device's drain on one bar
    place col_tail -0.22 $y_tail
    place col_tail 0.22 $y_tail
    set y_tail_bottom [expr {$y_tail - 0.25}]
    set y_tail_top [expr {$y_tail + 0.25}]
    wire m1 -0.28 $y_tail_bar 0.87 $y_tail_bar 0.23
    rect m1 -0.395 $y_pair_top -0.165 $y_tail_bar
    rect m1 0.755 $y_pair_top 0.985 $y_tail_bar
    rect m1 -0.115 $y_tail_bar 0.115 $y_tail_bottom
    foreach x {-0.44 0.44} {
        rect m1 [expr {$x - 0.115}] $y_tail [expr {$x + 0.115}] [expr {$y_vss4 - 0.2}]
    }

    # sae: tail gates joined above the row, a lane on the centre line down to the reset
    # contact, and the line across the column
    foreach x {-0.22 0.22} {
        rect poly [expr {$x - 0.075}] $y_tail_top [expr {$x + 0.075}] [expr {$y_tail_gate + 0.075}]
    }
    wire poly -0.22 $y_tail_gate 0.22 $y_tail_gate 0.15
    gate_contact 0 $y_tail_gate
    via1 0 $y_tail_gate h v
    via1 0 $y_reset_gate v v
    rect m2 -0.1 $y_reset_gate 0.1 $y_tail_gate
    via2 0 $y_sae v
    rect m3 $left [expr {$y_sae - 0.2}] $right [expr {$y_sae + 0.2}]

    # Precharge: equaliser below, the two precharge devices above sharing vdd, all three
    # gates joined in poly and contacted under the equaliser
    place col_equalise 0 $y_equalise
    place col_precharge -0.22 $y_precharge
    place col_precharge 0.22 $y_precharge
    rect poly -0.075 $y_pre_gate 0.075 [expr {$y_equalise - 0.21}]
    gate_contact 0 $y_pre_gate
    via1 0 $y_pre_gate h v
    rect m2 -0.1 $y_pre_gate 0.1 $y_equalise
    via2 0 $y_equalise v
    rect m3 $left [expr {$y_equalise - 0.2}] $right [expr {$y_equalise + 0.2}]
    rect poly -0.075 [expr {$y_equalise + 0.21}] 0.075 $y_pre_bridge
    wire poly -0.22 $y_pre_bridge 0.22 $y_pre_bridge 0.15
    foreach x {-0.22 0.22} {
        rect poly [expr {$x - 0.075}] $y_pre_bridge [expr {$x + 0.075}] [expr {$y_precharge - 0.42}]
    }
    rect m1 -0.115 $y_precharge 0.115 [expr {$y_vdd5 - 0.2}]
    foreach {x_device x_line} [list -0.22 $bl 0.22 $blb -0.44 $bl 0.44 $blb] {
        set y [expr {abs($x_device) < 0.3 ? $y_equalise : $y_precharge}]
        wire m1 $x_device $y $x_line $y 0.23
        via1 $x_line $y h v
    }

    # bitlines from the top edge down to the write driver
    foreach x [list $bl $blb] {
        rect m2 [expr {$x - $bitline / 2.0}] [expr {$y_stack - 0.2}] [expr {$x + $bitline / 2.0}] $height
    }

    # vdd and vss rails joined by metal4 straps either side of q
    foreach {x rails} [list -0.85 [list $y_vdd0 $y_vdd3 $y_vdd5] 0.85 [list $y_vss1 $y_vss2 $y_vss4]] {
        foreach y $rails {
            via1 $x $y v v
            via2 $x $y v
            via3 $x $y h
            centred m3 $x $y 0.5 0.5
        }
        rect m4 [expr {$x - 0.15}] [lindex $rails 0] [expr {$x + 0.15}] [lindex $rails end]
    }

    # ports, in the order of the schematic
    set index 1
    foreach {net layer x1 y1 x2 y2} [list \
            bl metal2 [expr {$bl - $bitline / 2.0}] [expr {$height - 0.3}] [expr {$bl + $bitline / 2.0}] $height \
            blb metal2 [expr {$blb - $bitline / 2.0}] [expr {$height - 0.3}] [expr {$blb + $bitline / 2.0}] $height \
            pre_b metal3 $left [expr {$y_equalise - 0.2}] [expr {$left + 0.3}] [expr {$y_equalise + 0.2}] \
            wen metal3 $left [expr {$y_stack - 0.2}] [expr {$left + 0.3}] [expr {$y_stack + 0.2}] \
            sae metal3 $left [expr {$y_sae - 0.2}] [expr {$left + 0.3}] [expr {$y_sae + 0.2}] \
            d metal2 [expr {$x_data - 0.1}] 0 [expr {$x_data + 0.1}] 0.3 \
            q metal4 -0.15 0 0.15 0.3 \
            vdd metal1 $left [expr {$y_vdd5 - 0.24}] [expr {$left + 0.3}] [expr {$y_vdd5 + 0.24}] \
            vss metal1 $left [expr {$y_vss4 - 0.24}] [expr {$left + 0.3}] [expr {$y_vss4 + 0.24}]] {
        pin $net $index $layer $x1 $y1 $x2 $y2
        incr index
    }

    # where the level above meets a column
    variable column_ports
    set column_ports [dict create height $height bl $mem::bl_x blb $mem::blb_x \
        d [expr {$half + $x_data}] q $half \
        pre_b $y_equalise wen $y_stack sae $y_sae \
        vdd [list $y_vdd0 $y_vdd3 $y_vdd5] vss [list $y_vss1 $y_vss2 $y_vss4]]
    dict set column_ports outline [list 0 0 $pitch $height]
    set ::lmon::origin {0 0}
}
