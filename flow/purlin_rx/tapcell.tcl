# Receiver tap cells

source [file join [file dirname [info script]] floorplan.tcl]

# Cut the rows around each slice
# A halo as wide as the gaps between slices and as tall as the channels at the die's
# edge leaves rows only in the band, so that no cell of the top lands where its wires
# would have to cross a slice.
tapcell -distance 14 -tapcell_master $::env(TAP_CELL_NAME) \
    -halo_width_x [expr {$::slice_gap + 0.1}] -halo_width_y [expr {$::slice_edge_y + 0.1}]
