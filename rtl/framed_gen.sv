// Framed pattern generator

// Word 0 of a frame is the marker, words 1 to 7 are PRBS7 seeded from {2'b01, lane}.
// word follows word_index by one cycle.
module framed_gen (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [2:0]  word_index,
  input  logic [4:0]  lane,
  output logic [15:0] word
);

  logic [6:0]  state;
  logic [6:0]  next_state;
  logic [15:0] bits;

  prbs7_word step (.state(state), .bits(bits), .next_state(next_state));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= {2'b01, 5'd0};
      word  <= '0;
    end else if (word_index == 3'd0) begin
      state <= {2'b01, lane};
      word  <= {lane, 1'b0, 9'h1FF, 1'b0};
    end else begin
      state <= next_state;
      word  <= bits;
    end
  end

endmodule
