// Transmit gearbox, 16 bits at clk125 to 8 bits at clk250

// clk125 and clk250 rise together. word is loaded by clk125 and held for the whole
// clk125 cycle, so clk250 takes chunk 0 at the edge halfway through that cycle and
// chunk 1 at the edge that ends it. ser_d holds each chunk for one clk250 cycle.
module tx_gearbox (
  input  logic        clk125,
  input  logic        rst125_n,
  input  logic        clk250,
  input  logic        rst250_n,
  input  logic [15:0] word,
  output logic [7:0]  ser_d
);

`include "bit_order.svh"

  logic       toggle125;
  logic       toggle_seen;
  logic       halfway;
  logic [7:0] chunk;

  // Mark every clk125 cycle
  always_ff @(posedge clk125 or negedge rst125_n) begin
    if (!rst125_n) toggle125 <= 1'b0;
    else           toggle125 <= ~toggle125;
  end

  // Find the clk250 edge halfway through a clk125 cycle
  // toggle125 changes after every edge that clk125 shares with clk250, so it differs from
  // its last clk250 sample only at the edge in between.
  always_ff @(posedge clk250 or negedge rst250_n) begin
    if (!rst250_n) toggle_seen <= 1'b0;
    else           toggle_seen <= toggle125;
  end

  assign halfway = toggle125 ^ toggle_seen;
  assign chunk   = halfway ? word[7:0] : word[15:8];

  // Put each chunk bit on its serialiser input
  always_ff @(posedge clk250 or negedge rst250_n) begin
    if (!rst250_n) begin
      ser_d <= '0;
    end else begin
      for (int k = 0; k < 8; k++) begin
        ser_d[BIT_ORDER_SERIALISER_INPUT[3 * k +: 3]] <= chunk[k];
      end
    end
  end

endmodule
