# Receive lane slice constraints

source /opt/signoff/sdc.tcl

# Clocks
# As in the receiver: clk125 is the die's own clock, rclk250 comes from the
# forwarded clock, and lclk is this lane's divided slicer clock.
create_clock -name clk125 -period 8.0 [get_ports clk125]
create_clock -name rclk250 -period 4.0 [get_ports rclk250]
create_clock -name lclk -period 4.0 [get_ports lclk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Clock-domain crossings
# Between clk125 and rclk250 they are the lane results into the training logic
# and the slip and word delay into their rclk250 copies. Between rclk250 and lclk
# they are the FIFO's entries, Gray write pointer and write-side reset.
# crossings.tcl lists them. Each gets a one-period bound and no hold check.
proc bound_crossing {from to} {
    set_max_delay 4.0 -ignore_clock_latency -from [get_clocks $from] -to [get_clocks $to]
    set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
}
bound_crossing clk125 rclk250
bound_crossing rclk250 clk125
bound_crossing lclk rclk250
bound_crossing rclk250 lclk

# Port groups
set frontend_outputs [get_ports {trim[*] deskew_en[*] deskew_code[*] lane_rst}]
set word_outputs [get_ports {word[*]}]
set deser_inputs [get_ports {deser_even[*] deser_odd[*]}]
set data_inputs [get_ports {rclk_rst fifo_restart word_phase frame_count[*] meas_start meas_mode[*]
                            meas_window meas_fourth meas_step meas_hold_first meas_hold}]
set held_inputs [get_ports {rst_n expect_lane[*] lane_hold sweep_biased sweep_bias[*] fine_run[*] fine_limit[*]
                            track_target[*] below_step[*] align_mask chosen[*]}]
set step_inputs [get_ports {offset_start offset_decide deskew_abort deskew_start sweep_record
                            deskew_choose below_move below_record low_move low_record high_move high_record
                            centre_move release_lane follow align_start search_record frame_record
                            confirm_record}]
set reduced_steps [get_ports {centre_capture align_choose}]
set reduction_outputs [get_ports {offset_finished deskew_arriving deskew_finished deskew_finishing trying_lower high_needed
                                  align_good align_fits[*] align_hit[*]}]
set result_outputs [get_ports {trim_code[*] cal_fail cal_opposite no_run no_complete_run first_pass[*]
                               last_pass[*] trained_code[*] slip[*] word_delay[*] frame_fail wrong_lane
                               received_lane[*]}]

# Port budgets
set at_clk125 [at_mean_arrival clk125]
set at_rclk250 [at_mean_arrival rclk250]
set at_lclk [at_mean_arrival lclk]

# Settings and codes straight from the top's registers, or through one select
set_input_delay {*}$at_clk125 -max 1.5 $held_inputs
set_input_delay {*}$at_clk125 -min 0.1 $held_inputs

# Steps that the top's controllers decode from their state and the acknowledge
set_input_delay {*}$at_clk125 -max 2.0 $step_inputs
set_input_delay {*}$at_clk125 -min 0.1 $step_inputs

# Steps that also take a reduction over every slice, and the terms of those reductions
# A path leaves one slice's flops, crosses the top's reduction and ends in another slice,
# and each side gets half the clk125 period.
set_input_delay {*}$at_clk125 -max 4.0 $reduced_steps
set_input_delay {*}$at_clk125 -min 0.1 $reduced_steps
set_output_delay {*}$at_clk125 -max 4.0 $reduction_outputs
set_output_delay {*}$at_clk125 -min 0.0 $reduction_outputs

# Results and codes, each from a flop, into the top's registers and sequencer
set_output_delay {*}$at_clk125 -max 4.0 $result_outputs
set_output_delay {*}$at_clk125 -min 0.0 $result_outputs

# Front-end controls, the receiver's quarter period and 0.5 ns of wiring to its ports
set_output_delay {*}$at_clk125 -max 2.5 $frontend_outputs
set_output_delay {*}$at_clk125 -min 0.0 $frontend_outputs

# Measurement strobes from rx_measure and the handshake, each a flop or one gate after one,
# and the word to rx_data
set_input_delay {*}$at_rclk250 -max 1.0 $data_inputs
set_input_delay {*}$at_rclk250 -min 0.1 $data_inputs
set_output_delay {*}$at_rclk250 -max 1.5 $word_outputs
set_output_delay {*}$at_rclk250 -min 0.0 $word_outputs

# Deserialiser words on the lane's own clock, a quarter of its period
set_input_delay {*}$at_lclk -max 1.0 $deser_inputs
set_input_delay {*}$at_lclk -min 0.1 $deser_inputs
