// PRBS7 generator, 16 bits a cycle

module prbs7_gen #(
  parameter logic [6:0] SEED = 7'h7F
) (
  input  logic        clk,
  input  logic        rst_n,
  output logic [15:0] word
);

  logic [6:0]  state;
  logic [6:0]  next_state;
  logic [15:0] bits;

  prbs7_word step (.state(state), .bits(bits), .next_state(next_state));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= SEED;
      word  <= '0;
    end else begin
      state <= next_state;
      word  <= bits;
    end
  end

endmodule
