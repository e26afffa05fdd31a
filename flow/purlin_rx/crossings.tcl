# Receive logic crossings

# Registers that may launch a path from one clock into another, as globs of flat
# instance names. flow/crossings.tcl marks every other launching register.
set crossing_list {}

# Control to data path
# The handshake's request toggle and held command, the data path reset, the registered
# LINK_UP that feeds u_link_sync and clears rx_valid, and the static lane settings and map
# shifts, which each lane and rx_data word copies into rclk250 at every meas_start
lappend crossing_list {clk125 rclk250 {
    u_handshake.req_toggle* u_handshake.held_command*
    u_sequencer.datapath_reset* link_up_local*
    {g_lane\[*\].u_slice.u_align.slip*} {g_lane\[*\].u_slice.u_align.word_delay*}
    u_sequencer.expect_lane* lane_shift*
}}

# Data path to control
# The handshake's acknowledge toggle, the clock detector's divider bit and the lane
# results that the acknowledge guards
lappend crossing_list {rclk250 clk125 {
    u_handshake.ack_toggle* {divider\[2\]*}
    {g_lane\[*\].u_slice.u_lane.even_straight*} {g_lane\[*\].u_slice.u_lane.odd_straight*}
    {g_lane\[*\].u_slice.u_lane.even_major*} {g_lane\[*\].u_slice.u_lane.odd_major*} {g_lane\[*\].u_slice.u_lane.prbs_pass*}
    {g_lane\[*\].u_slice.u_lane.frame_pass*} {g_lane\[*\].u_slice.u_lane.lane_match*} {g_lane\[*\].u_slice.u_lane.frame_lane*}
    {g_lane\[*\].u_slice.u_lane.marker_phase*} {g_lane\[*\].u_slice.u_lane.marker_found*} {g_lane\[*\].u_slice.u_lane.marker_slip*}
}}

# Lane FIFOs
# The entries and the write pointer, whose top bit synthesis may keep in write_binary,
# and the write-side reset from the read side
for {set lane 0} {$lane < 18} {incr lane} {
    set fifo "g_lane\\\[$lane\\\].u_slice.u_lane.fifo"
    lappend crossing_list [list lclk$lane rclk250 [list $fifo.entries* $fifo.write_gray* $fifo.write_binary*]]
    lappend crossing_list [list rclk250 lclk$lane [list $fifo.write_clear*]]
}

source [file join [file dirname [info script]] .. crossings.tcl]
