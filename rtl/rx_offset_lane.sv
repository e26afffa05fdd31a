// Offset trim of one lane

// Slicer reading, per majority pair (straight, swapped):
//   0, 0  offset too positive, code up (raising the code lowers the offset)
//   1, 1  offset too negative, code down
//   differ  inside the window
// The slice's rx_offset_loop takes both readings for every lane at once in one
// CAL measurement and says when to decide. The lane steps by 4
// codes, and by single codes once its direction has reversed.
module rx_offset_lane #(
  parameter int MAX_STEPS = 40
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,             // one cycle: trim from code 64
  input  logic       decide,            // one cycle: step or stop on the held decision
  input  logic       even_straight,     // majorities of the straight reading
  input  logic       odd_straight,
  input  logic       even_major,        // majorities of the swapped reading
  input  logic       odd_major,
  output logic [6:0] code,
  output logic       cal_fail,          // end of range or step limit
  output logic       cal_opposite,      // slicers saturated in opposite directions
  output logic       finished           // nothing was left to step, a cycle ago
);

  logic       stepped, last_up, reversed, lane_done;
  logic [5:0] steps;

  // Decide from the two majority pairs
  function automatic logic [2:0] decision(input logic e0, e1, o0, o1);
    // returns {inside, opposite, up}
    logic even_inside, odd_inside, even_up, even_down, odd_up, odd_down;
    even_inside = e0 != e1;
    odd_inside  = o0 != o1;
    even_up     = !even_inside && !e0;
    even_down   = !even_inside && e0;
    odd_up      = !odd_inside && !o0;
    odd_down    = !odd_inside && o0;
    decision = {even_inside && odd_inside, (even_up && odd_down) || (even_down && odd_up),
                even_up || odd_up};
  endfunction

  logic       in_window, opposite, up, single, active, idle;
  logic [7:0] next;

  always_comb begin
    {in_window, opposite, up} = decision(even_straight, even_major, odd_straight, odd_major);
    single   = reversed || (stepped && up != last_up);
    next     = up ? {1'b0, code} + (single ? 8'd1 : 8'd4) : {1'b0, code} - (single ? 8'd1 : 8'd4);
    active   = !(lane_done || cal_fail || cal_opposite);
    idle     = !(active && !in_window && !opposite && steps != 6'(MAX_STEPS));
  end

  // Hold the decision for the deciding cycle
  // The lane results, the step arithmetic and the range checks did not fit one local cycle at the
  // slow corner, so they are held a cycle. The swapped readings reach the clk125 copies a cycle
  // before the acknowledge, so the held values are ready in the cycle that decides.
  logic       in_window_held, opposite_held, up_held, single_held, active_held;
  logic [7:0] next_held;

  // Hold whether the lane has anything left to step
  // The controller reduces the held values over the lanes, so the reduction leaves the slice
  // from flip-flops and the slice's output carries no lane logic.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) finished <= 1'b0;
    else        finished <= idle;
  end

  always_ff @(posedge clk) begin
    in_window_held <= in_window;
    opposite_held  <= opposite;
    up_held        <= up;
    single_held    <= single;
    active_held    <= active;
    next_held      <= next;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stepped       <= 1'b0;
      last_up       <= 1'b0;
      reversed      <= 1'b0;
      cal_fail      <= 1'b0;
      cal_opposite  <= 1'b0;
      lane_done     <= 1'b0;
      steps         <= '0;
      code          <= '0;
    end else if (start) begin
      stepped      <= 1'b0;
      reversed     <= 1'b0;
      cal_fail     <= 1'b0;
      cal_opposite <= 1'b0;
      lane_done    <= 1'b0;
      steps        <= '0;
      code         <= 7'd64;
    end else if (decide && active_held) begin
      if (in_window_held) begin
        lane_done <= 1'b1;
      end else if (opposite_held) begin
        cal_opposite <= 1'b1;
      end else if (steps == 6'(MAX_STEPS)) begin
        cal_fail <= 1'b1;
      end else begin
        // Step, stopping at either end of the range
        stepped  <= 1'b1;
        last_up  <= up_held;
        reversed <= single_held;
        steps    <= steps + 6'd1;
        if (next_held[7] || next_held == 8'd0) begin
          code     <= up_held ? 7'd127 : 7'd0;
          cal_fail <= 1'b1;
        end else if (next_held == 8'd127) begin
          code     <= 7'd127;
          cal_fail <= 1'b1;
        end else begin
          code <= next_held[6:0];
        end
      end
    end
  end

endmodule
