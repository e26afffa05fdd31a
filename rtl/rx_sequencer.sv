// Training sequencer

// Runs on the local clock. Every training state has its own time-out, which
// sets TIMEOUT and FAILED and records the state. START low returns to IDLE.
// training_start marks the cycle that leaves IDLE, in which the registers
// clear the host's replies of the last training.
module rx_sequencer #(
  parameter int LANES           = 18,
  parameter int LOGICAL         = 16,
  parameter int CLOCK_LIMIT     = 1024,
  parameter int TRIM_LIMIT      = 4096,
  parameter int DESKEW_LIMIT    = 8192,
  parameter int FRAMED_LIMIT    = 65535,
  parameter int ALIGN_LIMIT     = 2048,
  parameter int REPAIR_LIMIT    = 65535,
  parameter int RECHECK_LIMIT   = 2048,
  parameter int SETTLE_CYCLES   = 8        // local cycles from data-path release to TRIM
) (
  input  logic                 clk,
  input  logic                 rst_n,
  // Host controls
  input  logic                 start_training,
  input  logic                 track,
  input  logic                 framed_ready,
  input  logic                 map_written,
  output logic                 training_start,
  // Clock detector
  input  logic                 clock_clean,
  input  logic                 clock_dead,
  output logic                 clock_enable,
  // Step blocks
  output logic                 offset_start,
  input  logic                 offset_done,
  input  logic                 replica_locked,
  input  logic                 replica_missed,
  input  logic [LANES-1:0]     cal_fail,
  input  logic [LANES-1:0]     cal_opposite,
  output logic                 deskew_start,
  input  logic                 deskew_done,
  input  logic [LANES-1:0]     no_run,
  output logic                 align_start,
  output logic [LANES-1:0]     align_mask,
  input  logic                 align_done,
  input  logic                 align_no_common,
  input  logic [LANES-1:0]     align_frame_fail,
  input  logic [LANES-1:0]     align_wrong_lane,
  // Repair
  input  logic [5*LOGICAL-1:0] repair_map,
  input  logic [LANES-1:0]     repair_in_use,
  input  logic [5*LANES-1:0]   repair_logical,
  input  logic                 repair_too_many,
  // Outputs to the slice
  output logic                 datapath_reset,
  output logic [LANES-1:0]     lane_hold,
  output logic                 cal,
  output logic                 replica_enable,
  output logic                 replica_capture,
  output logic                 tracking,
  output logic                 link_up,
  output logic [5*LANES-1:0]   expect_lane,
  output logic [5*LOGICAL-1:0] map,
  output logic [LANES-1:0]     in_use,
  output logic [LANES-1:0]     frame_fail,
  output logic [LANES-1:0]     wrong_lane,
  output logic [LANES-1:0]     flagged,
  // Status
  output logic [3:0]           state,
  output logic                 busy,
  output logic                 failed,
  output logic                 clock_dead_flag,
  output logic                 want_framed,
  output logic                 want_map,
  output logic                 too_many_bad,
  output logic                 timeout,
  output logic [3:0]           timeout_state,
  output logic                 no_lock,
  output logic [31:0]          train_cycles
);

  localparam logic [3:0] IDLE        = 4'd0;
  localparam logic [3:0] CLOCK       = 4'd1;
  localparam logic [3:0] TRIM        = 4'd2;
  localparam logic [3:0] DESKEW      = 4'd3;
  localparam logic [3:0] WAIT_FRAMED = 4'd4;
  localparam logic [3:0] ALIGN       = 4'd5;
  localparam logic [3:0] REPAIR      = 4'd6;
  localparam logic [3:0] RECHECK     = 4'd7;
  localparam logic [3:0] LINK_UP     = 4'd8;
  localparam logic [3:0] FAILED      = 4'd9;

  logic [16:0] timer;
  logic [16:0] limit;
  logic        entered;
  logic [3:0]  settle;
  logic [1:0]  repair_wait;

  assign flagged = cal_fail | cal_opposite | no_run | frame_fail | wrong_lane;
  assign busy    = state != IDLE && state != LINK_UP && state != FAILED;

  // Pick the time-out of the state
  always_comb begin
    case (state)
      CLOCK:       limit = 17'(CLOCK_LIMIT);
      TRIM:        limit = 17'(TRIM_LIMIT);
      DESKEW:      limit = 17'(DESKEW_LIMIT);
      WAIT_FRAMED: limit = 17'(FRAMED_LIMIT);
      ALIGN:       limit = 17'(ALIGN_LIMIT);
      REPAIR:      limit = 17'(REPAIR_LIMIT);
      RECHECK:     limit = 17'(RECHECK_LIMIT);
      default:     limit = '1;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      timer           <= '0;
      entered         <= 1'b0;
      settle          <= '0;
      repair_wait     <= '0;
      clock_enable    <= 1'b0;
      offset_start    <= 1'b0;
      deskew_start    <= 1'b0;
      align_start     <= 1'b0;
      align_mask      <= '0;
      datapath_reset  <= 1'b1;
      lane_hold       <= '1;
      replica_enable  <= 1'b0;
      replica_capture <= 1'b0;
      expect_lane     <= '0;
      in_use          <= '0;
      frame_fail      <= '0;
      wrong_lane      <= '0;
      failed          <= 1'b0;
      clock_dead_flag <= 1'b0;
      too_many_bad    <= 1'b0;
      timeout         <= 1'b0;
      timeout_state   <= '0;
      no_lock         <= 1'b0;
      train_cycles    <= '0;
      for (int k = 0; k < LOGICAL; k++) map[5*k +: 5] <= 5'(k);
    end else begin
      offset_start    <= 1'b0;
      deskew_start    <= 1'b0;
      align_start     <= 1'b0;
      replica_capture <= 1'b0;
      entered         <= 1'b0;
      timer           <= timer + 17'd1;
      if (busy) train_cycles <= train_cycles + 32'd1;

      if (!start_training) begin
        state          <= IDLE;
        clock_enable   <= 1'b0;
        datapath_reset <= 1'b1;
        lane_hold      <= '1;
        replica_enable <= 1'b0;
      end else if (busy && timer == limit) begin
        timeout       <= 1'b1;
        timeout_state <= state;
        failed        <= 1'b1;
        state         <= FAILED;
      end else if (busy && state != CLOCK && clock_dead) begin
        clock_dead_flag <= 1'b1;
        failed          <= 1'b1;
        state           <= FAILED;
      end else begin
        case (state)
          IDLE: begin
            // Clear the results of the last training
            state           <= CLOCK;
            timer           <= '0;
            settle          <= '0;
            clock_enable    <= 1'b1;
            lane_hold       <= '0;
            frame_fail      <= '0;
            wrong_lane      <= '0;
            in_use          <= '0;
            failed          <= 1'b0;
            clock_dead_flag <= 1'b0;
            too_many_bad    <= 1'b0;
            timeout         <= 1'b0;
            timeout_state   <= '0;
            no_lock         <= 1'b0;
            train_cycles    <= '0;
            for (int k = 0; k < LOGICAL; k++) map[5*k +: 5] <= 5'(k);
          end

          // Wait for a clean forwarded clock, then release the data path
          CLOCK: begin
            if (clock_dead) begin
              clock_dead_flag <= 1'b1;
              failed          <= 1'b1;
              state           <= FAILED;
            end else if (clock_clean) begin
              datapath_reset <= 1'b0;
              settle         <= settle + 4'd1;
              if (settle == 4'(SETTLE_CYCLES - 1)) begin
                state          <= TRIM;
                timer          <= '0;
                offset_start   <= 1'b1;
                replica_enable <= 1'b1;
              end
            end
          end

          // Start the sweep only on a locked replica, since its stride and single-code stretch
          // come from the replica's codes a UI, or once a whole scan has found no lock
          TRIM: if (offset_done && !offset_start && (replica_locked || replica_missed)) begin
            state        <= DESKEW;
            timer        <= '0;
            deskew_start <= 1'b1;
            no_lock      <= !replica_locked;
          end

          DESKEW: if (deskew_done && !deskew_start) begin
            state           <= WAIT_FRAMED;
            timer           <= '0;
            replica_capture <= 1'b1;
          end

          WAIT_FRAMED: if (framed_ready) begin
            state       <= ALIGN;
            timer       <= '0;
            align_start <= 1'b1;
            align_mask  <= ~flagged;
            entered     <= 1'b1;
            for (int p = 0; p < LANES; p++) expect_lane[5*p +: 5] <= 5'(p);
          end

          ALIGN: if (align_done && !align_start && !entered) begin
            frame_fail <= frame_fail | align_frame_fail;
            wrong_lane <= wrong_lane | align_wrong_lane;
            timer      <= '0;
            if (align_no_common) begin
              failed <= 1'b1;
              state  <= FAILED;
            end else begin
              state       <= REPAIR;
              repair_wait <= 2'd3;
            end
          end

          // Map the flagged lanes out
          // The repair map follows the flags by three cycles, so the map is taken in the fourth.
          REPAIR: begin
            if (repair_wait != 2'd0) begin
              repair_wait <= repair_wait - 2'd1;
              if (repair_wait == 2'd1) entered <= 1'b1;
            end else if (entered) begin
              map    <= repair_map;
              in_use <= repair_in_use;
              if (repair_too_many) begin
                too_many_bad <= 1'b1;
                failed       <= 1'b1;
                state        <= FAILED;
              end
            end else if (map_written) begin
              state       <= RECHECK;
              timer       <= '0;
              align_start <= 1'b1;
              align_mask  <= in_use;
              expect_lane <= repair_logical;
              entered     <= 1'b1;
            end
          end

          // Check every lane in use under its logical number
          RECHECK: if (align_done && !align_start && !entered) begin
            frame_fail <= frame_fail | (align_frame_fail & in_use);
            wrong_lane <= wrong_lane | (align_wrong_lane & in_use);
            if (align_no_common || ((align_frame_fail | align_wrong_lane) & in_use) != '0) begin
              failed <= 1'b1;
              state  <= FAILED;
            end else begin
              state <= LINK_UP;
            end
          end

          LINK_UP: if (clock_dead) begin
            clock_dead_flag <= 1'b1;
            failed          <= 1'b1;
            state           <= FAILED;
          end

          FAILED: ;

          default: state <= FAILED;
        endcase
      end
    end
  end

  assign training_start = state == IDLE && start_training;
  assign cal            = state == TRIM;
  assign link_up        = state == LINK_UP;
  assign tracking       = link_up && track;
  assign want_framed    = state == WAIT_FRAMED;
  assign want_map       = state == REPAIR && !entered && repair_wait == 2'd0;

endmodule
