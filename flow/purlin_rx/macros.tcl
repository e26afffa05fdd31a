# Receiver slice placement

source [file join [file dirname [info script]] floorplan.tcl]
set block [ord::get_db_block]
set die_height [ord::dbu_to_microns [[$block getDieArea] dy]]
lassign [slice_size] width height

# Find each lane's slice
# The database keeps the brackets of a generate block's name escaped.
set slices {}
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getType] ne "BLOCK"} { continue }
    if {![regexp {^g_lane\\?\[([0-9]+)\\?\]\.u_slice$} [$inst getName] -> lane]} {
        error "macros: unexpected block [$inst getName]"
    }
    dict set slices $lane $inst
}
if {[dict size $slices] != 18} {
    error "macros: found [dict size $slices] slices, not 18"
}

# Place lanes 0 to 8 mirrored, so that their front end ports face the bottom edge
dict for {lane inst} $slices {
    if {$lane < 9} {
        set y $::slice_edge_y
        set orientation MX
    } else {
        set y [expr {$die_height - $::slice_edge_y - $height}]
        set orientation R0
    }
    place_macro -macro_name [$inst getName] -location [list [slice_left $lane $width] $y] \
        -orientation $orientation
}
