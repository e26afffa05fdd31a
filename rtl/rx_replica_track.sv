// Replica lock and lane tracking

// The replica code visits the probe points one step a cycle. At each probe it
// waits SETTLE_CYCLES for the line, the asynchronous sampling flop and the
// synchroniser, then reads one sample.
//   R   lowest code from LOW_CODE up whose rising-sampled flop reads 1 above a
//       code reading 0
//   R'  next such code above R for the falling-sampled flop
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
  output logic [6:0]         r,
  output logic [6:0]         r_prime,
  output logic [6:0]         r_trained,
  output logic [6:0]         r_prime_trained,
  output logic [7*LANES-1:0] target,
  output logic               target_valid
);

  typedef enum logic [1:0] {IDLE, MOVE, SETTLE, DECIDE} state_t;
  typedef enum logic [2:0] {ACQUIRE_RISE, ACQUIRE_FALL, PROBE_R, PROBE_BELOW_R, PROBE_P, PROBE_BELOW_P} step_t;

  localparam logic [4:0] ALL = 5'(VOTES);

  state_t     state;
  step_t      step;
  logic [6:0] probe;
  logic [3:0] wait_count;
  logic       previous, previous_valid, sample, locked;
  logic [4:0] round;
  logic [4:0] ones_r, ones_below_r, ones_p, ones_below_p, ones_below_p_now;

  assign ones_below_p_now = ones_below_p + {4'd0, sample};
  assign sample = (step == ACQUIRE_FALL || step == PROBE_P || step == PROBE_BELOW_P) ? fall_sync : rise_sync;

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
            end else begin
              wait_count <= '0;
              state      <= SETTLE;
            end
          end
          SETTLE: begin
            wait_count <= wait_count + 4'd1;
            if (wait_count == 4'(SETTLE_CYCLES - 1)) state <= DECIDE;
          end
          DECIDE: begin
            state <= MOVE;
            case (step)
              // Scan upward for each transition
              ACQUIRE_RISE, ACQUIRE_FALL: begin
                if (previous_valid && !previous && sample) begin
                  previous_valid <= 1'b0;
                  if (step == ACQUIRE_RISE) begin
                    r     <= probe;
                    step  <= ACQUIRE_FALL;
                    probe <= probe;
                  end else begin
                    r_prime      <= probe;
                    locked       <= 1'b1;
                    step         <= PROBE_R;
                    probe        <= r;
                    round        <= '0;
                    ones_r       <= '0;
                    ones_below_r <= '0;
                    ones_p       <= '0;
                    ones_below_p <= '0;
                  end
                end else if (probe == 7'd127) begin
                  previous_valid <= 1'b0;
                  step           <= ACQUIRE_RISE;
                  probe          <= 7'(LOW_CODE - 1);
                end else begin
                  previous       <= sample;
                  previous_valid <= 1'b1;
                  probe          <= probe + 7'd1;
                end
              end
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
