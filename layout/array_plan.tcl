# Array floorplan shared by the core and its periphery, in um from the core's lower-left corner

namespace eval mem {
    # bitcell footprint; row r is mirrored about its lower edge when r is odd, so that
    # neighbouring rows share their vss and bitline contacts
    variable column_pitch 5.0
    variable row_pitch 3.6

    # bitlines: metal2, vertical through every row, at these x within a column, leaving the
    # core at its bottom edge (y = 0) where the column periphery meets them
    variable bl_x 0.7
    variable blb_x 4.3
    variable bitline_width 0.3

    # wordline of an unmirrored row: this layer, at this y within the row, leaving the core
    # at its left edge (x = 0) where the wordline drivers meet it
    variable wordline_layer metal1
    variable wordline_y 1.8
    variable wordline_width 0.3
}

# y of the wordline of row r from the core's lower edge
proc mem::wordline_at {r} {
    variable row_pitch
    variable wordline_y
    set base [expr {$r * $row_pitch}]
    if {$r % 2} {
        return [expr {$base + $row_pitch - $wordline_y}]
    }
    return [expr {$base + $wordline_y}]
}
