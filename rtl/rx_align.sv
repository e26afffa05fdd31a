// Word alignment control

// Each lane first finds its marker's bit position and sets its slip. A framed
// check then gives the word cycle (frame_count) in which each lane's marker
// comes out. The slice picks the latest of those cycles that lies at most three
// words after every lane's, delays each lane by the difference in whole words,
// and confirms with a second framed check that every marker now comes out in
// that one cycle. Abort returns to IDLE from any state, so that a check left
// waiting under a data path reset cannot take a later acknowledge as its own.
module rx_align #(
  parameter int LANES = 18
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,             // one cycle
  input  logic               abort,             // data path in reset
  input  logic [LANES-1:0]   mask,              // lanes that take part
  input  logic               meas_ack,
  input  logic [LANES-1:0]   marker_found,
  input  logic [4*LANES-1:0] marker_slip,
  input  logic [LANES-1:0]   frame_pass,
  input  logic [LANES-1:0]   lane_match,
  input  logic [5*LANES-1:0] frame_lane,
  input  logic [3*LANES-1:0] marker_phase,
  output logic               meas_request,
  output logic [2:0]         meas_command,      // 2 FRAME, 3 SEARCH
  output logic [4*LANES-1:0] slip,
  output logic [2*LANES-1:0] word_delay,
  output logic [LANES-1:0]   frame_fail,
  output logic [LANES-1:0]   wrong_lane,
  output logic [5*LANES-1:0] received_lane,
  output logic               no_common_cycle,   // markers spread over more than four words
  output logic               done
);

  localparam logic [2:0] COMMAND_FRAME  = 3'd2;
  localparam logic [2:0] COMMAND_SEARCH = 3'd3;

  typedef enum logic [3:0] {IDLE, SEARCH, SEARCH_WAIT, FRAME, FRAME_WAIT, PICK, CHOOSE, CONFIRM, CONFIRM_WAIT} state_t;

  state_t           state;
  logic [2:0]       phase [LANES];
  logic [2:0]       chosen;
  logic [LANES-1:0] good;

  assign good = mask & ~frame_fail & ~wrong_lane;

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
        logic [2:0] delta;
        delta = 3'(c) - phase[p];
        if (good[p]) begin
          if (delta > 3'd3) fits = 1'b0;
          if (delta == 3'd0) hit = 1'b1;
        end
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

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      meas_request    <= 1'b0;
      meas_command    <= COMMAND_SEARCH;
      slip            <= '0;
      word_delay      <= '0;
      frame_fail      <= '0;
      wrong_lane      <= '0;
      received_lane   <= '0;
      no_common_cycle <= 1'b0;
      done            <= 1'b0;
      chosen          <= '0;
      for (int p = 0; p < LANES; p++) phase[p] <= '0;
    end else begin
      meas_request <= 1'b0;
      if (abort) begin
        state <= IDLE;
        done  <= 1'b0;
      end else if (start) begin
        state           <= SEARCH;
        frame_fail      <= '0;
        wrong_lane      <= '0;
        no_common_cycle <= 1'b0;
        done            <= 1'b0;
        for (int p = 0; p < LANES; p++) if (mask[p]) word_delay[2*p +: 2] <= '0;
      end else begin
        case (state)
          IDLE: ;

          // Find each marker's bit position
          SEARCH: begin
            meas_request <= 1'b1;
            meas_command <= COMMAND_SEARCH;
            state        <= SEARCH_WAIT;
          end
          SEARCH_WAIT: if (meas_ack) begin
            for (int p = 0; p < LANES; p++) begin
              if (mask[p]) begin
                if (marker_found[p]) slip[4*p +: 4] <= marker_slip[4*p +: 4];
                else                 frame_fail[p]  <= 1'b1;
              end
            end
            state <= FRAME;
          end

          // Check two frames and note each marker's word cycle
          FRAME: begin
            meas_request <= 1'b1;
            meas_command <= COMMAND_FRAME;
            state        <= FRAME_WAIT;
          end
          FRAME_WAIT: if (meas_ack) begin
            for (int p = 0; p < LANES; p++) begin
              if (good[p]) begin
                received_lane[5*p +: 5] <= frame_lane[5*p +: 5];
                phase[p]                <= marker_phase[3*p +: 3];
                if (!frame_pass[p])      frame_fail[p] <= 1'b1;
                else if (!lane_match[p]) wrong_lane[p] <= 1'b1;
              end
            end
            state <= PICK;
          end
          PICK: state <= CHOOSE;

          // Delay early lanes by whole words
          CHOOSE: begin
            if (good == '0) begin
              done  <= 1'b1;
              state <= IDLE;
            end else if (!found_held) begin
              no_common_cycle <= 1'b1;
              done            <= 1'b1;
              state           <= IDLE;
            end else begin
              chosen <= latest_held;
              for (int p = 0; p < LANES; p++)
                if (good[p]) word_delay[2*p +: 2] <= 2'(latest_held - phase[p]);
              state <= CONFIRM;
            end
          end

          // Confirm one marker cycle across the slice
          CONFIRM: begin
            meas_request <= 1'b1;
            meas_command <= COMMAND_FRAME;
            state        <= CONFIRM_WAIT;
          end
          CONFIRM_WAIT: if (meas_ack) begin
            for (int p = 0; p < LANES; p++) begin
              if (good[p]) begin
                if (!frame_pass[p] || marker_phase[3*p +: 3] != chosen) frame_fail[p] <= 1'b1;
                else if (!lane_match[p])                               wrong_lane[p] <= 1'b1;
              end
            end
            done  <= 1'b1;
            state <= IDLE;
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
