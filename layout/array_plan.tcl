# Array floorplan shared by the core and its periphery, in um from the core's origin, which
# is the lower-left corner of its 16 x 16 bitcell grid

namespace eval mem {
    # bitcell footprint; row r is mirrored about its lower edge when r is odd, so that
    # neighbouring rows share their vss and bitline contacts
    variable column_pitch 5.0
    variable row_pitch 2.72

    # bitlines: metal2, vertical through every row, at these x within a column, leaving the
    # core at its bottom edge (y = core_bottom) where the column periphery meets them
    variable bl_x 0.7
    variable blb_x 4.3
    variable bitline_width 0.3

    # wordline of an unmirrored row: this layer, at this y within the row, leaving the core
    # at its left edge (x = core_left) where the wordline drivers meet it
    variable wordline_layer metal1
    variable wordline_y 1.36
    variable wordline_width 0.3

    # supplies in every cell: vdda on metal1 along the PMOS edge of each row pair, vss on
    # metal2 down the centre of each column, vpw on metal2 down each column edge
    variable vdda_width 0.48
    variable strap_width 0.3

    # lower edge of the n-well band in an unmirrored row
    variable nwell_y 1.6

    # Core outline. The deep n-well sits 2 um outside the grid, and the outline keeps the
    # 4.5 um that it needs from any other n-well, so blocks may abut the outline.
    variable deep_nwell_margin 2.0
    variable core_left -6.5
    variable core_bottom -6.5
    variable core_right 86.5
    variable core_top 50.02

    # Supply straps of the core for the level above: metal1 bars along the top of the core,
    # from the deep n-well's left edge (x = -deep_nwell_margin) to core_right.
    # The vdda bar is the upper side of the deep n-well's ring. Metal3 and above are free
    # over the whole core.
    variable vdda_y 45.55
    variable vpw_y 47.0
    variable vss_y 48.5
    variable supply_width 0.8
}

# y of the wordline of row r from the core's origin
proc mem::wordline_at {r} {
    variable row_pitch
    variable wordline_y
    set base [expr {$r * $row_pitch}]
    if {$r % 2} {
        return [expr {$base + $row_pitch - $wordline_y}]
    }
    return [expr {$base + $wordline_y}]
}
