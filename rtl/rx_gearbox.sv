// Receive gearbox, 8 bits to 16 with slip and word delay

// stream holds the last four chunks in time order, stream[31:24] being the chunk read from
// the FIFO in this cycle. In a word_phase cycle the word with slip s is stream[s +: 16],
// and word delay d gives the word of d word_phase cycles earlier. The slipped word is
// registered at the end of each word_phase cycle, and word is selected from it and the
// earlier words and registered at the end of the next cycle, so the consumers see each word
// one word later, in the next word_phase cycle. The slip select, the delay select and the
// frame check's compare did not fit one rclk250 cycle together at the slow corner, nor did
// the two selects alone.
module rx_gearbox (
  input  logic        clk,
  input  logic [7:0]  chunk,
  input  logic        word_phase,
  input  logic [3:0]  slip,
  input  logic [1:0]  word_delay,
  output logic [31:0] stream,
  output logic [15:0] word
);

  logic [23:0] history;
  logic [15:0] slipped;
  logic [15:0] delayed [4];
  logic        selecting;

  // Keep the last three chunks
  always_ff @(posedge clk) begin
    history <= stream[31:8];
  end

  assign stream  = {chunk, history};
  assign slipped = stream[{1'b0, slip} +: 16];

  // Delay by whole words
  always_ff @(posedge clk) begin
    selecting <= word_phase;
    if (word_phase) begin
      delayed[0] <= slipped;
      delayed[1] <= delayed[0];
      delayed[2] <= delayed[1];
      delayed[3] <= delayed[2];
    end
  end

  // Register the selected word in the cycle after word_phase
  always_ff @(posedge clk) begin
    if (selecting) word <= delayed[word_delay];
  end

endmodule
