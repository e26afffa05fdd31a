# Two-clock case with an entry that names no capture clock

set crossing_list {}
lappend crossing_list {clk_a {g_slot\[*\].u_slot.held*}}
