# Setting crossing case

set crossing_list {}
lappend crossing_list {clk_ctl clk_data {shift_a* shift_b* shift_c*}}
