// Replica lock bench

// The replica output is fclk delayed by insertion + 25 ps a code (two lines in
// series at 12.5 ps). A flop on fclk rising reads 1 when the delay modulo the
// 1000 ps period lies in (500, 1000]; one on fclk falling when it lies in
// (0, 500]. Within 5 ps of a transition both read at random. Each flop passes
// a two-flop synchroniser whose first flop takes the flop's value from either of
// the last two codes, as an asynchronous sample may. R must lock at
// the first rising transition from code 15, R' at the next falling one, hold
// still under the flicker, and follow a growing insertion delay.
`timescale 1ns / 1ps

module tb_replica_track;

  localparam int LANES = 2;

  logic               clk = 1'b0;
  logic               rst_n;
  logic               enable = 1'b0, capture = 1'b0, track = 1'b0;
  logic               rise_sync = 1'b0, fall_sync = 1'b0;
  logic [7*LANES-1:0] trained_code;
  logic [6:0]         replica_code, r, r_prime, r_trained, r_prime_trained;
  logic               locked, lock_missed;
  logic [126:0]       line_enable;
  logic [7*LANES-1:0] target;
  logic               target_valid;

  rx_replica_track #(.LANES(LANES)) dut (
    .clk, .rst_n, .enable, .capture, .track, .rise_sync, .fall_sync, .trained_code,
    .replica_code, .line_enable, .locked, .lock_missed, .r, .r_prime, .r_trained, .r_prime_trained, .target, .target_valid
  );

  always #4 clk = !clk;

  int insertion_ps = 1210;
  int errors = 0;

  // Sample the replica and pass it through the synchroniser
  logic [6:0] older_code = '0;
  logic       rise_first = 1'b0, fall_first = 1'b0;

  function automatic logic [1:0] samples(logic [6:0] code);
    int delay, phase;
    bit edge_near;
    delay     = insertion_ps + 25 * int'(code);
    phase     = delay % 1000;
    edge_near = (phase > 495 && phase < 505) || phase > 995 || phase < 5;
    samples   = edge_near ? 2'($urandom) : {phase > 0 && phase <= 500, phase > 500};
  endfunction

  always @(posedge clk) begin
    logic [1:0] taken;
    taken = $urandom % 2 ? samples(replica_code) : samples(older_code);
    older_code <= replica_code;
    rise_first <= taken[0];
    fall_first <= taken[1];
    rise_sync  <= rise_first;
    fall_sync  <= fall_first;
  end

  // Hold the lines' enables to the thermometer of the code
  int enable_errors = 0;

  always @(negedge clk) begin
    logic [126:0] expected;
    for (int i = 0; i < 127; i++) expected[i] = i < int'(replica_code);
    if (rst_n && line_enable !== expected && enable_errors++ < 3) begin
      $display("tb_replica_track: FAIL %0d enables on, replica code %0d", $countones(line_enable), replica_code);
      errors++;
    end
  end

  // Count moves of R and R' once locked
  int moves = 0;
  bit counting = 1'b0;
  logic [6:0] last_r, last_r_prime;

  always @(posedge clk) begin
    if (counting && (r != last_r || r_prime != last_r_prime)) moves++;
    last_r       <= r;
    last_r_prime <= r_prime;
  end

  initial begin
    rst_n = 1'b0;
    trained_code = {7'd80, 7'd40};
    repeat (3) @(posedge clk);
    rst_n = 1'b1;

    // Lock: transitions at delay 2500 (code 51.6) and 3000 (code 71.6)
    $display("tb_replica_track: locking with 1210 ps insertion");
    enable <= 1'b1;
    // Scan from code 14 to 72 at two cycles a code, after the walk up from code 0
    repeat (14 + 2 * (72 - 14) + 8) @(posedge clk);
    $display("tb_replica_track: scan locked %0d at R %0d R' %0d", locked, r, r_prime);
    if (!locked || lock_missed || r != 7'd52 || r_prime != 7'd72) begin
      $display("tb_replica_track: FAIL the scan did not lock at R 52 and R' 72 within two cycles a code");
      errors++;
    end
    repeat (3000) @(posedge clk);
    $display("tb_replica_track: R %0d R' %0d", r, r_prime);
    if (r != 7'd52 || r_prime != 7'd72) begin
      $display("tb_replica_track: FAIL expected R 52 and R' 72");
      errors++;
    end
    capture <= 1'b1;
    @(posedge clk);
    capture <= 1'b0;

    // Flicker at the transition: hold still
    $display("tb_replica_track: flicker at the transition");
    insertion_ps = 1200;
    counting = 1'b1;
    repeat (20000) @(posedge clk);
    counting = 1'b0;
    $display("tb_replica_track: R %0d R' %0d, %0d moves", r, r_prime, moves);
    if (moves > 0 || r != 7'd52 || r_prime != 7'd72) begin
      $display("tb_replica_track: FAIL points moved under flicker");
      errors++;
    end

    // Insertion delay grows by 150 ps: transitions move down six codes
    $display("tb_replica_track: insertion grows to 1360 ps");
    insertion_ps = 1360;
    track <= 1'b1;
    repeat (40000) @(posedge clk);
    $display("tb_replica_track: R %0d R' %0d, lanes at %0d and %0d", r, r_prime, target[6:0], target[13:7]);
    if (r != 7'd46 || r_prime != 7'd66) begin
      $display("tb_replica_track: FAIL expected R 46 and R' 66");
      errors++;
    end
    // c = R + (c0 - R0)(R' - R)/(R'0 - R0) with an unchanged span: c0 - 6
    if (!target_valid || target[6:0] != 7'd34 || target[13:7] != 7'd74) begin
      $display("tb_replica_track: FAIL expected lane targets 34 and 74");
      errors++;
    end

    $display("tb_replica_track: errors = %0d", errors);
    $finish;
  end

endmodule
