// Broken case for the netlist check

// The always_ff block is never closed.
module broken (
  input  logic clk,
  output logic q
);

  always_ff @(posedge clk) begin
    q <= !q;

endmodule
