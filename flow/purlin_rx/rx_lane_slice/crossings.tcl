# Lane slice crossings

# Registers that may launch a path from one clock into another, as globs of flat
# instance names. flow/crossings.tcl marks every other launching register.
set crossing_list {}

# Control to data path
# The slip and word delay, which the lane copies into rclk250 at every meas_start
lappend crossing_list {clk125 rclk250 {u_align.slip* u_align.word_delay*}}

# Data path to control
# The lane results that the handshake's acknowledge guards
lappend crossing_list {rclk250 clk125 {
    u_lane.even_straight* u_lane.odd_straight* u_lane.even_major* u_lane.odd_major* u_lane.prbs_pass* u_lane.frame_pass* u_lane.lane_match*
    u_lane.frame_lane* u_lane.marker_phase* u_lane.marker_found* u_lane.marker_slip*
}}

# Lane FIFO
# The entries and the write pointer, whose top bit synthesis may keep in write_binary,
# and the write-side reset from the read side
lappend crossing_list {lclk rclk250 {u_lane.fifo.entries* u_lane.fifo.write_gray* u_lane.fifo.write_binary*}}
lappend crossing_list {rclk250 lclk {u_lane.fifo.write_clear*}}

source [file join [file dirname [info script]] .. .. crossings.tcl]
