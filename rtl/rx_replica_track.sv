// Replica lock and lane tracking

// The lock scans the replica code up from LOW_CODE - 1, holding each code for
// two cycles, and reads each code's samples two cycles after it left it. A
// sample read then was taken by the first synchroniser flop at least two edges
// after its code was set, so it belongs to that code whatever the phase of the
// forwarded clock, and the scan moves a code every two cycles instead of
// waiting out the synchroniser at each one.
//   R   lowest code from LOW_CODE up whose rising-sampled flop reads 1 above a
//       code reading 0
//   R'  next such code above R for the falling-sampled flop
// A scan that reaches code 127 without both sets lock_missed and starts again.
// Once locked, the code visits the probe points one step a cycle and waits
// SETTLE_CYCLES at each for the line, the sampling flop and the synchroniser.
// R starts at least LOW_CODE codes above code 0 so that the insertion delay can
// grow in service without pushing the transition out of the range.
// Once locked, the loop probes R, R - 1, R', R' - 1 in turn for VOTES rounds.
// A point moves up one code when it read 0 in every round, and down one code
// when the code below it read 1 in every round. A transition whose sample
// flickers therefore holds still instead of dithering, which would move every
// lane through the rescale. A round takes about 75 cycles, so a point follows
// drift at about one code in 1,200 cycles (10 us).
// The lines' 127 enables shift with the code, one flop each, so that every
// step switches one load.
module rx_replica_track #(
  parameter int LANES         = 18,
  parameter int SETTLE_CYCLES = 6,
  parameter int LOW_CODE      = 15,
  parameter int VOTES         = 16
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               enable,            // lock runs while set
  input  logic               capture,           // one cycle: R0, R'0 take R, R'
  input  logic               track,             // rescale the lanes
  input  logic               rise_sync,
  input  logic               fall_sync,
  input  logic [7*LANES-1:0] trained_code,
  output logic [6:0]         replica_code,
  output logic [126:0]       line_enable,       // thermometer of replica_code for both series lines
  output logic               locked,            // R and R' found
  output logic               lock_missed,       // a scan reached code 127 unlocked since enable rose
  output logic [6:0]         r,
  output logic [6:0]         r_prime,
  output logic [6:0]         r_trained,
  output logic [6:0]         r_prime_trained,
  output logic [7*LANES-1:0] target,
  output logic               target_valid
);

  typedef enum logic [2:0] {IDLE, MOVE, SCAN, SETTLE, DECIDE} state_t;
  typedef enum logic [2:0] {ACQUIRE_RISE, ACQUIRE_FALL, PROBE_R, PROBE_BELOW_R, PROBE_P, PROBE_BELOW_P} step_t;

  localparam logic [4:0] ALL = 5'(VOTES);

  state_t     state;
  step_t      step;
  logic [6:0] probe;
  logic [3:0] wait_count;
  logic       previous, previous_valid, sample;
  logic       phase, scan_valid;
  logic [6:0] scan_code;
  logic [4:0] round;
  logic [4:0] ones_r, ones_below_r, ones_p, ones_below_p, ones_below_p_now;

  assign ones_below_p_now = ones_below_p + {4'd0, sample};
  assign sample = (step == PROBE_P || step == PROBE_BELOW_P) ? fall_sync : rise_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      step            <= ACQUIRE_RISE;
      probe           <= '0;
      wait_count      <= '0;
      previous        <= 1'b0;
      previous_valid  <= 1'b0;
      replica_code    <= '0;
      line_enable     <= '0;
      locked          <= 1'b0;
      lock_missed     <= 1'b0;
      phase           <= 1'b0;
      scan_valid      <= 1'b0;
      scan_code       <= '0;
      round           <= '0;
      ones_r          <= '0;
      ones_below_r    <= '0;
      ones_p          <= '0;
      ones_below_p    <= '0;
      r               <= '0;
      r_prime         <= '0;
      r_trained       <= '0;
      r_prime_trained <= '0;
    end else begin
      // Capture zeros when unlocked so that the lanes stay at c0
      if (capture) begin
        r_trained       <= locked ? r : 7'd0;
        r_prime_trained <= locked ? r_prime : 7'd0;
      end
      if (!enable) begin
        state          <= IDLE;
        locked         <= 1'b0;
        lock_missed    <= 1'b0;
        previous_valid <= 1'b0;
      end else begin
        case (state)
          IDLE: begin
            step           <= ACQUIRE_RISE;
            probe          <= 7'(LOW_CODE - 1);
            previous_valid <= 1'b0;
            state          <= MOVE;
          end
          MOVE: begin
            if (replica_code < probe) begin
              replica_code   <= replica_code + 7'd1;
              line_enable    <= {line_enable[125:0], 1'b1};
            end else if (replica_code > probe) begin
              replica_code   <= replica_code - 7'd1;
              line_enable    <= {1'b0, line_enable[126:1]};
            end else if (!locked) begin
              phase      <= 1'b0;
              scan_valid <= 1'b0;
              state      <= SCAN;
            end else begin
              wait_count <= '0;
              state      <= SETTLE;
            end
          end

          // Scan upward for each transition, a code every two cycles
          SCAN: begin
            phase <= !phase;
            if (phase) begin
              scan_valid <= 1'b1;
              scan_code  <= replica_code;
              if (replica_code != 7'd127) begin
                replica_code <= replica_code + 7'd1;
                line_enable  <= {line_enable[125:0], 1'b1};
              end
              if (scan_valid) begin
                if (step == ACQUIRE_RISE && previous_valid && !previous && rise_sync) begin
                  r        <= scan_code;
                  step     <= ACQUIRE_FALL;
                  previous <= fall_sync;
                end else if (step == ACQUIRE_FALL && previous_valid && !previous && fall_sync) begin
                  r_prime      <= scan_code;
                  locked       <= 1'b1;
                  step         <= PROBE_R;
                  probe        <= r;
                  state        <= MOVE;
                  round        <= '0;
                  ones_r       <= '0;
                  ones_below_r <= '0;
                  ones_p       <= '0;
                  ones_below_p <= '0;
                end else if (scan_code == 7'd127) begin
                  lock_missed    <= 1'b1;
                  previous_valid <= 1'b0;
                  step           <= ACQUIRE_RISE;
                  probe          <= 7'(LOW_CODE - 1);
                  state          <= MOVE;
                end else begin
                  previous       <= step == ACQUIRE_FALL ? fall_sync : rise_sync;
                  previous_valid <= 1'b1;
                end
              end
            end
          end
          SETTLE: begin
            wait_count <= wait_count + 4'd1;
            if (wait_count == 4'(SETTLE_CYCLES - 1)) state <= DECIDE;
          end
          DECIDE: begin
            state <= MOVE;
            case (step)
              // Count the samples at each point and below it
              PROBE_R: begin
                ones_r <= ones_r + {4'd0, sample};
                step   <= PROBE_BELOW_R;
                probe  <= r - 7'd1;
              end
              PROBE_BELOW_R: begin
                ones_below_r <= ones_below_r + {4'd0, sample};
                step         <= PROBE_P;
                probe        <= r_prime;
              end
              PROBE_P: begin
                ones_p <= ones_p + {4'd0, sample};
                step   <= PROBE_BELOW_P;
                probe  <= r_prime - 7'd1;
              end
              PROBE_BELOW_P: begin
                step  <= PROBE_R;
                probe <= r;
                if (round == 5'(VOTES - 1)) begin
                  // Nudge each point one code toward its transition
                  round        <= '0;
                  ones_r       <= '0;
                  ones_below_r <= '0;
                  ones_p       <= '0;
                  ones_below_p <= '0;
                  if (ones_r == 5'd0 && r + 7'd2 < r_prime)               r <= r + 7'd1;
                  else if (ones_below_r == ALL && r > 7'd1)                r <= r - 7'd1;
                  if (ones_p == 5'd0 && r_prime != 7'd127)                 r_prime <= r_prime + 7'd1;
                  else if (ones_below_p_now == ALL && r_prime > r + 7'd2)  r_prime <= r_prime - 7'd1;
                end else begin
                  round        <= round + 5'd1;
                  ones_below_p <= ones_below_p_now;
                end
              end
              default: step <= ACQUIRE_RISE;
            endcase
          end
          default: state <= IDLE;
        endcase
      end
    end
  end

  rx_rescale #(.LANES(LANES)) u_rescale (
    .clk             (clk),
    .rst_n           (rst_n),
    .enable          (track),
    .r_now           (r),
    .r_prime_now     (r_prime),
    .r_trained       (r_trained),
    .r_prime_trained (r_prime_trained),
    .trained_code    (trained_code),
    .target          (target),
    .valid           (target_valid)
  );

endmodule
