# Lane slice pins

# Face the front end on the top edge, and the receiver's logic on the bottom edge
# The deskew code leaves the bottom edge, since the receiver's registers read it back
# as well as sending it to the front end, and a read from the top edge would cross the slice.
set front_end {}
set logic {}
foreach port [get_ports *] {
    set name [get_name $port]
    if {[regexp {^(lclk|deser_even|deser_odd|trim|deskew_en|lane_rst)(\[[0-9]+\])?$} $name]} {
        lappend front_end $name
    } else {
        lappend logic $name
    }
}
set_io_pin_constraint -pin_names $front_end -region top:*
set_io_pin_constraint -pin_names $logic -region bottom:*
