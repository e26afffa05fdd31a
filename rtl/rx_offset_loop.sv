// Offset trim control

// Reads every lane straight and swapped, then gives each rx_offset_lane of the
// slice a cycle to hold its decision and one to step. The loop ends when no lane
// has anything left to step.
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

  typedef enum logic [2:0] {
    IDLE, MEASURE_STRAIGHT, WAIT_STRAIGHT, MEASURE_SWAPPED, WAIT_SWAPPED, PREPARE, DECIDE, FINISHED
  } state_t;

  state_t state;

  assign capture = !start && state == WAIT_STRAIGHT && meas_ack;
  assign decide  = !start && state == DECIDE;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      meas_request <= 1'b0;
      swap         <= 1'b0;
      done         <= 1'b0;
    end else begin
      meas_request <= 1'b0;
      if (start) begin
        state <= MEASURE_STRAIGHT;
        swap  <= 1'b0;
        done  <= 1'b0;
      end else begin
        case (state)
          IDLE, FINISHED: ;
          MEASURE_STRAIGHT: begin
            swap         <= 1'b0;
            meas_request <= 1'b1;
            state        <= WAIT_STRAIGHT;
          end
          WAIT_STRAIGHT: if (meas_ack) state <= MEASURE_SWAPPED;
          MEASURE_SWAPPED: begin
            swap         <= 1'b1;
            meas_request <= 1'b1;
            state        <= WAIT_SWAPPED;
          end
          WAIT_SWAPPED: if (meas_ack) state <= PREPARE;
          PREPARE: state <= DECIDE;
          DECIDE: begin
            if (&lane_finished) begin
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
