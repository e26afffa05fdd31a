// Marker search over all 16 slips

// In each word_phase cycle of the window, tests whether the marker's first eleven bits
// (0, nine ones, 0) start at stream bit s for each s in 0..15. Successive word_phase
// cycles move the stream by 16 bits, so every bit position is tested once. The hits are
// registered before they are kept, so a step's result lands one cycle after the step.
module marker_search (
  input  logic        clk,
  input  logic        start,
  input  logic        step,
  input  logic [25:0] stream,
  output logic        found,
  output logic [3:0]  slip
);

  logic [15:0] hits, hits_held;
  logic        stepped;
  logic        seen;
  logic        conflict;
  logic [3:0]  lowest, lowest_held;

  // Test every start position
  always_comb begin
    hits   = '0;
    lowest = '0;
    for (int s = 15; s >= 0; s--) begin
      hits[s] = stream[s +: 11] == 11'b01111111110;
      if (hits[s]) lowest = 4'(s);
    end
  end

  always_ff @(posedge clk) begin
    stepped     <= step && !start;
    hits_held   <= hits;
    lowest_held <= lowest;
  end

  // Keep the first position and note any other
  always_ff @(posedge clk) begin
    if (start) begin
      seen     <= 1'b0;
      conflict <= 1'b0;
      slip     <= '0;
    end else if (stepped && hits_held != 0) begin
      if (!seen) begin
        seen <= 1'b1;
        slip <= lowest_held;
      end
      if ((seen && lowest_held != slip) || (hits_held & (hits_held - 16'd1)) != 0) conflict <= 1'b1;
    end
  end

  assign found = seen && !conflict;

endmodule
