// Receive gearbox, 8 bits to 16 with slip and word delay

// stream holds the last four chunks in time order, stream[31:24] being the chunk read from
// the FIFO in this cycle. In a word_phase cycle the word with slip s is stream[s +: 16],
// and word delay d gives the word of d word_phase cycles earlier. The slipped word is
// registered in every cycle, and in the cycle after word_phase the words move down the
// delay line and word takes the selected one, so the consumers see each word one word later,
// in the next word_phase cycle. The slip select, the delay select and the frame check's
// compare did not fit one rclk250 cycle together at the slow corner, nor did the two selects
// alone. marker flags a word whose first eleven bits are the marker's, so that the frame
// check need not compare the word in the cycle in which it acts on it.
module rx_gearbox (
  input  logic        clk,
  input  logic [7:0]  chunk,
  input  logic        word_phase,
  input  logic [3:0]  slip,
  input  logic [1:0]  word_delay,
  output logic [31:0] stream,
  output logic [15:0] word,
  output logic        marker
);

  logic [23:0]      history;
  logic [18:0]      coarse;
  logic [15:0]      slipped;
  logic [3:0][15:0] words;
  logic             selecting;
  logic [15:0]      selected;

  // Keep the last three chunks
  always_ff @(posedge clk) begin
    history <= stream[31:8];
  end

  assign stream  = {chunk, history};

  // Slip by whole nibbles, then by bits
  assign coarse  = stream[{1'b0, slip[3:2], 2'b00} +: 19];
  assign slipped = coarse[{3'd0, slip[1:0]} +: 16];

  assign selected = words[word_delay];

  // Hold the slipped word, then delay it by whole words and register the selected one
  // words[0] loads in every cycle, since the setup of a flop with an enable took the time that
  // the slip select needs.
  always_ff @(posedge clk) begin
    words[0]  <= slipped;
    selecting <= word_phase;
    if (selecting) begin
      words[1] <= words[0];
      words[2] <= words[1];
      words[3] <= words[2];
      word     <= selected;
      marker   <= selected[10:0] == 11'b01111111110;
    end
  end

endmodule
