// Offset trim loop

// Slicer reading, per majority pair (straight, swapped):
//   0, 0  offset too positive, code up (raising the code lowers the offset)
//   1, 1  offset too negative, code down
//   differ  inside the window
module rx_offset_loop #(
  parameter int LANES     = 18,
  parameter int MAX_STEPS = 40
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,             // one cycle: trim every lane from code 64
  input  logic               meas_ack,
  input  logic [LANES-1:0]   even_major,
  input  logic [LANES-1:0]   odd_major,
  output logic               meas_request,      // CAL measurement
  output logic               swap,
  output logic [7*LANES-1:0] trim,
  output logic [LANES-1:0]   cal_fail,          // end of range or step limit
  output logic [LANES-1:0]   cal_opposite,      // slicers saturated in opposite directions
  output logic               done
);

  typedef enum logic [2:0] {
    IDLE, MEASURE_STRAIGHT, WAIT_STRAIGHT, MEASURE_SWAPPED, WAIT_SWAPPED, PREPARE, DECIDE, FINISHED
  } state_t;

  state_t             state;
  logic [LANES-1:0]   even_straight, odd_straight;
  logic [LANES-1:0]   stepped, last_up, reversed, lane_done;
  logic [5:0]         steps [LANES];
  logic [6:0]         code  [LANES];

  // Decide one lane
  function automatic logic [2:0] decide(input logic e0, e1, o0, o1);
    // returns {inside, opposite, up}
    logic even_inside, odd_inside, even_up, even_down, odd_up, odd_down;
    even_inside = e0 != e1;
    odd_inside  = o0 != o1;
    even_up     = !even_inside && !e0;
    even_down   = !even_inside && e0;
    odd_up      = !odd_inside && !o0;
    odd_down    = !odd_inside && o0;
    decide = {even_inside && odd_inside, (even_up && odd_down) || (even_down && odd_up),
              even_up || odd_up};
  endfunction

  // Decide every lane from the two majority pairs
  logic [LANES-1:0] in_window, opposite, up, single, active;
  logic [7:0]       next [LANES];
  logic             all_finished;

  always_comb begin
    all_finished = 1'b1;
    for (int p = 0; p < LANES; p++) begin
      {in_window[p], opposite[p], up[p]} = decide(even_straight[p], even_major[p], odd_straight[p], odd_major[p]);
      single[p] = reversed[p] || (stepped[p] && up[p] != last_up[p]);
      next[p]   = up[p] ? {1'b0, code[p]} + (single[p] ? 8'd1 : 8'd4)
                        : {1'b0, code[p]} - (single[p] ? 8'd1 : 8'd4);
      active[p] = !(lane_done[p] || cal_fail[p] || cal_opposite[p]);
      if (active[p] && !in_window[p] && !opposite[p] && steps[p] != 6'(MAX_STEPS)) all_finished = 1'b0;
      trim[7*p +: 7] = code[p];
    end
  end

  // Hold every lane's decision for DECIDE
  // PREPARE gives the decisions and next codes a cycle of their own, since the lane results, the
  // step arithmetic and the range checks did not fit one local cycle at the slow corner. Their
  // inputs stay still from WAIT_SWAPPED to DECIDE.
  logic [LANES-1:0] in_window_held, opposite_held, up_held, single_held, active_held;
  logic [7:0]       next_held [LANES];
  logic             finished_held;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      in_window_held <= '0;
      opposite_held  <= '0;
      up_held        <= '0;
      single_held    <= '0;
      active_held    <= '0;
      finished_held  <= 1'b0;
      for (int p = 0; p < LANES; p++) next_held[p] <= '0;
    end else begin
      in_window_held <= in_window;
      opposite_held  <= opposite;
      up_held        <= up;
      single_held    <= single;
      active_held    <= active;
      finished_held  <= all_finished;
      for (int p = 0; p < LANES; p++) next_held[p] <= next[p];
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      meas_request  <= 1'b0;
      swap          <= 1'b0;
      even_straight <= '0;
      odd_straight  <= '0;
      stepped       <= '0;
      last_up       <= '0;
      reversed      <= '0;
      cal_fail      <= '0;
      cal_opposite  <= '0;
      lane_done     <= '0;
      done          <= 1'b0;
      for (int p = 0; p < LANES; p++) begin
        steps[p] <= '0;
        code[p]  <= '0;
      end
    end else begin
      meas_request <= 1'b0;
      if (start) begin
        state        <= MEASURE_STRAIGHT;
        swap         <= 1'b0;
        stepped      <= '0;
        reversed     <= '0;
        cal_fail     <= '0;
        cal_opposite <= '0;
        lane_done    <= '0;
        done         <= 1'b0;
        for (int p = 0; p < LANES; p++) begin
          steps[p] <= '0;
          code[p]  <= 7'd64;
        end
      end else begin
        case (state)
          IDLE, FINISHED: ;
          MEASURE_STRAIGHT: begin
            swap         <= 1'b0;
            meas_request <= 1'b1;
            state        <= WAIT_STRAIGHT;
          end
          WAIT_STRAIGHT: if (meas_ack) begin
            even_straight <= even_major;
            odd_straight  <= odd_major;
            state         <= MEASURE_SWAPPED;
          end
          MEASURE_SWAPPED: begin
            swap         <= 1'b1;
            meas_request <= 1'b1;
            state        <= WAIT_SWAPPED;
          end
          WAIT_SWAPPED: if (meas_ack) state <= PREPARE;
          PREPARE: state <= DECIDE;
          DECIDE: begin
            for (int p = 0; p < LANES; p++) begin
              if (active_held[p]) begin
                if (in_window_held[p]) begin
                  lane_done[p] <= 1'b1;
                end else if (opposite_held[p]) begin
                  cal_opposite[p] <= 1'b1;
                end else if (steps[p] == 6'(MAX_STEPS)) begin
                  cal_fail[p] <= 1'b1;
                end else begin
                  // Step, stopping at either end of the range
                  stepped[p]  <= 1'b1;
                  last_up[p]  <= up_held[p];
                  reversed[p] <= single_held[p];
                  steps[p]    <= steps[p] + 6'd1;
                  if (next_held[p][7] || next_held[p] == 8'd0) begin
                    code[p]     <= up_held[p] ? 7'd127 : 7'd0;
                    cal_fail[p] <= 1'b1;
                  end else if (next_held[p] == 8'd127) begin
                    code[p]     <= 7'd127;
                    cal_fail[p] <= 1'b1;
                  end else begin
                    code[p] <= next_held[p][6:0];
                  end
                end
              end
            end
            if (finished_held) begin
              state <= FINISHED;
              done  <= 1'b1;
            end else begin
              state <= MEASURE_STRAIGHT;
            end
          end
          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
