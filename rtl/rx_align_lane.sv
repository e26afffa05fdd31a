// Word alignment of one lane

// Keeps the lane's slip, word delay and marker cycle for the slice's rx_align,
// and gives it, for each of the eight word cycles c, whether the lane allows c
// (its marker cycle lies at most three words before c) and whether its marker
// comes out in c.
module rx_align_lane (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       mask,              // the lane takes part
  input  logic       start,
  input  logic       search_record,     // the marker search's result is valid
  input  logic       frame_record,      // the framed check's result is valid
  input  logic       choose,            // delay to the chosen cycle
  input  logic       confirm_record,    // the confirming check's result is valid
  input  logic [2:0] chosen,
  input  logic       marker_found,
  input  logic [3:0] marker_slip,
  input  logic       frame_pass,
  input  logic       lane_match,
  input  logic [4:0] frame_lane,
  input  logic [2:0] marker_phase,
  output logic [3:0] slip,
  output logic [1:0] word_delay,
  output logic       frame_fail,
  output logic       wrong_lane,
  output logic [4:0] received_lane,
  output logic       good,
  output logic [7:0] fits,
  output logic [7:0] hit
);

  logic [2:0] phase;

  assign good = mask && !frame_fail && !wrong_lane;

  // Place the lane's marker cycle against every cycle
  always_comb begin
    for (int c = 0; c < 8; c++) begin
      logic [2:0] delta;
      delta  = 3'(c) - phase;
      fits[c] = !good || delta <= 3'd3;
      hit[c]  = good && delta == 3'd0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      slip          <= '0;
      word_delay    <= '0;
      frame_fail    <= 1'b0;
      wrong_lane    <= 1'b0;
      received_lane <= '0;
      phase         <= '0;
    end else if (start) begin
      frame_fail <= 1'b0;
      wrong_lane <= 1'b0;
      if (mask) word_delay <= '0;
    end else if (search_record) begin
      if (mask) begin
        if (marker_found) slip       <= marker_slip;
        else              frame_fail <= 1'b1;
      end
    end else if (frame_record) begin
      if (good) begin
        received_lane <= frame_lane;
        phase         <= marker_phase;
        if (!frame_pass)      frame_fail <= 1'b1;
        else if (!lane_match) wrong_lane <= 1'b1;
      end
    end else if (choose) begin
      if (good) word_delay <= 2'(chosen - phase);
    end else if (confirm_record) begin
      if (good) begin
        if (!frame_pass || marker_phase != chosen) frame_fail <= 1'b1;
        else if (!lane_match)                     wrong_lane <= 1'b1;
      end
    end
  end

endmodule
