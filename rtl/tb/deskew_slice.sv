// Deskew training harness

// Wires rx_deskew_train to LANES rx_deskew_lane instances as purlin_rx and
// rx_lane_slice do, and gathers the lanes' codes, enables and results into
// buses. lane_rst comes straight from each rx_deskew_lane, without the slice's
// register, so the bench sees the training's own divider reset.
module deskew_slice #(
  parameter int LANES = 18
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 start,
  input  logic                 abort,
  input  logic [LANES-1:0]     skip,
  input  logic                 meas_ack,
  input  logic [LANES-1:0]     prbs_pass,
  input  logic [6:0]           fine_run,
  input  logic                 track_enable,
  input  logic [7*LANES-1:0]   track_target,
  output logic                 meas_request,
  output logic [2:0]           meas_command,
  output logic [7*LANES-1:0]   code,
  output logic [127*LANES-1:0] enable,
  output logic [LANES-1:0]     lane_rst,
  output logic [LANES-1:0]     no_run,
  output logic [LANES-1:0]     no_complete_run,
  output logic [7*LANES-1:0]   first_pass,
  output logic [7*LANES-1:0]   last_pass,
  output logic [7*LANES-1:0]   trained_code,
  output logic                 done
);

  logic             lane_abort, lane_start, sweep_record, choose;
  logic             below_move, below_record, low_move, low_record, high_move, high_record;
  logic             centre_move, centre_capture, release_lanes, follow;
  logic [1:0]       below_step;
  logic [7:0]       fine_limit;
  logic [LANES-1:0] arriving, finished, finishing, trying_lower, high_needed;

  assign fine_limit = {1'b0, fine_run} + {2'b00, fine_run[6:1]};

  rx_deskew_train #(.LANES(LANES)) u_train (
    .clk               (clk),
    .rst_n             (rst_n),
    .start             (start),
    .abort             (abort),
    .meas_ack          (meas_ack),
    .track_enable      (track_enable),
    .lane_arriving     (arriving),
    .lane_finished     (finished),
    .lane_finishing    (finishing),
    .lane_trying_lower (trying_lower),
    .lane_high_needed  (high_needed),
    .meas_request      (meas_request),
    .meas_command      (meas_command),
    .lane_abort        (lane_abort),
    .lane_start        (lane_start),
    .sweep_record      (sweep_record),
    .choose            (choose),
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
    .done              (done)
  );

  for (genvar p = 0; p < LANES; p++) begin : g_lane
    rx_deskew_lane u_lane (
      .clk             (clk),
      .rst_n           (rst_n),
      .skip            (skip[p]),
      .prbs_pass       (prbs_pass[p]),
      .fine_run        (fine_run),
      .fine_limit      (fine_limit),
      .track_target    (track_target[7*p +: 7]),
      .abort           (lane_abort),
      .start           (lane_start),
      .sweep_record    (sweep_record),
      .choose          (choose),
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
      .code            (code[7*p +: 7]),
      .enable          (enable[127*p +: 127]),
      .lane_rst        (lane_rst[p]),
      .no_run          (no_run[p]),
      .no_complete_run (no_complete_run[p]),
      .first_pass      (first_pass[7*p +: 7]),
      .last_pass       (last_pass[7*p +: 7]),
      .trained_code    (trained_code[7*p +: 7]),
      .arriving        (arriving[p]),
      .finished        (finished[p]),
      .finishing       (finishing[p]),
      .trying_lower    (trying_lower[p]),
      .high_needed     (high_needed[p])
    );
  end

endmodule
