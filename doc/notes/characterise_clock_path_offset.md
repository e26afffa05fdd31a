# Deskew table off the real clock path at ss_cold

In CI the review configuration's ss_cold lane stopped in its characterisation, which refused a 79 ps difference between the deskew line's delay at code 0 in the clock path run and in the deskew table. At tt, ss and ff the two agreed within 7 ps.

The cause is the edge that drives the line. The table's lines are driven from a clean source with 40 ps edges, while in the clock path run the line is driven by clk_rx, whose delay grows to 421 ps at ss_cold and whose edge slows with it. The first stages of the line then take longer, so every code's delay is about 79 ps later than the table said.

The fix keeps the table for each code's step and moves the whole table, and the replica's, by the difference that the clock path run measures at code 0, folded into half a period (`clock_path_offset` in `benches/characterise.py`). A difference beyond 200 ps is still refused. At ss_cold the model then trains lane 0 to code 33 with 213 ps of margin. On the CI parameters at tt, ss and ff the shift of -5, +2 and -7 ps moves lane 0 from codes 34, 51 and 32 to 35, 28 and 33: at ss the sweep then finds the fail band below the eye and takes the eye one UI lower.
