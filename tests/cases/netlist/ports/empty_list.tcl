# Single-clock case with an empty list

set crossing_list {}
