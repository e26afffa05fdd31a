// PRBS7 word step

// Sixteen steps of x^7 + x^6 + 1. state[6] is the oldest of the last seven bits and
// bits[0] is the first bit out, so bits[i] = b[n+i] = b[n+i-6] ^ b[n+i-7].
module prbs7_word (
  input  logic [6:0]  state,
  output logic [15:0] bits,
  output logic [6:0]  next_state
);

  function automatic logic [22:0] advance(input logic [6:0] start);
    logic [6:0]  history;
    logic [15:0] out;
    history = start;
    for (int i = 0; i < 16; i++) begin
      out[i]  = history[6] ^ history[5];
      history = {history[5:0], out[i]};
    end
    return {history, out};
  endfunction

  assign {next_state, bits} = advance(state);

endmodule
