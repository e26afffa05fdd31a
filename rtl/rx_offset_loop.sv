// Offset trim control

// Reads every lane straight and swapped, then lets each rx_offset_lane of the
// slice step on its held decision. The loop ends when no lane has anything left
// to step. Each acknowledge records its reading and requests the next one in the
// same cycle, and swap moves with the request, so the measurement's settle
// covers the swap, the new trim and the receive pipeline together.
module rx_offset_loop #(
  parameter int LANES = 18
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,             // one cycle: trim every lane from code 64
  input  logic             meas_ack,
  input  logic [LANES-1:0] lane_finished,     // held a cycle by each lane
  output logic             meas_request,      // CAL measurement
  output logic             swap,
  output logic             capture,           // lanes take the straight readings
  output logic             decide,            // lanes step on their held decisions
  output logic             done
);

  typedef enum logic [1:0] {IDLE, WAIT_STRAIGHT, WAIT_SWAPPED, FINISHED} state_t;

  state_t state;
  logic   first, last;

  // Decode the steps
  // Each lane holds whether it has anything left to step from the readings it decides on, and
  // those readings are in its clk125 copies a cycle before the acknowledge, so the reduction
  // below already tells whether this decision is the last.
  assign last         = &lane_finished;
  assign capture      = !start && state == WAIT_STRAIGHT && meas_ack;
  assign decide       = !start && state == WAIT_SWAPPED && meas_ack;
  assign meas_request = first || capture || (decide && !last);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      first <= 1'b0;
      swap  <= 1'b0;
      done  <= 1'b0;
    end else begin
      first <= 1'b0;
      if (start) begin
        state <= WAIT_STRAIGHT;
        first <= 1'b1;
        swap  <= 1'b0;
        done  <= 1'b0;
      end else if (capture) begin
        state <= WAIT_SWAPPED;
        swap  <= 1'b1;
      end else if (decide) begin
        swap <= 1'b0;
        if (last) begin
          state <= FINISHED;
          done  <= 1'b1;
        end else begin
          state <= WAIT_STRAIGHT;
        end
      end
    end
  end

endmodule
