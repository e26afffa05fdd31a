// Two-clock case for the netlist check

// Each slot holds its own value on clk_a and captures it on its own lane clock. The held value
// crosses register to register and the toggle into a two-flop synchroniser.
module two_clocks (
  input  logic       clk_a,
  input  logic [1:0] clk_lane,
  input  logic       rst_n,
  input  logic [7:0] value,
  output logic [7:0] captured,
  output logic [1:0] flag
);

  for (genvar k = 0; k < 2; k++) begin : g_slot
    slot u_slot (
      .clk_a    (clk_a),
      .clk_b    (clk_lane[k]),
      .rst_n    (rst_n),
      .value    (value[4*k +: 4]),
      .captured (captured[4*k +: 4]),
      .flag     (flag[k])
    );
  end

endmodule
