// Framed check over two frames

// Waits for the first marker word, takes its lane number, then checks seven PRBS7 words
// seeded from {2'b01, lane}, a second marker with the same lane number and seven more
// PRBS7 words. pass is valid once complete is set. Steps come at most every second cycle, so
// the expected word is held a cycle after the state that it follows, and a word that differs
// is held a cycle before it is added to the error, which pass takes in. The PRBS7 step, the
// compare and the error update did not fit one rclk250 cycle together at the slow corner.
module frame_check (
  input  logic        clk,
  input  logic        start,
  input  logic        step,
  input  logic [15:0] word,
  input  logic        marker,            // word starts with the marker
  input  logic [2:0]  frame_count,
  output logic        complete,
  output logic        pass,
  output logic [4:0]  lane,
  output logic [2:0]  marker_phase
);

  logic        seen;
  logic        error, differed;
  logic [3:0]  position;
  logic [6:0]  state;
  logic [6:0]  next_state;
  logic [15:0] expected, expected_held;

  prbs7_word prbs (.state(state), .bits(expected), .next_state(next_state));

  always_ff @(posedge clk) begin
    expected_held <= expected;
  end

  // Clear the check at the start
  // position and state are read only once seen is set, and the first marker writes them.
  always_ff @(posedge clk) begin
    if (start) begin
      seen         <= 1'b0;
      error        <= 1'b0;
      differed     <= 1'b0;
      complete     <= 1'b0;
      lane         <= '0;
      marker_phase <= '0;
    end else begin
      error    <= error || differed;
      differed <= 1'b0;
      if (step && !complete) begin
        if (!seen) begin
          // Start at the first marker
          if (marker) begin
            seen         <= 1'b1;
            lane         <= word[15:11];
            marker_phase <= frame_count;
            state        <= {2'b01, word[15:11]};
            position     <= 4'd1;
          end
        end else begin
          // Check the second marker, then PRBS7 words
          if (position == 4'd8) begin
            differed <= !marker || word[15:11] != lane;
            state    <= {2'b01, lane};
          end else begin
            differed <= word != expected_held;
            state    <= next_state;
          end
          position <= position + 4'd1;
          if (position == 4'd15) complete <= 1'b1;
        end
      end
    end
  end

  assign pass = complete && !error && !differed;

endmodule
