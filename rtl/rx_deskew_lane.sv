// Deskew training of one lane

// The slice's rx_deskew_train runs the steps of the training for every lane at
// once, and each lane keeps its own code, runs and decisions here.
// A lane sweeps on its own codes: every second code, but every code while its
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
// A retrain keeps the eye that holds the lane's last trained code while that
// eye is complete, so the lane's latency does not move by a UI when a noisy read
// at either end of the line decides whether a run touches that end. The lane
// sweeps on past a lower complete run until it has seen that eye. A run that
// touches an end counts as that eye when the last training's eye also came
// within two codes of that end, and the lane keeps the last training's
// NO_COMPLETE_RUN with the eye.
// The code moves one step a cycle toward its target, never in a jump, because
// switching many loads at once squeezes the clock half period. While the lane
// sweeps, its target is the code under test, and each record of a reading also
// moves the target to the next code. Whether a pass steps by a single code and
// whether either outcome stops the lane are worked out while the reading runs.
module rx_deskew_lane (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         skip,              // flagged lane takes no part
  input  logic         prbs_pass,
  input  logic [6:0]   fine_run,          // run length in codes after which the lane steps by one
  input  logic [7:0]   fine_limit,        // 1.5 fine_run
  input  logic [6:0]   track_target,
  // Steps of the training, one cycle each
  input  logic         abort,
  input  logic         start,
  input  logic         sweep_record,      // the sweep's reading is valid: record it and move on
  input  logic         choose,
  input  logic         below_move,
  input  logic         below_record,
  input  logic [1:0]   below_step,
  input  logic         low_move,
  input  logic         low_record,
  input  logic         high_move,
  input  logic         high_record,
  input  logic         centre_move,
  input  logic         centre_capture,
  input  logic         release_lane,
  input  logic         follow,
  // Codes and results
  output logic [6:0]   code,
  output logic [126:0] enable,            // thermometer of code
  output logic         lane_rst,
  output logic         no_run,
  output logic         no_complete_run,
  output logic [6:0]   first_pass,
  output logic [6:0]   last_pass,
  output logic [6:0]   trained_code,
  // Terms of the slice's reductions
  output logic         arriving,          // code within one step of its target, a cycle ago
  output logic         finished,          // skipped or stopped
  output logic         finishing,         // stopped, or stops at the record of the reading just copied
  output logic         trying_lower,
  output logic         high_needed        // the code above the run's last pass is still untested
);

  localparam logic [6:0] TOP_CODE = 7'd126;

  logic [6:0] target;
  logic       done_sweeping;
  // Run trackers
  logic       in_run, run_bottom, have_complete, have_longest, refining;
  logic [6:0] run_first, run_last;
  logic [6:0] complete_first, complete_last;
  logic [6:0] longest_first, longest_last, longest_span;
  // Whether a fail right above the run's last pass closed it, which the single step to the
  // failing code tells
  logic       complete_adjacent, longest_adjacent, bottom_adjacent, last_adjacent;
  // Run from code 0, closed by a fail, and the eye it may end in
  logic       have_bottom;
  logic [6:0] bottom_last;
  logic [7:0] lower_sum, lower_first;
  logic [6:0] below_code;
  logic [6:0] centre;
  // Eye of the last training
  logic       have_keep, keep_low, keep_high, keep_incomplete, kept;
  logic [6:0] keep;
  logic       longer, longer_held, open_longer;
  logic       step_up, step_down;

  // Work out what a pass and a fail would do
  // The state stands still from one record to the next, so both outcomes are ready two cycles
  // after a record and the record itself only selects one of them. The run's length is held a
  // cycle first, since its subtraction, the comparisons with fine_run and fine_limit and the step
  // did not fit one local cycle at the slow corner.
  logic [6:0] first_if_pass, length_if_pass, pass_length, next_code;
  logic       open_kept, within_keep, above_keep, single;
  logic       fine_if_pass, stop_if_pass, stop_if_fail, closes_kept, complete_if_fail, longest_if_fail;
  logic       pass_fine, pass_stop, fail_stop, stopping;

  assign stopping  = prbs_pass ? pass_stop : fail_stop;
  assign next_code = prbs_pass && pass_fine     ? target + 7'd1 :
                     target >= TOP_CODE - 7'd2 ? TOP_CODE : target + 7'd2;

  always_comb begin
    // Pass: the run opens at the code under test or goes on
    first_if_pass  = in_run ? run_first : target;
    length_if_pass = target - first_if_pass;
    within_keep    = !(first_if_pass > keep);
    above_keep     = target > keep;
    fine_if_pass   = pass_length >= fine_run && {1'b0, pass_length} < fine_limit;
    // Stop once the run is longer than any eye, or once a complete run is in hand and the run
    // under way cannot hold the kept code
    stop_if_pass = target == TOP_CODE || {2'b0, pass_length} >= {fine_limit, 1'b0} ||
                   (have_complete && (!have_keep || kept || !within_keep));

    // An open run that reached the top holds the kept code
    open_kept = in_run && target == TOP_CODE && have_keep && keep_high && within_keep && (!run_bottom || keep_low);

    // Fail: an open run closes at the last pass, and holds the kept code when that lies from its
    // start up to the failing code, the last pass and the code skipped after it included
    closes_kept      = in_run && have_keep && within_keep && above_keep && (!run_bottom || keep_low);
    complete_if_fail = have_complete || (in_run && !run_bottom) || closes_kept;
    longest_if_fail  = have_longest || (in_run && longer_held);
    // Stop a lane that has passed nowhere in 1.5 UI, since the eye repeats every UI
    stop_if_fail = target == TOP_CODE ||
                   (!longest_if_fail && {1'b0, target} >= {fine_run, 1'b0}) ||
                   (complete_if_fail && (!have_keep || kept || closes_kept || above_keep));

    lower_sum   = {1'b0, complete_first} + {1'b0, bottom_last} - {1'b0, complete_last};
    below_code  = 7'(lower_first) + 7'd1 - {5'd0, below_step};
    // Compare the current run with the longest so far
    // Measure a run to the code that closed it, or to the last code tested while it is open
    // The comparison is held two cycles after a record, through pass_length and longer_held, so
    // the controller chooses three cycles after the sweep's last record.
    longer      = !have_longest || pass_length > longest_span;
    open_longer = in_run && longer_held;
    centre      = 7'(({1'b0, first_pass} + {1'b0, last_pass}) >> 1);
  end

  assign finished = done_sweeping;

  // Hold whether the lane stops at the coming record
  // The reading reaches the clk125 copy a cycle before the acknowledge, so this flop holds the
  // answer in the acknowledge's cycle, where the controller reads it over the slices.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) finishing <= 1'b0;
    else        finishing <= done_sweeping || stopping;
  end

  // Hold whether the code is within one step of its target
  // The controller reduces the held values over the slices, so the reduction leaves the slice
  // from flip-flops and the slice's output carries no lane logic.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) arriving <= 1'b0;
    else        arriving <= code == target || code + 7'd1 == target || code == target + 7'd1;
  end

  // Hold whether the high refinement has anything to test
  // The sweep tests every code near the end of an eye's run, so the fail that closed the run
  // usually lies right above its last pass already, and the controller then skips the high step.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) high_needed <= 1'b0;
    else        high_needed <= refining && last_pass < TOP_CODE && !last_adjacent;
  end

  // Hold both outcomes for the record
  // A record comes at least a measurement after the last, so the held values are ready for it.
  always_ff @(posedge clk) begin
    pass_length <= length_if_pass;
    pass_fine   <= fine_if_pass;
    pass_stop   <= stop_if_pass;
    fail_stop   <= stop_if_fail;
    longer_held <= longer;
  end

  // Hold the start of the eye below a run from code 0
  // The sum of three codes and the step below it did not fit one local cycle with the update of
  // first_pass and target at the slow corner. The sweep writes the codes at its last record,
  // and the controller chooses at least two cycles later, so the held sum is ready for the choice.
  always_ff @(posedge clk) begin
    lower_first <= lower_sum;
  end

  // Step the code and shift the thermometer with it
  // The enables leave the logic straight from these flops, so a step of one code switches exactly
  // one load. A decode of the binary code could pass through other codes across a carry while a
  // clock edge is in the line. Each enable's next value is one gate of the bit and its two
  // neighbours, which gives exactly the shift up, the shift down or the hold while enable is the
  // thermometer of code.

  assign step_up   = code < target;
  assign step_down = code > target;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code   <= '0;
      enable <= '0;
    end else begin
      if (step_up)        code <= code + 7'd1;
      else if (step_down) code <= code - 7'd1;
      enable <= ({enable[125:0], 1'b1} & {127{step_up}}) | (enable & {127{!step_down}}) | {1'b0, enable[126:1]};
    end
  end

  // Keep the runs of the sweep
  // Nothing reads these before the sweep writes them, so they have no reset. A run that holds the
  // kept code takes the place of a lower complete run.
  always_ff @(posedge clk) begin
    if (sweep_record && !done_sweeping) begin
      single <= prbs_pass && pass_fine;
      if (prbs_pass) begin
        if (!in_run) run_first <= target;
        run_last <= target;
      end else if (in_run) begin
        if (run_bottom) begin
          bottom_last     <= run_last;
          bottom_adjacent <= single;
        end
        if (closes_kept || (!run_bottom && !have_complete)) begin
          complete_first    <= run_first;
          complete_last     <= run_last;
          complete_adjacent <= single;
        end
        if (longer_held) begin
          longest_first    <= run_first;
          longest_last     <= run_last;
          longest_span     <= pass_length;
          longest_adjacent <= single;
        end
      end
    end
  end

  // Move the target
  // Each step comes in a state of its own, so at most one moves the target in a cycle. The moves
  // that arrive last come first and so nearest the flop: below_move after the code below,
  // sweep_record after the synchronised acknowledge and centre_move after the sum of the ends.
  // A lane that stops at a record keeps the code it tested.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      target <= '0;
    end else if (start && !abort) begin
      if (!skip) target <= '0;
    end else if (!abort) begin
      if (below_move && trying_lower)                         target <= below_code;
      else if (sweep_record && !done_sweeping && !stopping)   target <= next_code;
      else if (centre_move && refining)                       target <= centre;
      else if (low_move && refining && first_pass != 7'd0)    target <= first_pass - 7'd1;
      else if (high_move && refining && last_pass < TOP_CODE) target <= last_pass + 7'd1;
      else if (follow && !skip && !no_run)                    target <= track_target;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      done_sweeping   <= 1'b0;
      lane_rst        <= 1'b0;
      no_run          <= 1'b0;
      no_complete_run <= 1'b0;
      in_run          <= 1'b0;
      run_bottom      <= 1'b0;
      have_complete   <= 1'b0;
      have_longest    <= 1'b0;
      refining        <= 1'b0;
      have_bottom     <= 1'b0;
      trying_lower    <= 1'b0;
      last_adjacent   <= 1'b0;
      first_pass      <= '0;
      last_pass       <= '0;
      trained_code    <= '0;
      kept            <= 1'b0;
      have_keep       <= 1'b0;
      keep_low        <= 1'b0;
      keep_high       <= 1'b0;
      keep_incomplete <= 1'b0;
      keep            <= '0;
    end else if (abort) begin
      lane_rst <= 1'b0;
    end else if (start) begin
      done_sweeping   <= skip;
      lane_rst        <= 1'b0;
      no_run          <= 1'b0;
      no_complete_run <= 1'b0;
      in_run          <= 1'b0;
      run_bottom      <= 1'b0;
      have_complete   <= 1'b0;
      have_longest    <= 1'b0;
      have_bottom     <= 1'b0;
      kept            <= 1'b0;
      first_pass      <= '0;
      last_pass       <= '0;
    end else begin
      // Coarse sweep
      if (sweep_record && !done_sweeping) begin
        if (prbs_pass) begin
          if (!in_run) begin
            in_run     <= 1'b1;
            run_bottom <= target == 7'd0;
          end
        end else if (in_run) begin
          // Close a run that ended at a fail
          in_run        <= 1'b0;
          have_complete <= complete_if_fail;
          have_longest  <= longest_if_fail;
          if (run_bottom)  have_bottom <= 1'b1;
          if (closes_kept) kept        <= 1'b1;
        end
        if (stopping) done_sweeping <= 1'b1;
      end

      // Take the lowest complete run or the kept one, else the longest run
      if (choose) begin
        refining     <= 1'b0;
        trying_lower <= 1'b0;
        if (!skip) begin
          if (open_kept) begin
            first_pass      <= run_first;
            last_pass       <= run_last;
            refining        <= 1'b1;
            no_complete_run <= keep_incomplete;
          end else if (have_complete) begin
            first_pass      <= complete_first;
            last_pass       <= complete_last;
            refining        <= 1'b1;
            no_complete_run <= kept && keep_incomplete;
            last_adjacent   <= complete_adjacent;
            trying_lower <= have_bottom && !kept && lower_first >= 8'd3 && lower_first < 8'd126;
          end else if (open_longer) begin
            first_pass      <= run_first;
            last_pass       <= run_last;
            refining        <= 1'b1;
            no_complete_run <= 1'b1;
            last_adjacent   <= 1'b0;
          end else if (have_longest) begin
            first_pass      <= longest_first;
            last_pass       <= longest_last;
            refining        <= 1'b1;
            no_complete_run <= 1'b1;
            last_adjacent   <= longest_adjacent;
          end else begin
            no_run <= 1'b1;
          end
        end
      end

      // Look for the band below the eye that a run from code 0 ends in
      if (below_record) begin
        // Start the run above the code under test, which below_move made the target
        if (trying_lower && !prbs_pass) begin
          first_pass    <= target + 7'd1;
          last_pass     <= bottom_last;
          last_adjacent <= bottom_adjacent;
          trying_lower  <= 1'b0;
        end
        if (below_step == 2'd3) trying_lower <= 1'b0;
      end

      // Widen the run to the code below and the code above where they pass
      if (low_record && refining && first_pass != 7'd0 && prbs_pass) first_pass <= first_pass - 7'd1;
      if (high_record && refining && last_pass < TOP_CODE && prbs_pass) last_pass <= last_pass + 7'd1;

      // Capture the centre of the run, then reset the divider
      // Keep the eye for a retrain
      if (centre_capture) begin
        trained_code    <= code;
        lane_rst        <= !skip && !no_run;
        have_keep       <= !skip && !no_run;
        keep            <= code;
        keep_low        <= first_pass <= 7'd2;
        keep_high       <= last_pass >= TOP_CODE - 7'd2;
        keep_incomplete <= no_complete_run;
      end
      if (release_lane) lane_rst <= 1'b0;
    end
  end

endmodule
