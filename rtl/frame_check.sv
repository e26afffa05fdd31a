// Framed check over two frames

// Waits for the first marker word, takes its lane number, then checks seven PRBS7 words
// seeded from {2'b01, lane}, a second marker with the same lane number and seven more
// PRBS7 words. pass is valid once complete is set.
module frame_check (
  input  logic        clk,
  input  logic        start,
  input  logic        step,
  input  logic [15:0] word,
  input  logic [2:0]  frame_count,
  output logic        complete,
  output logic        pass,
  output logic [4:0]  lane,
  output logic [2:0]  marker_phase
);

  logic        seen;
  logic        error;
  logic [3:0]  position;
  logic [6:0]  state;
  logic [6:0]  next_state;
  logic [15:0] expected;
  logic        is_marker;

  prbs7_word prbs (.state(state), .bits(expected), .next_state(next_state));

  assign is_marker = word[10:0] == 11'b01111111110;

  // Clear the check at the start
  // position and state are read only once seen is set, and the first marker writes them.
  always_ff @(posedge clk) begin
    if (start) begin
      seen         <= 1'b0;
      error        <= 1'b0;
      complete     <= 1'b0;
      lane         <= '0;
      marker_phase <= '0;
    end else if (step && !complete) begin
      if (!seen) begin
        // Start at the first marker
        if (is_marker) begin
          seen         <= 1'b1;
          lane         <= word[15:11];
          marker_phase <= frame_count;
          state        <= {2'b01, word[15:11]};
          position     <= 4'd1;
        end
      end else begin
        // Check the second marker, then PRBS7 words
        if (position == 4'd8) begin
          if (!is_marker || word[15:11] != lane) error <= 1'b1;
          state <= {2'b01, lane};
        end else begin
          if (word != expected) error <= 1'b1;
          state <= next_state;
        end
        position <= position + 4'd1;
        if (position == 4'd15) complete <= 1'b1;
      end
    end
  end

  assign pass = complete && !error;

endmodule
