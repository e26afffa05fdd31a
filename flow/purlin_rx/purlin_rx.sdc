# Receive logic constraints

source /opt/signoff/sdc.tcl

set lanes 18

# Clocks
# clk125 is the die's own clock and rclk250 comes from the forwarded clock, so the
# two are asynchronous. Each lclk runs at the rclk250 frequency with a phase that
# deskew training sets, and only its lane's FIFO write side uses it.
create_clock -name clk125 -period 8.0 [get_ports clk125]
create_clock -name rclk250 -period 4.0 [get_ports rclk250]
for {set lane 0} {$lane < $lanes} {incr lane} {
    create_clock -name lclk$lane -period 4.0 [get_ports "lclk\[$lane\]"]
}
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Clock-domain crossings
# The paths between clk125 and rclk250 are the handshake's request and acknowledge
# toggles into rx_sync2, the command and lane results that the toggles guard, the
# static lane settings into their rclk250 copies, the registered link_up into its
# synchroniser and the clear of rx_valid, the divider synchroniser and the data
# path reset synchroniser, and nothing else. Between rclk250 and each lclk they are the
# lane FIFO's entries, its Gray write pointer and its write-side reset. The bench
# checks both lists on the routed design with flow/crossings.tcl and fails when a
# crossing path starts or ends anywhere else. Each crossing gets a one-period bound
# on its data path and no hold check.
proc bound_crossing {from to} {
    set_max_delay 4.0 -ignore_clock_latency -from [get_clocks $from] -to [get_clocks $to]
    set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
}
bound_crossing clk125 rclk250
bound_crossing rclk250 clk125
for {set lane 0} {$lane < $lanes} {incr lane} {
    bound_crossing lclk$lane rclk250
    bound_crossing rclk250 lclk$lane
}

# Port groups
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set frontend_outputs [get_ports {trim[*] deskew_en[*] deskew_code[*] lane_rst[*] cal swap refsel replica_code[*] replica_en[*]}]
set data_outputs [get_ports {rx_data[*] rx_valid}]

# Port budgets
set at_clk125 [at_mean_arrival clk125]
set at_rclk250 [at_mean_arrival rclk250]

# APB from the host logic of the die, a quarter of the clk125 period
set_input_delay {*}$at_clk125 -max 2.0 $apb_inputs
set_input_delay {*}$at_clk125 -min 0.1 $apb_inputs
set_output_delay {*}$at_clk125 -max 2.0 $apb_outputs
set_output_delay {*}$at_clk125 -min 0.0 $apb_outputs

# Trim, deskew, reset and mode controls of the front end, a quarter of the clk125 period
set_output_delay {*}$at_clk125 -max 2.0 $frontend_outputs
set_output_delay {*}$at_clk125 -min 0.0 $frontend_outputs

# Received words to the core logic of the die, a quarter of the rclk250 period
set_output_delay {*}$at_rclk250 -max 1.0 $data_outputs
set_output_delay {*}$at_rclk250 -min 0.0 $data_outputs

# Deserialiser words on each lane's own clock, a quarter of its period
for {set lane 0} {$lane < $lanes} {incr lane} {
    set bits {}
    for {set bit [expr {4 * $lane}]} {$bit < 4 * $lane + 4} {incr bit} {
        lappend bits "deser_even\[$bit\]" "deser_odd\[$bit\]"
    }
    set at_lclk [at_mean_arrival lclk$lane]
    set_input_delay {*}$at_lclk -max 1.0 [get_ports $bits]
    set_input_delay {*}$at_lclk -min 0.1 [get_ports $bits]
}

# Asynchronous inputs
# rst_n is asserted asynchronously and released through a reset synchroniser in each
# domain, and the replica outputs go straight into a two-flop synchroniser. Each gets
# a bounded delay and no hold check.
set asynchronous_inputs [get_ports {rst_n replica_rise replica_fall}]
set_max_delay 4.0 -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs
