// Deskew training

// Codes move one step a cycle toward their targets, never in a jump, because
// switching many loads at once squeezes the clock half period. A measurement is
// only requested once every lane sits at its target.
// Each lane sweeps on its own codes: every second code, but every code while its
// current run is between fine_run and 1.5 fine_run codes long (0.75 to 1.1 UI),
// so that a fail band between two eyes only one code wide cannot hide between
// two tested codes. A lane stops once it has a complete run or has tested 126,
// or once its open run is 2 fine_limit codes (about 2.2 UI) long, which no
// single eye can be: its check cannot see errors, and only framing can tell.
// A lane that has passed nowhere in its first 2 fine_run codes (1.5 UI) stops
// too, because the eye repeats every UI and so cannot lie further up.
// A run from code 0 can hide a band below the eye it ends in, where single steps
// would cost too much. When such a run [0, L] lies below the complete run
// [a, b], the eye it ends in is taken to be the same eye one band period
// (b - L) earlier, starting near a - b + L. The codes from a - b + L + 1 down
// to a - b + L - 2 are tested in turn, and the first that fails starts that
// eye, which is then the lowest complete run. Nothing failing keeps [a, b].
// Abort drops any sweep or measurement in flight and returns to IDLE. The data
// path reset clears the handshake under a waiting sweep, and a sweep left
// waiting would take the next training's offset acknowledge as its own.
module rx_deskew_train #(
  parameter int LANES = 18
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,             // one cycle
  input  logic               abort,             // data path in reset
  input  logic [LANES-1:0]   skip,              // flagged lanes take no part
  input  logic               meas_ack,
  input  logic [LANES-1:0]   prbs_pass,
  input  logic [6:0]         fine_run,          // run length in codes after which a lane steps by one
  input  logic               track_enable,
  input  logic [7*LANES-1:0] track_target,
  output logic               meas_request,
  output logic [2:0]         meas_command,      // 1 PRBS, 4 FIFO restart
  output logic [7*LANES-1:0] code,
  output logic [127*LANES-1:0] enable,          // thermometer of code, lane p at [127p +: 127]
  output logic [LANES-1:0]   lane_rst,
  output logic [LANES-1:0]   no_run,
  output logic [LANES-1:0]   no_complete_run,
  output logic [7*LANES-1:0] first_pass,
  output logic [7*LANES-1:0] last_pass,
  output logic [7*LANES-1:0] trained_code,
  output logic               done               // codes final, dividers and FIFOs restarted
);

  localparam logic [6:0] TOP_CODE       = 7'd126;
  localparam logic [2:0] COMMAND_PRBS    = 3'd1;
  localparam logic [2:0] COMMAND_RESTART = 3'd4;

  typedef enum logic [4:0] {
    IDLE, SWEEP_MOVE, SWEEP_WAIT, SWEEP_CHECK, SWEEP_NEXT, CHOOSE, BELOW_MOVE, BELOW_WAIT, LOW_MOVE, LOW_WAIT,
    HIGH_MOVE, HIGH_WAIT, CENTRE, RESET_LANES, RELEASE_LANES, RESTART_WAIT, FINISHED
  } state_t;

  state_t           state;
  logic [6:0]       point  [LANES];
  logic [LANES-1:0] finished;
  logic [3:0]       timer;
  logic [6:0]       now    [LANES];
  logic [126:0]     thermometer [LANES];
  logic [6:0]       target [LANES];
  logic [6:0]       first  [LANES];
  logic [6:0]       last   [LANES];
  logic [6:0]       c0     [LANES];
  // Run trackers
  logic [LANES-1:0] in_run, run_bottom, have_complete, have_longest;
  logic [6:0]       run_first     [LANES];
  logic [6:0]       run_last      [LANES];
  logic [6:0]       complete_first[LANES];
  logic [6:0]       complete_last [LANES];
  logic [6:0]       longest_first [LANES];
  logic [6:0]       longest_last  [LANES];
  logic [LANES-1:0] refining;
  // Run from code 0, closed by a fail, and the eye it may end in
  logic [LANES-1:0] have_bottom, trying_lower;
  logic [6:0]       bottom_last   [LANES];
  logic [7:0]       lower_first   [LANES];
  logic [1:0]       below_step;

  logic             all_complete, all_finished;
  // Arrival at the targets, held a cycle
  logic             all_arriving, at_target_held, fresh, settled;
  logic [LANES-1:0] longer, open_longer;
  logic [6:0]       next_point [LANES];
  logic [7:0]       run_length [LANES];
  logic [LANES-1:0] overlong, barren;
  logic [7:0]       fine_limit;
  // Stop conditions and next codes, held for SWEEP_NEXT
  logic [LANES-1:0] stop, stop_held;
  logic [6:0]       next_held [LANES];

  assign fine_limit = {1'b0, fine_run} + {2'b00, fine_run[6:1]};

  always_comb begin
    all_arriving  = 1'b1;
    all_complete  = 1'b1;
    all_finished  = 1'b1;
    for (int p = 0; p < LANES; p++) begin
      // Stop a lane whose run is longer than any eye
      run_length[p] = {1'b0, point[p] - run_first[p]};
      overlong[p]   = in_run[p] && {1'b0, run_length[p]} >= {fine_limit, 1'b0};
      barren[p]     = !in_run[p] && !have_longest[p] && {1'b0, point[p]} >= {fine_run, 1'b0};
      stop[p] = have_complete[p] || point[p] == TOP_CODE || overlong[p] || barren[p];
      if (!finished[p] && !stop_held[p]) all_finished = 1'b0;
      // Step by one code where the next eye may begin
      if (in_run[p] && run_length[p] >= {1'b0, fine_run} && run_length[p] < fine_limit)
        next_point[p] = point[p] + 7'd1;
      else if (point[p] >= TOP_CODE - 7'd2)                 next_point[p] = TOP_CODE;
      else                                                  next_point[p] = point[p] + 7'd2;
      if (now[p] != target[p] && now[p] + 7'd1 != target[p] && now[p] != target[p] + 7'd1) all_arriving = 1'b0;
      if (!skip[p] && !have_complete[p]) all_complete = 1'b0;
      lower_first[p] = {1'b0, complete_first[p]} + {1'b0, bottom_last[p]} - {1'b0, complete_last[p]};
      // Compare the current run with the longest so far
      longer[p]      = !have_longest[p] || run_last[p] - run_first[p] > longest_last[p] - longest_first[p];
      open_longer[p] = in_run[p] && longer[p];
      code[7*p +: 7]         = now[p];
      enable[127*p +: 127]   = thermometer[p];
      first_pass[7*p +: 7]   = first[p];
      last_pass[7*p +: 7]    = last[p];
      trained_code[7*p +: 7] = c0[p];
    end
  end

  // Hold each lane's stop condition and next code, and the arrival at the targets
  // SWEEP_CHECK gives the stop conditions a cycle of their own, since the run lengths against
  // fine_run and the reduction over all lanes did not fit one local cycle with the state update
  // at the slow corner. Every code within one step of its target is held, since a code moves one
  // step a cycle, so settled rises in the cycle the last code arrives. The held check is stale in
  // the cycle after any target is written, which fresh marks.
  assign settled = at_target_held && !fresh;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stop_held      <= '0;
      at_target_held <= 1'b0;
      for (int p = 0; p < LANES; p++) next_held[p] <= '0;
    end else begin
      stop_held      <= stop;
      at_target_held <= all_arriving;
      for (int p = 0; p < LANES; p++) next_held[p] <= next_point[p];
    end
  end

  // Shift each lane's thermometer with its code
  // The enables leave the logic straight from these flops, so a step of one code switches exactly
  // one load. A decode of the binary code could pass through other codes across a carry while a
  // clock edge is in the line.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int p = 0; p < LANES; p++) thermometer[p] <= '0;
    end else begin
      for (int p = 0; p < LANES; p++) begin
        if (now[p] < target[p])      thermometer[p] <= {thermometer[p][125:0], 1'b1};
        else if (now[p] > target[p]) thermometer[p] <= {1'b0, thermometer[p][126:1]};
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      finished        <= '0;
      timer           <= '0;
      meas_request    <= 1'b0;
      meas_command    <= COMMAND_PRBS;
      lane_rst        <= '0;
      no_run          <= '0;
      no_complete_run <= '0;
      done            <= 1'b0;
      in_run          <= '0;
      run_bottom      <= '0;
      have_complete   <= '0;
      have_longest    <= '0;
      refining        <= '0;
      have_bottom     <= '0;
      trying_lower    <= '0;
      below_step      <= '0;
      fresh           <= 1'b0;
      for (int p = 0; p < LANES; p++) begin
        bottom_last[p]    <= '0;
        now[p]            <= '0;
        point[p]          <= '0;
        target[p]         <= '0;
        first[p]          <= '0;
        last[p]           <= '0;
        c0[p]             <= '0;
        run_first[p]      <= '0;
        run_last[p]       <= '0;
        complete_first[p] <= '0;
        complete_last[p]  <= '0;
        longest_first[p]  <= '0;
        longest_last[p]   <= '0;
      end
    end else begin
      meas_request <= 1'b0;
      fresh        <= 1'b0;

      // Step each code one code toward its target
      for (int p = 0; p < LANES; p++) begin
        if (now[p] < target[p]) now[p] <= now[p] + 7'd1;
        else if (now[p] > target[p]) now[p] <= now[p] - 7'd1;
      end

      if (abort) begin
        state    <= IDLE;
        lane_rst <= '0;
        done     <= 1'b0;
      end else if (start) begin
        state           <= SWEEP_MOVE;
        finished        <= skip;
        lane_rst        <= '0;
        no_run          <= '0;
        no_complete_run <= '0;
        done            <= 1'b0;
        in_run          <= '0;
        run_bottom      <= '0;
        have_complete   <= '0;
        have_longest    <= '0;
        have_bottom     <= '0;
        fresh           <= 1'b1;
        for (int p = 0; p < LANES; p++) begin
          point[p] <= '0;
          if (!skip[p]) target[p] <= '0;
          first[p] <= '0;
          last[p]  <= '0;
        end
      end else begin
        case (state)
          IDLE: ;

          // Coarse sweep over every second code
          SWEEP_MOVE: if (settled) begin
            meas_request <= 1'b1;
            meas_command <= COMMAND_PRBS;
            state        <= SWEEP_WAIT;
          end
          SWEEP_WAIT: if (meas_ack) begin
            for (int p = 0; p < LANES; p++) begin
              if (!finished[p]) begin
                if (prbs_pass[p]) begin
                  if (!in_run[p]) begin
                    in_run[p]     <= 1'b1;
                    run_first[p]  <= point[p];
                    run_bottom[p] <= point[p] == 7'd0;
                  end
                  run_last[p] <= point[p];
                end else if (in_run[p]) begin
                  // Close a run that ended at a fail
                  in_run[p] <= 1'b0;
                  if (run_bottom[p]) begin
                    have_bottom[p] <= 1'b1;
                    bottom_last[p] <= run_last[p];
                  end
                  if (!run_bottom[p] && !have_complete[p]) begin
                    have_complete[p]  <= 1'b1;
                    complete_first[p] <= run_first[p];
                    complete_last[p]  <= run_last[p];
                  end
                  if (longer[p]) begin
                    have_longest[p]  <= 1'b1;
                    longest_first[p] <= run_first[p];
                    longest_last[p]  <= run_last[p];
                  end
                end
              end
            end
            state <= SWEEP_CHECK;
          end
          SWEEP_CHECK: state <= SWEEP_NEXT;
          SWEEP_NEXT: begin
            if (all_complete || all_finished) begin
              state <= CHOOSE;
            end else begin
              fresh <= 1'b1;
              for (int p = 0; p < LANES; p++) begin
                if (!finished[p]) begin
                  if (stop_held[p]) begin
                    finished[p] <= 1'b1;
                  end else begin
                    point[p]  <= next_held[p];
                    target[p] <= next_held[p];
                  end
                end
              end
              state <= SWEEP_MOVE;
            end
          end

          // Take the lowest complete run, else the longest run
          CHOOSE: begin
            below_step <= '0;
            for (int p = 0; p < LANES; p++) begin
              refining[p]     <= 1'b0;
              trying_lower[p] <= 1'b0;
              if (!skip[p]) begin
                if (have_complete[p]) begin
                  first[p]        <= complete_first[p];
                  last[p]         <= complete_last[p];
                  refining[p]     <= 1'b1;
                  trying_lower[p] <= have_bottom[p] && lower_first[p] >= 8'd3 && lower_first[p] < 8'd126;
                end else if (open_longer[p]) begin
                  first[p]           <= run_first[p];
                  last[p]            <= run_last[p];
                  refining[p]        <= 1'b1;
                  no_complete_run[p] <= 1'b1;
                end else if (have_longest[p]) begin
                  first[p]           <= longest_first[p];
                  last[p]            <= longest_last[p];
                  refining[p]        <= 1'b1;
                  no_complete_run[p] <= 1'b1;
                end else begin
                  no_run[p] <= 1'b1;
                end
              end
            end
            state <= BELOW_MOVE;
          end

          // Look for the band below the eye that a run from code 0 ends in
          BELOW_MOVE: begin
            if (trying_lower == '0) begin
              state <= LOW_MOVE;
            end else begin
              for (int p = 0; p < LANES; p++)
                if (trying_lower[p]) target[p] <= 7'(lower_first[p] + 8'd1 - {6'd0, below_step});
              fresh <= 1'b1;
              state <= BELOW_WAIT;
              timer <= '0;
            end
          end
          BELOW_WAIT: begin
            if (timer == 4'd0) begin
              if (settled) begin
                meas_request <= 1'b1;
                meas_command <= COMMAND_PRBS;
                timer        <= 4'd1;
              end
            end else if (meas_ack) begin
              for (int p = 0; p < LANES; p++) begin
                if (trying_lower[p] && !prbs_pass[p]) begin
                  first[p]        <= 7'(lower_first[p] + 8'd2 - {6'd0, below_step});
                  last[p]         <= bottom_last[p];
                  trying_lower[p] <= 1'b0;
                end
              end
              below_step <= below_step + 2'd1;
              if (below_step == 2'd3) begin
                trying_lower <= '0;
                state        <= LOW_MOVE;
              end else begin
                state <= BELOW_MOVE;
              end
            end
          end

          // Try the code below the first pass
          LOW_MOVE: begin
            for (int p = 0; p < LANES; p++)
              if (refining[p] && first[p] != 7'd0) target[p] <= first[p] - 7'd1;
            fresh <= 1'b1;
            state <= LOW_WAIT;
            timer <= '0;
          end
          LOW_WAIT: begin
            if (timer == 4'd0) begin
              if (settled) begin
                meas_request <= 1'b1;
                meas_command <= COMMAND_PRBS;
                timer        <= 4'd1;
              end
            end else if (meas_ack) begin
              for (int p = 0; p < LANES; p++)
                if (refining[p] && first[p] != 7'd0 && prbs_pass[p]) first[p] <= first[p] - 7'd1;
              state <= HIGH_MOVE;
            end
          end

          // Try the code above the last pass
          HIGH_MOVE: begin
            for (int p = 0; p < LANES; p++)
              if (refining[p] && last[p] < TOP_CODE) target[p] <= last[p] + 7'd1;
            fresh <= 1'b1;
            state <= HIGH_WAIT;
            timer <= '0;
          end
          HIGH_WAIT: begin
            if (timer == 4'd0) begin
              if (settled) begin
                meas_request <= 1'b1;
                meas_command <= COMMAND_PRBS;
                timer        <= 4'd1;
              end
            end else if (meas_ack) begin
              for (int p = 0; p < LANES; p++)
                if (refining[p] && last[p] < TOP_CODE && prbs_pass[p]) last[p] <= last[p] + 7'd1;
              state <= CENTRE;
              timer <= '0;
            end
          end

          // Ramp each lane to the centre of its run
          CENTRE: begin
            if (timer == 4'd0) begin
              for (int p = 0; p < LANES; p++)
                if (refining[p]) target[p] <= 7'(({1'b0, first[p]} + {1'b0, last[p]}) >> 1);
              fresh <= 1'b1;
              timer <= 4'd1;
            end else if (settled) begin
              for (int p = 0; p < LANES; p++) c0[p] <= now[p];
              lane_rst <= ~skip & ~no_run;
              timer    <= '0;
              state    <= RESET_LANES;
            end
          end

          // Reset the dividers, then restart the FIFOs
          RESET_LANES: begin
            timer <= timer + 4'd1;
            if (timer == 4'd3) begin
              lane_rst <= '0;
              timer    <= '0;
              state    <= RELEASE_LANES;
            end
          end
          RELEASE_LANES: begin
            timer <= timer + 4'd1;
            if (timer == 4'd7) begin
              meas_request <= 1'b1;
              meas_command <= COMMAND_RESTART;
              state        <= RESTART_WAIT;
            end
          end
          RESTART_WAIT: if (meas_ack) begin
            done  <= 1'b1;
            state <= FINISHED;
          end

          // Follow tracking in service
          FINISHED: if (track_enable) begin
            fresh <= 1'b1;
            for (int p = 0; p < LANES; p++)
              if (!skip[p] && !no_run[p]) target[p] <= track_target[7*p +: 7];
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
