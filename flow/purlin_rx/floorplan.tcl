# Receiver slice floorplan

# Set where the slices stand, for macros.tcl and pins.tcl
# Lanes 0 to 8 stand along the bottom edge and 9 to 17 along the top, each row
# 20 um in from the edge and 15 um between slices, where the deskew code's wires pass
# from the band to the die's edge. The stock flow sources this file
# inside a procedure, so the settings are global by name.
set ::slice_edge_x 20.24
set ::slice_edge_y 19.04
set ::slice_gap 14.72

# Return the slice's master and its width and height in um
proc slice_size {} {
    set master [[ord::get_db] findMaster rx_lane_slice]
    if {$master eq "NULL"} { error "floorplan: no rx_lane_slice master is loaded" }
    return [list [ord::dbu_to_microns [$master getWidth]] [ord::dbu_to_microns [$master getHeight]]]
}

# Return the left edge of a lane's slice in um
proc slice_left {lane width} {
    return [expr {$::slice_edge_x + ($lane % 9) * ($width + $::slice_gap)}]
}
