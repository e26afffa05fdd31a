// Setting crossing case for the netlist check

// Three static settings on clk_ctl reach flip-flops on clk_data. shift_a selects the
// data through a mux, shift_b is taken through an enable and shift_c through a
// synchronous clear, the last two register to register.
module settings (
  input  logic       clk_ctl,
  input  logic       clk_data,
  input  logic       rst_n,
  input  logic       write,
  input  logic [1:0] setting_a,
  input  logic [1:0] setting_b,
  input  logic [1:0] setting_c,
  input  logic       load,
  input  logic       clear,
  input  logic [3:0] data,
  output logic [1:0] selected,
  output logic [1:0] shift_b_data,
  output logic [1:0] shift_c_data
);

  logic [1:0] shift_a, shift_b, shift_c;

  always_ff @(posedge clk_ctl or negedge rst_n) begin
    if (!rst_n) begin
      shift_a <= '0;
      shift_b <= '0;
      shift_c <= '0;
    end else if (write) begin
      shift_a <= setting_a;
      shift_b <= setting_b;
      shift_c <= setting_c;
    end
  end

  always_ff @(posedge clk_data) begin
    selected <= shift_a[0] ? data[3:2] : data[1:0];
    if (load) shift_b_data <= shift_b;
    if (clear) shift_c_data <= '0;
    else       shift_c_data <= shift_c;
  end

endmodule
