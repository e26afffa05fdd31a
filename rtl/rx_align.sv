// Word alignment control

// Each lane first finds its marker's bit position and sets its slip. A framed
// check then gives the word cycle (frame_count) in which each lane's marker
// comes out. The slice picks the latest of those cycles that lies at most three
// words after every lane's, delays each lane by the difference in whole words,
// and confirms with a second framed check that every marker now comes out in
// that one cycle. Each rx_align_lane keeps its own slip, delay and flags. Abort
// returns to IDLE from any state, so that a check left waiting under a data path
// reset cannot take a later acknowledge as its own.
module rx_align #(
  parameter int LANES = 18
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,             // one cycle
  input  logic               abort,             // data path in reset
  input  logic               meas_ack,
  input  logic [LANES-1:0]   lane_good,
  input  logic [8*LANES-1:0] lane_fits,
  input  logic [8*LANES-1:0] lane_hit,
  output logic               meas_request,
  output logic [2:0]         meas_command,      // 2 FRAME, 3 SEARCH
  // Steps for the lanes, one cycle each
  output logic               lane_start,
  output logic               search_record,
  output logic               frame_record,
  output logic               choose,
  output logic               confirm_record,
  output logic [2:0]         chosen,            // the cycle that choose delays the lanes to
  output logic               no_common_cycle,   // markers spread over more than four words
  output logic               done
);

  localparam logic [2:0] COMMAND_FRAME  = 3'd2;
  localparam logic [2:0] COMMAND_SEARCH = 3'd3;

  typedef enum logic [3:0] {IDLE, SEARCH, SEARCH_WAIT, FRAME, FRAME_WAIT, PICK, CHOOSE, CONFIRM, CONFIRM_WAIT} state_t;

  state_t     state;
  logic       running;
  logic [2:0] confirmed;

  // Find the latest marker cycle within three words of every lane
  logic       found;
  logic [2:0] latest;

  always_comb begin
    found  = 1'b0;
    latest = '0;
    for (int c = 0; c < 8; c++) begin
      logic fits, hit;
      fits = 1'b1;
      hit  = 1'b0;
      for (int p = 0; p < LANES; p++) begin
        fits = fits & lane_fits[8*p + c];
        hit  = hit | lane_hit[8*p + c];
      end
      if (fits && hit && !found) begin
        found  = 1'b1;
        latest = 3'(c);
      end
    end
  end

  // Hold the chosen cycle for CHOOSE
  // PICK gives the search over eight cycles and all lanes a cycle of its own, since it did not
  // fit one local cycle with the word delays at the slow corner. Its inputs stay still from
  // FRAME_WAIT to CHOOSE.
  logic       found_held;
  logic [2:0] latest_held;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      found_held  <= 1'b0;
      latest_held <= '0;
    end else begin
      found_held  <= found;
      latest_held <= latest;
    end
  end

  // Decode the lanes' steps
  // CHOOSE gives the lanes the held cycle, and the confirmation the cycle that CHOOSE kept.
  assign running        = !abort && !start;
  assign lane_start     = !abort && start;
  assign search_record  = running && state == SEARCH_WAIT && meas_ack;
  assign frame_record   = running && state == FRAME_WAIT && meas_ack;
  assign choose         = running && state == CHOOSE && lane_good != '0 && found_held;
  assign confirm_record = running && state == CONFIRM_WAIT && meas_ack;
  assign chosen         = state == CHOOSE ? latest_held : confirmed;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      meas_request    <= 1'b0;
      meas_command    <= COMMAND_SEARCH;
      no_common_cycle <= 1'b0;
      done            <= 1'b0;
      confirmed       <= '0;
    end else begin
      meas_request <= 1'b0;
      if (abort) begin
        state <= IDLE;
        done  <= 1'b0;
      end else if (start) begin
        state           <= SEARCH;
        no_common_cycle <= 1'b0;
        done            <= 1'b0;
      end else begin
        case (state)
          IDLE: ;

          // Find each marker's bit position
          SEARCH: begin
            meas_request <= 1'b1;
            meas_command <= COMMAND_SEARCH;
            state        <= SEARCH_WAIT;
          end
          SEARCH_WAIT: if (meas_ack) state <= FRAME;

          // Check two frames and note each marker's word cycle
          FRAME: begin
            meas_request <= 1'b1;
            meas_command <= COMMAND_FRAME;
            state        <= FRAME_WAIT;
          end
          FRAME_WAIT: if (meas_ack) state <= PICK;
          PICK: state <= CHOOSE;

          // Delay early lanes by whole words
          CHOOSE: begin
            if (lane_good == '0) begin
              done  <= 1'b1;
              state <= IDLE;
            end else if (!found_held) begin
              no_common_cycle <= 1'b1;
              done            <= 1'b1;
              state           <= IDLE;
            end else begin
              confirmed <= latest_held;
              state     <= CONFIRM;
            end
          end

          // Confirm one marker cycle across the slice
          CONFIRM: begin
            meas_request <= 1'b1;
            meas_command <= COMMAND_FRAME;
            state        <= CONFIRM_WAIT;
          end
          CONFIRM_WAIT: if (meas_ack) begin
            done  <= 1'b1;
            state <= IDLE;
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
