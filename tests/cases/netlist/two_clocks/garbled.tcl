# Two-clock case with a Tcl error

set crossing_list {}
lappend crossing_list [list clk_a clk_lane0 {g_slot\[0\].u_slot.held*}
