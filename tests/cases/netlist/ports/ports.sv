// Output port case for the netlist check

// held comes straight from a register with an enable and an asynchronous reset. above
// decodes the register through a comparator, tied has its upper bit tied to zero, echo
// passes an input through and open is never driven.
module ports (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic [3:0] value,
  input  logic       bypass,
  output logic [3:0] held,
  output logic       above,
  output logic [1:0] tied,
  output logic       echo,
  output logic       open
);

  logic ready;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      held  <= '0;
      ready <= 1'b0;
    end else begin
      if (load) held <= value;
      ready <= load;
    end
  end

  assign above = held > 4'd9;
  assign tied  = {1'b0, ready};
  assign echo  = bypass;

endmodule
