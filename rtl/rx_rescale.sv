// Tracking rescale

// Computes, one lane at a time with a shared sequential multiplier and divider,
//   c = R + (c0 - R0)(R' - R) / (R'0 - R0)
// rounded to the nearest code (halves away from zero) and clamped to 0..126.
// A replica that never locked (R'0 <= R0) leaves every lane at c0.
module rx_rescale #(
  parameter int LANES = 18
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               enable,
  input  logic [6:0]         r_now,
  input  logic [6:0]         r_prime_now,
  input  logic [6:0]         r_trained,
  input  logic [6:0]         r_prime_trained,
  input  logic [7*LANES-1:0] trained_code,
  output logic [7*LANES-1:0] target,
  output logic               valid              // every lane has a target since enable rose
);

  localparam int INDEX_BITS = $clog2(LANES);

  typedef enum logic [2:0] {LOAD, SIGN, MULTIPLY, START, DIVIDE, ROUND, STORE} state_t;

  state_t                 state;
  logic [INDEX_BITS-1:0]  lane;
  logic [4:0]             count;
  logic                   negative;
  logic [15:0]            quotient;
  logic [7:0]             remainder;
  logic [7:0]             divisor;
  logic [6:0]             base;
  logic [6:0]             c0;
  logic [6:0]             c0_held;
  logic                   updated;
  logic [6:0]             codes [LANES];

  // Pick the lane's trained code by index from fixed fields
  always_comb
    for (int p = 0; p < LANES; p++) codes[p] = trained_code[7*p +: 7];
  assign c0 = codes[lane];

  // Form the operands, the divisor and the result
  // The product is formed from magnitudes by shift and add over eight cycles, because an
  // 8-bit multiply with its subtractions, absolute value and rounding add did not fit one
  // local cycle at the slow corner.
  logic signed [7:0] code_offset, span_now, span_trained;
  logic       [15:0] multiplicand;
  logic        [7:0] multiplier;
  logic       [15:0] magnitude;
  logic        [8:0] shifted;
  logic signed [9:0] value;
  logic              high, low;
  logic        [6:0] value_held;

  always_comb begin
    code_offset  = $signed({1'b0, c0_held}) - $signed({1'b0, r_trained});
    span_now     = $signed({1'b0, r_prime_now}) - $signed({1'b0, r_now});
    span_trained = $signed({1'b0, r_prime_trained}) - $signed({1'b0, r_trained});
    shifted      = {remainder, quotient[15]};
    value        = $signed({3'b000, base}) + (negative ? -$signed({1'b0, quotient[8:0]}) : $signed({1'b0, quotient[8:0]}));
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= LOAD;
      lane         <= '0;
      count        <= '0;
      negative     <= 1'b0;
      c0_held      <= '0;
      multiplicand <= '0;
      multiplier   <= '0;
      magnitude    <= '0;
      quotient     <= '0;
      remainder    <= '0;
      divisor      <= '0;
      base         <= '0;
      high         <= 1'b0;
      low          <= 1'b0;
      value_held   <= '0;
      target       <= '0;
      updated      <= 1'b0;
      valid        <= 1'b0;
    end else if (!enable) begin
      state   <= LOAD;
      lane    <= '0;
      updated <= 1'b0;
      valid   <= 1'b0;
    end else begin
      updated <= 1'b0;
      if (updated) valid <= 1'b1;
      case (state)
        LOAD: begin
          if (span_trained <= 0) begin
            target[7*lane +: 7] <= c0 > 7'd126 ? 7'd126 : c0;
            if (32'(lane) == LANES - 1) begin
              lane    <= '0;
              updated <= 1'b1;
            end else begin
              lane <= lane + 1'b1;
            end
          end else begin
            c0_held <= c0;
            state   <= SIGN;
          end
        end
        SIGN: begin
          // Take the magnitudes, and the sign of a product that is not zero
          multiplicand <= {8'd0, code_offset[7] ? 8'(-code_offset) : 8'(code_offset)};
          multiplier   <= span_now[7] ? 8'(-span_now) : 8'(span_now);
          negative     <= (code_offset[7] ^ span_now[7]) && code_offset != 0 && span_now != 0;
          magnitude    <= '0;
          count        <= 5'd8;
          state        <= MULTIPLY;
        end
        MULTIPLY: begin
          // Add the shifted multiplicand for each set multiplier bit
          if (multiplier[0]) magnitude <= magnitude + multiplicand;
          multiplicand <= {multiplicand[14:0], 1'b0};
          multiplier   <= {1'b0, multiplier[7:1]};
          count        <= count - 5'd1;
          if (count == 5'd1) state <= START;
        end
        START: begin
          // Add half the divisor so that the quotient rounds
          quotient  <= magnitude + 16'(span_trained >>> 1);
          remainder <= '0;
          divisor   <= span_trained;
          base      <= r_now;
          count     <= 5'd16;
          state     <= DIVIDE;
        end
        DIVIDE: begin
          if ({1'b0, shifted} >= {2'b00, divisor}) begin
            remainder <= 8'(shifted - {1'b0, divisor});
            quotient  <= {quotient[14:0], 1'b1};
          end else begin
            remainder <= shifted[7:0];
            quotient  <= {quotient[14:0], 1'b0};
          end
          count <= count - 5'd1;
          if (count == 5'd1) state <= ROUND;
        end
        ROUND: begin
          // Hold the signed result and its range apart from the store
          high       <= quotient[15:9] != 0 || value > 10'sd126;
          low        <= value < 0;
          value_held <= value[6:0];
          state      <= STORE;
        end
        STORE: begin
          if (high)     target[7*lane +: 7] <= negative ? 7'd0 : 7'd126;
          else if (low) target[7*lane +: 7] <= 7'd0;
          else          target[7*lane +: 7] <= value_held;
          state <= LOAD;
          if (32'(lane) == LANES - 1) begin
            lane    <= '0;
            updated <= 1'b1;
          end else begin
            lane <= lane + 1'b1;
          end
        end
        default: state <= LOAD;
      endcase
    end
  end

endmodule
