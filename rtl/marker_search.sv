// Marker search over all 16 slips

// In each word_phase cycle of the window, tests whether the marker's first eleven bits
// (0, nine ones, 0) start at stream bit s for each s in 0..15. Successive word_phase
// cycles move the stream by 16 bits, so every bit position is tested once. The hits are
// registered, then reduced to the first hit and a flag for more than one, which are registered
// again before they are kept, so a step's result lands two cycles after the step.
module marker_search (
  input  logic        clk,
  input  logic        start,
  input  logic        step,
  input  logic [25:0] stream,
  output logic        found,
  output logic [3:0]  slip
);

  logic [15:0] hits, hits_held;
  logic        stepped, stepped_again;
  logic        seen;
  logic        conflict;
  logic [3:0]  lowest, lowest_again;
  logic        any_again, several, several_again;

  // Test every start position
  always_comb begin
    for (int s = 0; s < 16; s++) hits[s] = stream[s +: 11] == 11'b01111111110;
  end

  // Find the first hit and more than one
  // Two markers start at least ten bits apart, since the nine ones of one cannot hold the zero
  // that starts the next, so a second hit lies ten or more bits above a hit at 0 to 5.
  always_comb begin
    lowest  = '0;
    several = 1'b0;
    for (int s = 15; s >= 0; s--) begin
      if (hits_held[s]) lowest = 4'(s);
    end
    for (int s = 0; s < 6; s++) several = several | (hits_held[s] && (hits_held >> (s + 10)) != '0);
  end

  always_ff @(posedge clk) begin
    stepped       <= step && !start;
    hits_held     <= hits;
    stepped_again <= stepped && !start;
    any_again     <= hits_held != 0;
    several_again <= several;
    lowest_again  <= lowest;
  end

  // Keep the first position and note any other
  always_ff @(posedge clk) begin
    if (start) begin
      seen     <= 1'b0;
      conflict <= 1'b0;
      slip     <= '0;
    end else if (stepped_again && any_again) begin
      if (!seen) begin
        seen <= 1'b1;
        slip <= lowest_again;
      end
      if ((seen && lowest_again != slip) || several_again) conflict <= 1'b1;
    end
  end

  assign found = seen && !conflict;

endmodule
