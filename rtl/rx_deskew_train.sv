// Deskew training control

// Runs the steps of the deskew training for every rx_deskew_lane of the slice at
// once. A measurement is only requested once every lane's code sits at its
// target, except in the sweep: there each acknowledge records the reading, moves
// every lane on by at most two codes and requests the next reading in the same
// cycle, because the measurement's settle covers those two steps and the receive
// pipeline behind them. The acknowledge at which every lane stops requests
// nothing. Abort drops any sweep or measurement in flight and returns to IDLE.
// The data path reset clears the handshake under a waiting sweep, and a sweep
// left waiting would take the next training's offset acknowledge as its own.
module rx_deskew_train #(
  parameter int LANES = 18
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,             // one cycle
  input  logic             abort,             // data path in reset
  input  logic             meas_ack,
  input  logic             track_enable,
  input  logic [LANES-1:0] lane_arriving,     // held a cycle by each lane
  input  logic [LANES-1:0] lane_finished,
  input  logic [LANES-1:0] lane_finishing,    // held a cycle by each lane
  input  logic [LANES-1:0] lane_trying_lower,
  input  logic [LANES-1:0] lane_high_needed,  // held a cycle by each lane
  output logic             meas_request,
  output logic [2:0]       meas_command,      // 1 PRBS, 4 FIFO restart
  // Steps for the lanes, one cycle each
  output logic             lane_abort,
  output logic             lane_start,
  output logic             sweep_record,
  output logic             choose,
  output logic             below_move,
  output logic             below_record,
  output logic [1:0]       below_step,
  output logic             low_move,
  output logic             low_record,
  output logic             high_move,
  output logic             high_record,
  output logic             centre_move,
  output logic             centre_capture,
  output logic             release_lanes,
  output logic             follow,
  output logic             done               // codes final, dividers and FIFOs restarted
);

  localparam logic [2:0] COMMAND_PRBS    = 3'd1;
  localparam logic [2:0] COMMAND_RESTART = 3'd4;

  typedef enum logic [4:0] {
    IDLE, SWEEP_MOVE, SWEEP_WAIT, SWEEP_DRAIN, SWEEP_END, CHOOSE, BELOW_MOVE, BELOW_WAIT, LOW_MOVE, LOW_WAIT,
    HIGH_MOVE, HIGH_WAIT, CENTRE, RESET_LANES, RELEASE_LANES, RESTART_WAIT, FINISHED
  } state_t;

  state_t     state;
  logic [2:0] timer;
  logic       running;
  logic       trying;
  logic       fresh, settled;
  logic       request_next;

  // Every code within one step of its target is held by its lane, since a code moves one step a
  // cycle, so settled rises in the cycle the last code arrives. The held check is stale in the
  // cycle after any target is written, which fresh marks.
  assign settled = &lane_arriving && !fresh;
  assign trying  = lane_trying_lower != '0;

  // Decode the lanes' steps
  // below_move leaves out whether any lane tries lower, since a lane moves on it only while it
  // tries lower itself. The slices then take it as a plain step and not after the reduction.
  assign running        = !abort && !start;
  assign lane_abort     = abort;
  assign lane_start     = !abort && start;
  assign sweep_record   = running && state == SWEEP_WAIT && meas_ack;
  assign choose         = running && state == CHOOSE;
  assign below_move     = running && state == BELOW_MOVE;
  assign below_record   = running && state == BELOW_WAIT && timer != 3'd0 && meas_ack;
  assign low_move       = running && state == LOW_MOVE;
  assign low_record     = running && state == LOW_WAIT && timer != 3'd0 && meas_ack;
  assign high_move      = running && state == HIGH_MOVE;
  assign high_record    = running && state == HIGH_WAIT && timer != 3'd0 && meas_ack;
  assign centre_move    = running && state == CENTRE && timer == 3'd0;
  assign centre_capture = running && state == CENTRE && timer != 3'd0 && settled;
  assign release_lanes  = running && state == RESET_LANES && timer == 3'd3;
  assign follow         = running && state == FINISHED && track_enable;
  assign meas_request   = request_next || (sweep_record && !(&lane_finishing));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      timer        <= '0;
      request_next <= 1'b0;
      meas_command <= COMMAND_PRBS;
      done         <= 1'b0;
      below_step   <= '0;
      fresh        <= 1'b0;
    end else begin
      request_next <= 1'b0;
      fresh        <= 1'b0;

      if (abort) begin
        state <= IDLE;
        done  <= 1'b0;
      end else if (start) begin
        state <= SWEEP_MOVE;
        done  <= 1'b0;
        fresh <= 1'b1;
      end else begin
        case (state)
          IDLE: ;

          // Coarse sweep
          SWEEP_MOVE: if (settled) begin
            request_next <= 1'b1;
            meas_command <= COMMAND_PRBS;
            state        <= SWEEP_WAIT;
          end
          // Leave two cycles after the last record, since the lanes hold the sum below a run from
          // code 0 a cycle after it and the comparison of the open run with the longest two, and let
          // a reading in flight finish when every lane had stopped before it
          SWEEP_WAIT: begin
            if (meas_ack && &lane_finishing) begin
              state <= SWEEP_END;
              timer <= '0;
            end else if (!meas_ack && &lane_finished) begin
              state <= SWEEP_DRAIN;
            end
          end
          SWEEP_DRAIN: if (meas_ack) state <= CHOOSE;
          SWEEP_END: begin
            timer <= timer + 3'd1;
            if (timer == 3'd1) state <= CHOOSE;
          end

          CHOOSE: begin
            below_step <= '0;
            state      <= BELOW_MOVE;
          end

          // Look for the band below the eye that a run from code 0 ends in
          BELOW_MOVE: begin
            if (!trying) begin
              state <= LOW_MOVE;
            end else begin
              fresh <= 1'b1;
              state <= BELOW_WAIT;
              timer <= '0;
            end
          end
          BELOW_WAIT: begin
            if (timer == 3'd0) begin
              if (settled) begin
                request_next <= 1'b1;
                meas_command <= COMMAND_PRBS;
                timer        <= 3'd1;
              end
            end else if (meas_ack) begin
              below_step <= below_step + 2'd1;
              if (below_step == 2'd3) state <= LOW_MOVE;
              else                    state <= BELOW_MOVE;
            end
          end

          // Try the code below the first pass
          LOW_MOVE: begin
            fresh <= 1'b1;
            state <= LOW_WAIT;
            timer <= '0;
          end
          LOW_WAIT: begin
            if (timer == 3'd0) begin
              if (settled) begin
                request_next <= 1'b1;
                meas_command <= COMMAND_PRBS;
                timer        <= 3'd1;
              end
            end else if (meas_ack) begin
              if (lane_high_needed != '0) begin
                state <= HIGH_MOVE;
              end else begin
                state <= CENTRE;
                timer <= '0;
              end
            end
          end

          // Try the code above the last pass
          HIGH_MOVE: begin
            fresh <= 1'b1;
            state <= HIGH_WAIT;
            timer <= '0;
          end
          HIGH_WAIT: begin
            if (timer == 3'd0) begin
              if (settled) begin
                request_next <= 1'b1;
                meas_command <= COMMAND_PRBS;
                timer        <= 3'd1;
              end
            end else if (meas_ack) begin
              state <= CENTRE;
              timer <= '0;
            end
          end

          // Ramp each lane to the centre of its run
          CENTRE: begin
            if (timer == 3'd0) begin
              fresh <= 1'b1;
              timer <= 3'd1;
            end else if (settled) begin
              timer <= '0;
              state <= RESET_LANES;
            end
          end

          // Reset the dividers, then restart the FIFOs
          RESET_LANES: begin
            timer <= timer + 3'd1;
            if (timer == 3'd3) begin
              timer <= '0;
              state <= RELEASE_LANES;
            end
          end
          RELEASE_LANES: begin
            timer <= timer + 3'd1;
            if (timer == 3'd7) begin
              request_next <= 1'b1;
              meas_command <= COMMAND_RESTART;
              state        <= RESTART_WAIT;
            end
          end
          RESTART_WAIT: if (meas_ack) begin
            done  <= 1'b1;
            state <= FINISHED;
          end

          // Follow tracking in service
          FINISHED: if (track_enable) fresh <= 1'b1;

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
