# Two-clock case with two stale patterns

# flag names flip-flops that start no crossing, and gone names none at all
set crossing_list {}
lappend crossing_list {clk_a clk_lane* {
    {g_slot\[*\].u_slot.held*} {g_slot\[*\].u_slot.toggle}
    {g_slot\[*\].u_slot.flag*} {g_slot\[*\].u_slot.gone*}
}}
