# Two-clock case, held values only

set crossing_list {}
for {set slot 0} {$slot < 2} {incr slot} {
    lappend crossing_list [list clk_a clk_lane$slot [list "g_slot\\\[$slot\\\].u_slot.held*"]]
}
