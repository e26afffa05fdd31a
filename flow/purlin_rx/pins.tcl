# Receiver pins

source [file join [file dirname [info script]] floorplan.tcl]
lassign [slice_size] width height

# Return the ports of a bus whose bits fall in an index range
proc bus_bits {bus first count} {
    set names {}
    for {set bit $first} {$bit < $first + $count} {incr bit} { lappend names "$bus\[$bit\]" }
    return $names
}

# Place each lane's front end ports on the die's edge beside its slice
set lane_ports {}
for {set lane 0} {$lane < 18} {incr lane} {
    set names [list "lclk\[$lane\]" "lane_rst\[$lane\]"]
    lappend names {*}[bus_bits deser_even [expr {4 * $lane}] 4] {*}[bus_bits deser_odd [expr {4 * $lane}] 4]
    lappend names {*}[bus_bits trim [expr {7 * $lane}] 7] {*}[bus_bits deskew_code [expr {7 * $lane}] 7]
    lappend names {*}[bus_bits deskew_en [expr {127 * $lane}] 127]
    set left [slice_left $lane $width]
    set right [expr {$left + $width}]
    set side [expr {$lane < 9 ? "bottom" : "top"}]
    set_io_pin_constraint -pin_names $names -region $side:$left-$right
    foreach name $names { dict set lane_ports $name 1 }
}

# Place the host's ports on the left and the data and replica ports on the right
# Both stay beside the band, since the slices leave no room for their wires.
set left_ports {}
set right_ports {}
foreach port [get_ports *] {
    set name [get_name $port]
    if {[dict exists $lane_ports $name]} { continue }
    if {[regexp {^(clk125|rst_n|psel|penable|pwrite|paddr|pwdata|prdata|pready|pslverr)(\[|$)} $name]} {
        lappend left_ports $name
    } elseif {[regexp {^rx_data\[([0-9]+)\]$} $name -> bit] && $bit < 128} {
        lappend left_ports $name
    } else {
        lappend right_ports $name
    }
}
set die_height [ord::dbu_to_microns [[[ord::get_db_block] getDieArea] dy]]
set band_bottom [expr {$::slice_edge_y + $height}]
set band_top [expr {$die_height - $::slice_edge_y - $height}]
set_io_pin_constraint -pin_names $left_ports -region left:$band_bottom-$band_top
set_io_pin_constraint -pin_names $right_ports -region right:$band_bottom-$band_top
