// Receive lane slice

// Everything the receiver runs once a physical lane: the data path of rx_lane,
// the lane's offset trim, deskew training and word alignment with their own
// decisions and code steppers, and the registered controls of its front end.
// The top's controllers run the steps of each training for all slices at once,
// and rx_measure times every measurement. Every output to the front end leaves
// the slice straight from a flip-flop on clk125.
module rx_lane_slice (
  // Clocks and resets
  input  logic         clk125,
  input  logic         rst_n,             // clk125 domain, released synchronously
  input  logic         rclk250,
  input  logic         rclk_rst,          // rclk250 domain, synchronous
  input  logic         lclk,
  // Front end
  input  logic [3:0]   deser_even,
  input  logic [3:0]   deser_odd,
  output logic [6:0]   trim,
  output logic [126:0] deskew_en,
  output logic [6:0]   deskew_code,
  output logic         lane_rst,
  // Data path, on rclk250
  input  logic         fifo_restart,
  input  logic         word_phase,
  input  logic [2:0]   frame_count,
  input  logic         meas_start,
  input  logic [1:0]   meas_mode,
  input  logic         meas_window,
  input  logic         meas_fourth,
  input  logic         meas_step,
  input  logic         meas_hold_first,
  input  logic         meas_hold,
  output logic [15:0]  word,
  // Lane controls, on clk125
  input  logic [4:0]   expect_lane,
  input  logic         lane_hold,
  // Offset trim
  input  logic         offset_start,
  input  logic         offset_decide,
  input  logic         sweep_biased,
  input  logic [6:0]   sweep_bias,
  output logic [6:0]   trim_code,
  output logic         cal_fail,
  output logic         cal_opposite,
  output logic         offset_finished,
  // Deskew training
  input  logic [6:0]   fine_run,
  input  logic [7:0]   fine_limit,
  input  logic [6:0]   track_target,
  input  logic         deskew_abort,
  input  logic         deskew_start,
  input  logic         sweep_record,
  input  logic         deskew_choose,
  input  logic         below_move,
  input  logic         below_record,
  input  logic [1:0]   below_step,
  input  logic         low_move,
  input  logic         low_record,
  input  logic         high_move,
  input  logic         high_record,
  input  logic         centre_move,
  input  logic         centre_capture,
  input  logic         release_lane,
  input  logic         follow,
  output logic         no_run,
  output logic         no_complete_run,
  output logic [6:0]   first_pass,
  output logic [6:0]   last_pass,
  output logic [6:0]   trained_code,
  output logic         deskew_arriving,
  output logic         deskew_finished,
  output logic         deskew_finishing,
  output logic         trying_lower,
  output logic         high_needed,
  // Word alignment
  input  logic         align_mask,
  input  logic         align_start,
  input  logic         search_record,
  input  logic         frame_record,
  input  logic         align_choose,
  input  logic         confirm_record,
  input  logic [2:0]   chosen,
  output logic [3:0]   slip,
  output logic [1:0]   word_delay,
  output logic         frame_fail,
  output logic         wrong_lane,
  output logic [4:0]   received_lane,
  output logic         align_good,
  output logic [7:0]   align_fits,
  output logic [7:0]   align_hit
);

  logic       even_straight, odd_straight, even_major, odd_major, prbs_pass, frame_pass, lane_match, marker_found;
  logic [4:0] frame_lane;
  logic [2:0] marker_phase;
  logic [3:0] marker_slip;
  logic       even_straight_local, odd_straight_local;
  logic       even_local, odd_local, prbs_local, frame_pass_local, lane_match_local, marker_found_local;
  logic [4:0] frame_lane_local;
  logic [2:0] marker_phase_local;
  logic [3:0] marker_slip_local;
  logic       deskew_lane_rst;

  // Data path
  rx_lane u_lane (
    .lclk         (lclk),
    .deser_even   (deser_even),
    .deser_odd    (deser_odd),
    .rclk         (rclk250),
    .rst          (rclk_rst),
    .fifo_restart (fifo_restart),
    .word_phase   (word_phase),
    .frame_count  (frame_count),
    .slip         (slip),
    .word_delay   (word_delay),
    .expect_lane  (expect_lane),
    .meas_start   (meas_start),
    .mode         (meas_mode),
    .window       (meas_window),
    .fourth       (meas_fourth),
    .step         (meas_step),
    .hold_first   (meas_hold_first),
    .hold         (meas_hold),
    .even_straight(even_straight),
    .odd_straight (odd_straight),
    .even_major   (even_major),
    .odd_major    (odd_major),
    .prbs_pass    (prbs_pass),
    .frame_pass   (frame_pass),
    .lane_match   (lane_match),
    .frame_lane   (frame_lane),
    .marker_phase (marker_phase),
    .marker_found (marker_found),
    .marker_slip  (marker_slip),
    .word         (word)
  );

  // Copy the lane's results into clk125
  // The data path changes them only at the end of a measurement, and the handshake toggles its
  // acknowledge an rclk250 cycle later, which then passes two synchroniser flops. These copies
  // therefore hold the results from the local edge before the acknowledge until the next request,
  // and a flop that decides from a copy holds its decision in the acknowledge's cycle. Every result then
  // crosses register to register, and the training's decisions start from clk125 flops.
  always_ff @(posedge clk125 or negedge rst_n) begin
    if (!rst_n) begin
      even_straight_local <= 1'b0;
      odd_straight_local  <= 1'b0;
      even_local         <= 1'b0;
      odd_local          <= 1'b0;
      prbs_local         <= 1'b0;
      frame_pass_local   <= 1'b0;
      lane_match_local   <= 1'b0;
      frame_lane_local   <= '0;
      marker_phase_local <= '0;
      marker_found_local <= 1'b0;
      marker_slip_local  <= '0;
    end else begin
      even_straight_local <= even_straight;
      odd_straight_local  <= odd_straight;
      even_local         <= even_major;
      odd_local          <= odd_major;
      prbs_local         <= prbs_pass;
      frame_pass_local   <= frame_pass;
      lane_match_local   <= lane_match;
      frame_lane_local   <= frame_lane;
      marker_phase_local <= marker_phase;
      marker_found_local <= marker_found;
      marker_slip_local  <= marker_slip;
    end
  end

  // Offset trim
  rx_offset_lane u_offset (
    .clk          (clk125),
    .rst_n        (rst_n),
    .start        (offset_start),
    .decide       (offset_decide),
    .even_straight(even_straight_local),
    .odd_straight (odd_straight_local),
    .even_major   (even_local),
    .odd_major    (odd_local),
    .code         (trim_code),
    .cal_fail     (cal_fail),
    .cal_opposite (cal_opposite),
    .finished     (offset_finished)
  );

  // Register the trim, raised by the sweep bias while deskew training runs
  logic [7:0] biased;
  assign biased = {1'b0, trim_code} + {1'b0, sweep_bias};

  always_ff @(posedge clk125 or negedge rst_n) begin
    if (!rst_n)                                         trim <= '0;
    else if (sweep_biased && !cal_fail && !cal_opposite) trim <= biased[7] ? 7'd127 : biased[6:0];
    else                                                trim <= trim_code;
  end

  // Deskew training
  rx_deskew_lane u_deskew (
    .clk             (clk125),
    .rst_n           (rst_n),
    .skip            (cal_fail || cal_opposite),
    .prbs_pass       (prbs_local),
    .fine_run        (fine_run),
    .fine_limit      (fine_limit),
    .track_target    (track_target),
    .abort           (deskew_abort),
    .start           (deskew_start),
    .sweep_record    (sweep_record),
    .choose          (deskew_choose),
    .below_move      (below_move),
    .below_record    (below_record),
    .below_step      (below_step),
    .low_move        (low_move),
    .low_record      (low_record),
    .high_move       (high_move),
    .high_record     (high_record),
    .centre_move     (centre_move),
    .centre_capture  (centre_capture),
    .release_lane    (release_lane),
    .follow          (follow),
    .code            (deskew_code),
    .enable          (deskew_en),
    .lane_rst        (deskew_lane_rst),
    .no_run          (no_run),
    .no_complete_run (no_complete_run),
    .first_pass      (first_pass),
    .last_pass       (last_pass),
    .trained_code    (trained_code),
    .arriving        (deskew_arriving),
    .finished        (deskew_finished),
    .finishing       (deskew_finishing),
    .trying_lower    (trying_lower),
    .high_needed     (high_needed)
  );

  // Register the divider reset
  always_ff @(posedge clk125 or negedge rst_n) begin
    if (!rst_n) lane_rst <= 1'b1;
    else        lane_rst <= lane_hold || deskew_lane_rst;
  end

  // Word alignment
  rx_align_lane u_align (
    .clk            (clk125),
    .rst_n          (rst_n),
    .mask           (align_mask),
    .start          (align_start),
    .search_record  (search_record),
    .frame_record   (frame_record),
    .choose         (align_choose),
    .confirm_record (confirm_record),
    .chosen         (chosen),
    .marker_found   (marker_found_local),
    .marker_slip    (marker_slip_local),
    .frame_pass     (frame_pass_local),
    .lane_match     (lane_match_local),
    .frame_lane     (frame_lane_local),
    .marker_phase   (marker_phase_local),
    .slip           (slip),
    .word_delay     (word_delay),
    .frame_fail     (frame_fail),
    .wrong_lane     (wrong_lane),
    .received_lane  (received_lane),
    .good           (align_good),
    .fits           (align_fits),
    .hit            (align_hit)
  );

endmodule
