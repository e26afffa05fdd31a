// Offset trim harness

// Wires rx_offset_loop to LANES rx_offset_lane instances as purlin_rx and
// rx_lane_slice do, and gathers the lanes' codes and flags into buses.
module offset_slice #(
  parameter int LANES = 18
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic               meas_ack,
  input  logic [LANES-1:0]   even_straight,
  input  logic [LANES-1:0]   odd_straight,
  input  logic [LANES-1:0]   even_major,
  input  logic [LANES-1:0]   odd_major,
  output logic               meas_request,
  output logic               swap,
  output logic [7*LANES-1:0] trim,
  output logic [LANES-1:0]   cal_fail,
  output logic [LANES-1:0]   cal_opposite,
  output logic               done
);

  logic             decide;
  logic [LANES-1:0] finished;

  rx_offset_loop #(.LANES(LANES)) u_loop (
    .clk           (clk),
    .rst_n         (rst_n),
    .start         (start),
    .meas_ack      (meas_ack),
    .lane_finished (finished),
    .meas_request  (meas_request),
    .swap          (swap),
    .decide        (decide),
    .done          (done)
  );

  for (genvar p = 0; p < LANES; p++) begin : g_lane
    rx_offset_lane u_lane (
      .clk          (clk),
      .rst_n        (rst_n),
      .start        (start),
      .decide       (decide),
      .even_straight(even_straight[p]),
      .odd_straight (odd_straight[p]),
      .even_major   (even_major[p]),
      .odd_major    (odd_major[p]),
      .code         (trim[7*p +: 7]),
      .cal_fail     (cal_fail[p]),
      .cal_opposite (cal_opposite[p]),
      .finished     (finished[p])
    );
  end

endmodule
