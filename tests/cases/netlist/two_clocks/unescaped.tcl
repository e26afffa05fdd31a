# Two-clock case with unescaped brackets

# string match reads [*] as a set holding only '*', so the held pattern names nothing
set crossing_list {}
lappend crossing_list {clk_a clk_lane* {g_slot[*].u_slot.held* {g_slot\[*\].u_slot.toggle}}}
