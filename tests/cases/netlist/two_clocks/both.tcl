# Two-clock case, held values and toggles

set crossing_list {}
lappend crossing_list {clk_a clk_lane* {{g_slot\[*\].u_slot.held*} {g_slot\[*\].u_slot.toggle}}}
