// Offset trim control

// Reads every lane straight and swapped in one CAL measurement, then lets each
// rx_offset_lane of the slice step on its held decision. The loop ends when no
// lane has anything left to step. Each acknowledge steps the lanes and requests
// the next reading in the same cycle, so the measurement's settle covers the new
// trim and the receive pipeline. swap rises SWAP_CYCLES after the request and
// falls with the next one: rx_measure counts the straight window's decisions
// before that, whatever the phase of the two clocks, and opens the swapped
// window late enough for the pipeline to carry the swapped inputs.
module rx_offset_loop #(
  parameter int LANES       = 18,
  parameter int SWAP_CYCLES = 8
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,             // one cycle: trim every lane from code 64
  input  logic             meas_ack,
  input  logic [LANES-1:0] lane_finished,     // held a cycle by each lane
  output logic             meas_request,      // CAL measurement, straight then swapped
  output logic             swap,
  output logic             decide,            // lanes step on their held decisions
  output logic             done
);

  typedef enum logic [1:0] {IDLE, READING, FINISHED} state_t;

  state_t     state;
  logic       first, last;
  logic [3:0] timer;

  // Decode the steps
  // Each lane holds whether it has anything left to step from the readings it decides on, and
  // those readings are in its clk125 copies a cycle before the acknowledge, so the reduction
  // below already tells whether this decision is the last.
  assign last         = &lane_finished;
  assign decide       = !start && state == READING && meas_ack;
  assign meas_request = first || (decide && !last);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      first <= 1'b0;
      swap  <= 1'b0;
      timer <= '0;
      done  <= 1'b0;
    end else begin
      first <= 1'b0;
      if (meas_request) timer <= '0;
      else if (timer != 4'hF) timer <= timer + 4'd1;

      if (start) begin
        state <= READING;
        first <= 1'b1;
        swap  <= 1'b0;
        done  <= 1'b0;
      end else if (decide) begin
        swap <= 1'b0;
        if (last) begin
          state <= FINISHED;
          done  <= 1'b1;
        end
      end else if (state == READING && timer == 4'(SWAP_CYCLES - 1)) begin
        swap <= 1'b1;
      end
    end
  end

endmodule
