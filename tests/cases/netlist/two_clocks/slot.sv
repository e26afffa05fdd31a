// One slot of the two-clock case

module slot (
  input  logic       clk_a,
  input  logic       clk_b,
  input  logic       rst_n,
  input  logic [3:0] value,
  output logic [3:0] captured,
  output logic       flag
);

  logic [3:0] held;
  logic       toggle, toggle_meta;

  always_ff @(posedge clk_a or negedge rst_n) begin
    if (!rst_n) begin
      held   <= '0;
      toggle <= 1'b0;
    end else begin
      held   <= value;
      toggle <= !toggle;
    end
  end

  always_ff @(posedge clk_b or negedge rst_n) begin
    if (!rst_n) begin
      captured    <= '0;
      toggle_meta <= 1'b0;
      flag        <= 1'b0;
    end else begin
      captured    <= held;
      toggle_meta <= toggle;
      flag        <= toggle_meta;
    end
  end

endmodule
