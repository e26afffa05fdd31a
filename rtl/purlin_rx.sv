// Purlin receiver logic

// The receiver is 18 lane slices (rx_lane_slice) under this top, which keeps
// what the slices share: the controllers of each training step, the measurement
// sequencer, the sequencer, the replica loop, the repair map, the registers and
// the delivery of the logical lanes.
// Control, time-outs and registers run on the local clk125. The lane FIFO read
// sides, gearboxes, checkers, word delays and rx_data run on rclk250. The two
// meet only through the handshake and the synchronisers below. Lane settings
// (slip, word delay, expected lane number, the map) are static while they are
// used: the control changes them only between measurements, and each lane and
// each rx_data word loads an rclk250 copy of them at every meas_start, so that
// they cross register to register. Each slice copies its lane's results into
// clk125 in the same way, so the training decides from local flops. Every control
// of the front end leaves the logic straight from a flip-flop.
module purlin_rx (
  input  logic          clk125,
  input  logic          rst_n,
  input  logic          rclk250,
  input  logic [17:0]   lclk,
  input  logic [71:0]   deser_even,
  input  logic [71:0]   deser_odd,
  output logic [125:0]  trim,
  output logic [2285:0] deskew_en,
  output logic [125:0]  deskew_code,
  output logic [17:0]   lane_rst,
  output logic          cal,
  output logic          swap,
  output logic          refsel,
  output logic [6:0]    replica_code,
  output logic [126:0]  replica_en,
  input  logic          replica_rise,
  input  logic          replica_fall,
  output logic [255:0]  rx_data,
  output logic          rx_valid,
  input  logic          psel,
  input  logic          penable,
  input  logic          pwrite,
  input  logic [11:0]   paddr,
  input  logic [31:0]   pwdata,
  output logic [31:0]   prdata,
  output logic          pready,
  output logic          pslverr
);

  localparam int LANES   = 18;
  localparam int LOGICAL = 16;

  // Local control signals
  logic                 local_rst_n;
  logic                 datapath_reset;
  logic                 start_training, track, framed_ready, map_written, training_start;
  logic                 clock_enable, clock_clean, clock_dead, divided_sync;
  logic                 offset_start, offset_done, offset_request;
  logic                 deskew_start, deskew_done, deskew_request;
  logic [2:0]           deskew_command;
  logic                 align_start, align_done, align_request, align_no_common;
  logic [2:0]           align_command;
  logic [LANES-1:0]     align_mask;
  logic                 meas_request, meas_ack;
  logic [2:0]           meas_command;
  logic [LANES-1:0]     cal_fail, cal_opposite, offset_finished;
  logic                 offset_decide;
  logic [LANES-1:0]     no_run, no_complete_run, lane_hold;
  logic [LANES-1:0]     deskew_arriving, deskew_finished, deskew_finishing, trying_lower, high_needed;
  logic                 deskew_abort, deskew_begin, sweep_record, deskew_choose;
  logic                 below_move, below_record, low_move, low_record, high_move, high_record;
  logic                 centre_move, centre_capture, release_lanes, follow;
  logic [1:0]           below_step;
  logic [7:0]           fine_limit;
  logic [LANES-1:0]     align_good;
  logic [8*LANES-1:0]   align_fits, align_hit;
  logic                 align_begin, search_record, frame_record, align_choose, confirm_record;
  logic [2:0]           chosen;
  logic [LANES-1:0]     align_frame_fail, align_wrong_lane, frame_fail, wrong_lane;
  logic [LANES-1:0]     flagged, in_use, trained;
  logic [7*LANES-1:0]   first_pass, last_pass, trained_code, track_target;
  logic [4*LANES-1:0]   slip;
  logic [2*LANES-1:0]   word_delay;
  logic [5*LANES-1:0]   expect_lane, received_lane, repair_logical;
  logic [5*LOGICAL-1:0] map, repair_map;
  logic [LANES-1:0]     repair_in_use;
  logic                 repair_too_many;
  logic                 replica_enable, replica_capture, tracking, target_valid;
  logic                 replica_locked, replica_missed, no_lock;
  logic [1:0]           replica_sync;
  logic [6:0]           r, r_prime, r_trained, r_prime_trained;
  logic [6:0]           fine_run;
  logic [7:0]           replica_span;
  logic [3:0]           state, timeout_state;
  logic                 busy, link_up, failed, clock_dead_flag, want_framed, want_map;
  logic                 calibrating;
  logic                 too_many_bad, timeout;
  logic [31:0]          train_cycles;
  logic [7*LANES-1:0]   trim_code;
  logic                 sweep_biased;
  logic [6:0]           sweep_bias;

  // Data path signals
  logic                 detect_rst_n, rclk_rst_n, rclk_reset_request_n;
  logic [2:0]           divider;
  logic                 word_phase;
  logic [2:0]           frame_count;
  logic                 restart_pending, fifo_restart, handshake_restart;
  logic                 meas_start, meas_done;
  logic [1:0]           meas_mode, mode;
  logic                 meas_window, meas_fourth, meas_step, meas_hold_first, meas_hold;
  logic                 link_up_rclk;
  logic [16*LANES-1:0]  lane_word;

  // Reset the local domain
  rx_reset_sync u_local_reset (.clk(clk125), .rst_n(rst_n), .rst_sync_n(local_rst_n));

  // Divide rclk250 for the clock detector
  rx_reset_sync u_detect_reset (.clk(rclk250), .rst_n(rst_n), .rst_sync_n(detect_rst_n));

  always_ff @(posedge rclk250 or negedge detect_rst_n) begin
    if (!detect_rst_n) divider <= '0;
    else               divider <= divider + 3'd1;
  end

  rx_sync2 u_divided_sync (.clk(clk125), .rst_n(local_rst_n), .d(divider[2]), .q(divided_sync));

  rx_clock_detect u_clock_detect (
    .clk         (clk125),
    .rst_n       (local_rst_n),
    .enable      (clock_enable),
    .toggle_sync (divided_sync),
    .clean       (clock_clean),
    .dead        (clock_dead)
  );

  // Release the data path after the clean clock count
  assign rclk_reset_request_n = rst_n && !datapath_reset;

  rx_reset_sync u_rclk_reset (.clk(rclk250), .rst_n(rclk_reset_request_n), .rst_sync_n(rclk_rst_n));

  // Restart every FIFO once the data path leaves reset
  always_ff @(posedge rclk250 or negedge rclk_rst_n) begin
    if (!rclk_rst_n) restart_pending <= 1'b1;
    else             restart_pending <= 1'b0;
  end

  assign fifo_restart = restart_pending || handshake_restart;

  // Count words and frames for the whole slice
  always_ff @(posedge rclk250 or negedge rclk_rst_n) begin
    if (!rclk_rst_n) begin
      word_phase  <= 1'b0;
      frame_count <= '0;
    end else begin
      word_phase <= !word_phase;
      if (word_phase) frame_count <= frame_count + 3'd1;
    end
  end

  // Time every measurement of the slice
  rx_measure u_measure (
    .clk        (rclk250),
    .rst        (!rclk_rst_n),
    .word_phase (word_phase),
    .meas_start (meas_start),
    .meas_mode  (meas_mode),
    .mode       (mode),
    .window     (meas_window),
    .fourth     (meas_fourth),
    .step       (meas_step),
    .hold_first (meas_hold_first),
    .hold       (meas_hold),
    .meas_done  (meas_done)
  );

  // Lane slices
  for (genvar p = 0; p < LANES; p++) begin : g_lane
    rx_lane_slice u_slice (
      .clk125          (clk125),
      .rst_n           (local_rst_n),
      .rclk250         (rclk250),
      .rclk_rst        (!rclk_rst_n),
      .lclk            (lclk[p]),
      .deser_even      (deser_even[4*p +: 4]),
      .deser_odd       (deser_odd[4*p +: 4]),
      .trim            (trim[7*p +: 7]),
      .deskew_en       (deskew_en[127*p +: 127]),
      .deskew_code     (deskew_code[7*p +: 7]),
      .lane_rst        (lane_rst[p]),
      .fifo_restart    (fifo_restart),
      .word_phase      (word_phase),
      .frame_count     (frame_count),
      .meas_start      (meas_start),
      .meas_mode       (mode),
      .meas_window     (meas_window),
      .meas_fourth     (meas_fourth),
      .meas_step       (meas_step),
      .meas_hold_first (meas_hold_first),
      .meas_hold       (meas_hold),
      .word            (lane_word[16*p +: 16]),
      .expect_lane     (expect_lane[5*p +: 5]),
      .lane_hold       (lane_hold[p]),
      .offset_start    (offset_start),
      .offset_decide   (offset_decide),
      .sweep_biased    (sweep_biased),
      .sweep_bias      (sweep_bias),
      .trim_code       (trim_code[7*p +: 7]),
      .cal_fail        (cal_fail[p]),
      .cal_opposite    (cal_opposite[p]),
      .offset_finished (offset_finished[p]),
      .fine_run        (fine_run),
      .fine_limit      (fine_limit),
      .track_target    (track_target[7*p +: 7]),
      .deskew_abort    (deskew_abort),
      .deskew_start    (deskew_begin),
      .sweep_record    (sweep_record),
      .deskew_choose   (deskew_choose),
      .below_move      (below_move),
      .below_record    (below_record),
      .below_step      (below_step),
      .low_move        (low_move),
      .low_record      (low_record),
      .high_move       (high_move),
      .high_record     (high_record),
      .centre_move     (centre_move),
      .centre_capture  (centre_capture),
      .release_lane    (release_lanes),
      .follow          (follow),
      .no_run          (no_run[p]),
      .no_complete_run (no_complete_run[p]),
      .first_pass      (first_pass[7*p +: 7]),
      .last_pass       (last_pass[7*p +: 7]),
      .trained_code    (trained_code[7*p +: 7]),
      .deskew_arriving (deskew_arriving[p]),
      .deskew_finished (deskew_finished[p]),
      .deskew_finishing(deskew_finishing[p]),
      .trying_lower    (trying_lower[p]),
      .high_needed     (high_needed[p]),
      .align_mask      (align_mask[p]),
      .align_start     (align_begin),
      .search_record   (search_record),
      .frame_record    (frame_record),
      .align_choose    (align_choose),
      .confirm_record  (confirm_record),
      .chosen          (chosen),
      .slip            (slip[4*p +: 4]),
      .word_delay      (word_delay[2*p +: 2]),
      .frame_fail      (align_frame_fail[p]),
      .wrong_lane      (align_wrong_lane[p]),
      .received_lane   (received_lane[5*p +: 5]),
      .align_good      (align_good[p]),
      .align_fits      (align_fits[8*p +: 8]),
      .align_hit       (align_hit[8*p +: 8])
    );
  end

  // Deliver logical lanes through the map
  // Register link_up in its own domain first, because the sequencer decodes it from its state
  // and a glitch of that decode could be synchronised.
  logic link_up_local;
  always_ff @(posedge clk125 or negedge local_rst_n) begin
    if (!local_rst_n) link_up_local <= 1'b0;
    else              link_up_local <= link_up;
  end
  rx_sync2 u_link_sync (.clk(rclk250), .rst_n(rclk_rst_n), .d(link_up_local), .q(link_up_rclk));

  // Decode each logical lane's shift from the map
  // The repair map puts logical lane k on physical lane k, k + 1 or k + 2, so each rx_data word
  // takes a 3-to-1 select of lane words, set on the local clock from the static map. An entry that
  // names no such lane, as the map holds after TOO_MANY_BAD, delivers zeros.
  logic [2*LOGICAL-1:0] lane_shift;
  always_ff @(posedge clk125 or negedge local_rst_n) begin
    if (!local_rst_n) begin
      lane_shift <= '0;
    end else begin
      for (int k = 0; k < LOGICAL; k++) begin
        if (map[5*k +: 5] == 5'(k))          lane_shift[2*k +: 2] <= 2'd0;
        else if (map[5*k +: 5] == 5'(k + 1)) lane_shift[2*k +: 2] <= 2'd1;
        else if (map[5*k +: 5] == 5'(k + 2)) lane_shift[2*k +: 2] <= 2'd2;
        else                                 lane_shift[2*k +: 2] <= 2'd3;
      end
    end
  end

  // Copy the shifts into rclk250 at each measurement start, as each lane copies its settings
  // The map is last written in REPAIR, before the measurements of RECHECK.
  logic [2*LOGICAL-1:0] lane_shift_held;
  always_ff @(posedge rclk250 or negedge rclk_rst_n) begin
    if (!rclk_rst_n)     lane_shift_held <= '0;
    else if (meas_start) lane_shift_held <= lane_shift;
  end

  // Deliver zeros while the link is not up
  // The map of a failed training can name lanes beyond every word's reach, and the shifts' copies
  // load only at a measurement, so the synchronised LINK_UP clears the words instead.
  always_ff @(posedge rclk250 or negedge rclk_rst_n) begin
    if (!rclk_rst_n) begin
      rx_data <= '0;
    end else if (word_phase && !link_up_rclk) begin
      rx_data <= '0;
    end else if (word_phase) begin
      for (int k = 0; k < LOGICAL; k++)
        case (lane_shift_held[2*k +: 2])
          2'd0:    rx_data[16*k +: 16] <= lane_word[16*k +: 16];
          2'd1:    rx_data[16*k +: 16] <= lane_word[16*(k + 1) +: 16];
          2'd2:    rx_data[16*k +: 16] <= lane_word[16*(k + 2) +: 16];
          default: rx_data[16*k +: 16] <= '0;
        endcase
    end
  end

  // Clear rx_valid as soon as the link leaves LINK_UP
  // The clear comes from link_up_local on the local clock, so rx_valid falls even after rclk250
  // has stopped. Its release is asynchronous to rclk250, but link_up_rclk still holds the flop's
  // input at 0 for two more rclk250 cycles, so the output stays 0 whichever edge comes first.
  logic valid_rst_n;
  assign valid_rst_n = rclk_rst_n && link_up_local;

  always_ff @(posedge rclk250 or negedge valid_rst_n) begin
    if (!valid_rst_n) rx_valid <= 1'b0;
    else              rx_valid <= word_phase && link_up_rclk;
  end

  // Measurement handshake
  assign meas_request = offset_request || deskew_request || align_request;
  assign meas_command = offset_request ? 3'd0 : deskew_request ? deskew_command : align_command;

  rx_handshake u_handshake (
    .clk          (clk125),
    .rst_n        (local_rst_n),
    .clear        (datapath_reset),
    .request      (meas_request),
    .command      (meas_command),
    .ack          (meas_ack),
    .rclk         (rclk250),
    .rrst_n       (rclk_rst_n),
    .meas_done    (meas_done),
    .meas_start   (meas_start),
    .meas_mode    (meas_mode),
    .fifo_restart (handshake_restart)
  );

  // Training steps
  rx_offset_loop #(.LANES(LANES)) u_offset (
    .clk           (clk125),
    .rst_n         (local_rst_n),
    .start         (offset_start),
    .meas_ack      (meas_ack),
    .lane_finished (offset_finished),
    .meas_request  (offset_request),
    .swap          (swap),
    .decide        (offset_decide),
    .done          (offset_done)
  );

  // Bias the trimmed thresholds while the deskew training runs. Clear the bias
  // whenever the data path is in reset, because a retrain from DESKEW would
  // otherwise trim every lane against the biased pins.
  always_ff @(posedge clk125 or negedge local_rst_n) begin
    if (!local_rst_n)        sweep_biased <= 1'b0;
    else if (datapath_reset) sweep_biased <= 1'b0;
    else if (deskew_start)   sweep_biased <= 1'b1;
    else if (deskew_done)    sweep_biased <= 1'b0;
  end

  rx_deskew_train #(.LANES(LANES)) u_deskew (
    .clk               (clk125),
    .rst_n             (local_rst_n),
    .start             (deskew_start),
    .abort             (datapath_reset),
    .meas_ack          (meas_ack),
    .track_enable      (tracking && target_valid),
    .lane_arriving     (deskew_arriving),
    .lane_finished     (deskew_finished),
    .lane_finishing    (deskew_finishing),
    .lane_trying_lower (trying_lower),
    .lane_high_needed  (high_needed),
    .meas_request      (deskew_request),
    .meas_command      (deskew_command),
    .lane_abort        (deskew_abort),
    .lane_start        (deskew_begin),
    .sweep_record      (sweep_record),
    .choose            (deskew_choose),
    .below_move        (below_move),
    .below_record      (below_record),
    .below_step        (below_step),
    .low_move          (low_move),
    .low_record        (low_record),
    .high_move         (high_move),
    .high_record       (high_record),
    .centre_move       (centre_move),
    .centre_capture    (centre_capture),
    .release_lanes     (release_lanes),
    .follow            (follow),
    .done              (deskew_done)
  );

  rx_align #(.LANES(LANES)) u_align (
    .clk             (clk125),
    .rst_n           (local_rst_n),
    .start           (align_start),
    .abort           (datapath_reset),
    .meas_ack        (meas_ack),
    .lane_good       (align_good),
    .lane_fits       (align_fits),
    .lane_hit        (align_hit),
    .meas_request    (align_request),
    .meas_command    (align_command),
    .lane_start      (align_begin),
    .search_record   (search_record),
    .frame_record    (frame_record),
    .choose          (align_choose),
    .confirm_record  (confirm_record),
    .chosen          (chosen),
    .no_common_cycle (align_no_common),
    .done            (align_done)
  );

  rx_repair #(.LANES(LANES), .LOGICAL(LOGICAL)) u_repair (
    .clk          (clk125),
    .rst_n        (local_rst_n),
    .flagged      (flagged),
    .map          (repair_map),
    .in_use       (repair_in_use),
    .logical_of   (repair_logical),
    .too_many_bad (repair_too_many)
  );

  // Step deskew by single codes once a run is 0.75 UI long. R' - R is half a
  // period of two lines in series, so one UI is 2(R' - R) lane codes. A replica
  // that has not locked falls back to 30 codes, 0.75 UI at the typical step.
  // Register fine_run and its 1.5 times, since the replica span's subtract, scale and limit
  // would otherwise lie on the deskew sweep's decision path. Both leave flops, so every slice
  // takes them straight from a register.
  logic [6:0] fine_next;
  assign replica_span = {1'b0, r_prime} - {1'b0, r};
  assign fine_next    = !replica_locked || r_prime <= r ? 7'd30 :
                        replica_span > 8'd84 ? 7'd126 : 7'(replica_span + (replica_span >> 1));
  always_ff @(posedge clk125 or negedge local_rst_n) begin
    if (!local_rst_n) begin
      fine_run   <= 7'd30;
      fine_limit <= 8'd45;
    end else begin
      fine_run   <= fine_next;
      fine_limit <= {1'b0, fine_next} + {2'b00, fine_next[6:1]};
    end
  end

  // Replica lock and tracking
  rx_sync2 #(.WIDTH(2)) u_replica_sync (
    .clk   (clk125),
    .rst_n (local_rst_n),
    .d     ({replica_fall, replica_rise}),
    .q     (replica_sync)
  );

  rx_replica_track #(.LANES(LANES)) u_replica (
    .clk             (clk125),
    .rst_n           (local_rst_n),
    .enable          (replica_enable),
    .capture         (replica_capture),
    .track           (tracking),
    .rise_sync       (replica_sync[0]),
    .fall_sync       (replica_sync[1]),
    .trained_code    (trained_code),
    .replica_code    (replica_code),
    .line_enable     (replica_en),
    .locked          (replica_locked),
    .lock_missed     (replica_missed),
    .r               (r),
    .r_prime         (r_prime),
    .r_trained       (r_trained),
    .r_prime_trained (r_prime_trained),
    .target          (track_target),
    .target_valid    (target_valid)
  );

  // Sequencer
  rx_sequencer #(.LANES(LANES), .LOGICAL(LOGICAL)) u_sequencer (
    .clk              (clk125),
    .rst_n            (local_rst_n),
    .start_training   (start_training),
    .track            (track),
    .framed_ready     (framed_ready),
    .map_written      (map_written),
    .training_start   (training_start),
    .clock_clean      (clock_clean),
    .clock_dead       (clock_dead),
    .clock_enable     (clock_enable),
    .offset_start     (offset_start),
    .offset_done      (offset_done),
    .replica_locked   (replica_locked),
    .replica_missed   (replica_missed),
    .cal_fail         (cal_fail),
    .cal_opposite     (cal_opposite),
    .deskew_start     (deskew_start),
    .deskew_done      (deskew_done),
    .no_run           (no_run),
    .align_start      (align_start),
    .align_mask       (align_mask),
    .align_done       (align_done),
    .align_no_common  (align_no_common),
    .align_frame_fail (align_frame_fail),
    .align_wrong_lane (align_wrong_lane),
    .repair_map       (repair_map),
    .repair_in_use    (repair_in_use),
    .repair_logical   (repair_logical),
    .repair_too_many  (repair_too_many),
    .datapath_reset   (datapath_reset),
    .lane_hold        (lane_hold),
    .cal              (calibrating),
    .replica_enable   (replica_enable),
    .replica_capture  (replica_capture),
    .tracking         (tracking),
    .link_up          (link_up),
    .expect_lane      (expect_lane),
    .map              (map),
    .in_use           (in_use),
    .frame_fail       (frame_fail),
    .wrong_lane       (wrong_lane),
    .flagged          (flagged),
    .state            (state),
    .busy             (busy),
    .failed           (failed),
    .clock_dead_flag  (clock_dead_flag),
    .want_framed      (want_framed),
    .want_map         (want_map),
    .too_many_bad     (too_many_bad),
    .timeout          (timeout),
    .timeout_state    (timeout_state),
    .no_lock          (no_lock),
    .train_cycles     (train_cycles)
  );

  assign trained = link_up ? in_use : '0;

  // Register the calibration mode for the front end
  always_ff @(posedge clk125 or negedge local_rst_n) begin
    if (!local_rst_n) cal <= 1'b0;
    else              cal <= calibrating;
  end

  // Registers
  rx_registers #(.LANES(LANES), .LOGICAL(LOGICAL)) u_registers (
    .clk             (clk125),
    .rst_n           (local_rst_n),
    .psel            (psel),
    .penable         (penable),
    .pwrite          (pwrite),
    .paddr           (paddr),
    .pwdata          (pwdata),
    .prdata          (prdata),
    .pready          (pready),
    .pslverr         (pslverr),
    .start_training  (start_training),
    .refsel          (refsel),
    .track           (track),
    .sweep_bias      (sweep_bias),
    .framed_ready    (framed_ready),
    .map_written     (map_written),
    .clear_replies   (training_start),
    .state           (state),
    .busy            (busy),
    .link_up         (link_up),
    .failed          (failed),
    .clock_dead      (clock_dead_flag),
    .want_framed     (want_framed),
    .want_map        (want_map),
    .too_many_bad    (too_many_bad),
    .timeout         (timeout),
    .timeout_state   (timeout_state),
    .no_lock         (no_lock),
    .train_cycles    (train_cycles),
    .flagged         (flagged),
    .r               (r),
    .r_prime         (r_prime),
    .r_trained       (r_trained),
    .r_prime_trained (r_prime_trained),
    .trim            (trim_code),
    .deskew_code     (deskew_code),
    .slip            (slip),
    .word_delay      (word_delay),
    .cal_fail        (cal_fail),
    .cal_opposite    (cal_opposite),
    .no_run          (no_run),
    .no_complete_run (no_complete_run),
    .frame_fail      (frame_fail),
    .wrong_lane      (wrong_lane),
    .trained         (trained),
    .trained_code    (trained_code),
    .first_pass      (first_pass),
    .last_pass       (last_pass),
    .received_lane   (received_lane),
    .map             (map)
  );

endmodule
