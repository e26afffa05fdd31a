// Deskew training bench

// Each lane passes the PRBS check inside its own code windows. The first
// training sweeps the whole range; the second stops early. A lane steps by
// single codes once its run is 30 codes long. An abort in the middle of a
// sweep drops the measurement in flight, as the cleared handshake does, and the
// sweep must then ignore a stray acknowledge.
`timescale 1ns / 1ps

module tb_deskew_train;

  localparam int LANES = 5;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic               start = 1'b0;
  logic               abort = 1'b0;
  logic               stray_ack = 1'b0;
  logic [LANES-1:0]   skip = '0;
  logic               meas_ack = 1'b0;
  logic [LANES-1:0]   prbs_pass = '0;
  logic               meas_request, done;
  logic [2:0]         meas_command;
  logic [7*LANES-1:0] code, first_pass, last_pass, trained_code;
  logic [127*LANES-1:0] enable;
  logic [LANES-1:0]   lane_rst, no_run, no_complete_run;

  deskew_slice #(.LANES(LANES)) dut (
    .clk, .rst_n, .start, .abort, .skip, .prbs_pass,
    .meas_ack     (meas_ack || stray_ack),
    .fine_run     (7'd30),
    .track_enable (1'b0),
    .track_target ('0),
    .meas_request, .meas_command, .code, .enable, .lane_rst, .no_run, .no_complete_run,
    .first_pass, .last_pass, .trained_code, .done
  );

  always #4 clk = !clk;

  // Passing windows, two per lane, [low, high] inclusive, low > high for none
  int low_a [LANES], high_a [LANES], low_b [LANES], high_b [LANES], low_c [LANES], high_c [LANES];

  int errors = 0;
  int measurements = 0;
  int highest = 0;
  bit restarted = 1'b0;
  bit reset_seen = 1'b0;
  bit quiet = 1'b0;
  int stray = 0;

  function automatic int code_of(int p);
    return int'(code[7*p +: 7]);
  endfunction

  function automatic bit passes(int p, int c);
    return (c >= low_a[p] && c <= high_a[p]) || (c >= low_b[p] && c <= high_b[p]) ||
           (c >= low_c[p] && c <= high_c[p]);
  endfunction

  // Hold every lane's enables to the thermometer of its code
  int enable_errors = 0;

  always @(negedge clk) begin
    for (int p = 0; p < LANES; p++) begin
      logic [126:0] expected;
      for (int i = 0; i < 127; i++) expected[i] = i < code_of(p);
      if (enable[127*p +: 127] !== expected && enable_errors++ < 3) begin
        $display("tb_deskew_train: FAIL lane %0d enables %0d ones, code %0d", p, $countones(enable[127*p +: 127]),
                 code_of(p));
        errors++;
      end
    end
  end

  // Answer each request, holding the codes still meanwhile
  // The sweep requests its next reading as it moves each lane by up to two codes, and the
  // measurement's settle covers those two steps, so the codes count from two cycles after the
  // request. The results change a cycle before the acknowledge, as the slice's copies do.
  always @(posedge clk) begin
    meas_ack <= 1'b0;
    if (meas_request) begin
      logic [7*LANES-1:0] held;
      bit dropped;
      dropped = 1'b0;
      repeat (2) begin
        @(posedge clk);
        if (abort) dropped = 1'b1;
      end
      #1 held = code;
      if (meas_command == 3'd4) begin
        if (!reset_seen) begin
          $display("tb_deskew_train: FAIL FIFO restart before the divider reset");
          errors++;
        end
        restarted = 1'b1;
        repeat (3) @(posedge clk);
      end else begin
        measurements++;
        repeat (7) begin
          @(posedge clk);
          if (abort) dropped = 1'b1;
        end
        if (code != held && !dropped) begin
          $display("tb_deskew_train: FAIL codes moved during a measurement");
          errors++;
        end
        for (int p = 0; p < LANES; p++) begin
          prbs_pass[p] <= passes(p, code_of(p));
          if (!skip[p] && code_of(p) > highest) highest = code_of(p);
        end
        @(posedge clk);
        if (abort) dropped = 1'b1;
      end
      meas_ack <= !dropped;
    end
  end

  // Count requests while the bench expects none
  always @(posedge clk) if (quiet && meas_request) stray++;

  // Check one step a cycle
  logic [7*LANES-1:0] previous;

  always @(posedge clk) begin
    if (rst_n) begin
      for (int p = 0; p < LANES; p++) begin
        int delta;
        delta = code_of(p) - int'(previous[7*p +: 7]);
        if (delta > 1 || delta < -1) begin
          $display("tb_deskew_train: FAIL lane %0d jumped by %0d", p, delta);
          errors++;
        end
      end
      if (lane_rst != '0) reset_seen = 1'b1;
    end
    previous <= code;
  end

  task automatic train();
    measurements = 0;
    highest      = 0;
    restarted    = 1'b0;
    reset_seen   = 1'b0;
    @(posedge clk);
    start <= 1'b1;
    @(posedge clk);
    start <= 1'b0;
    @(posedge clk);
    fork
      wait (done);
      begin
        repeat (20000) @(posedge clk);
        $display("tb_deskew_train: FAIL training never finished");
        errors++;
      end
    join_any
    disable fork;
    @(posedge clk);
    for (int p = 0; p < LANES; p++)
      $display("tb_deskew_train: lane %0d code %0d trained %0d first %0d last %0d no_run %0d no_complete %0d",
               p, code_of(p), trained_code[7*p +: 7], first_pass[7*p +: 7], last_pass[7*p +: 7],
               no_run[p], no_complete_run[p]);
    $display("tb_deskew_train: %0d measurements, highest code measured %0d", measurements, highest);
    if (!restarted) begin
      $display("tb_deskew_train: FAIL no FIFO restart");
      errors++;
    end
  endtask

  // Power the lanes up afresh, so the next training keeps no eye of the last
  task automatic power_up();
    @(posedge clk);
    rst_n <= 1'b0;
    @(posedge clk);
    rst_n <= 1'b1;
    repeat (2) @(posedge clk);
  endtask

  task automatic expect_lane(int p, int first, int last, int centre, bit none, bit incomplete);
    if (int'(first_pass[7*p +: 7]) != first || int'(last_pass[7*p +: 7]) != last ||
        int'(trained_code[7*p +: 7]) != centre || code_of(p) != centre ||
        no_run[p] != none || no_complete_run[p] != incomplete) begin
      $display("tb_deskew_train: FAIL lane %0d expected first %0d last %0d centre %0d no_run %0d no_complete %0d",
               p, first, last, centre, none, incomplete);
      errors++;
    end
  endtask

  initial begin
    for (int p = 0; p < LANES; p++) begin
      low_c[p]  = 1;
      high_c[p] = 0;
    end
    repeat (3) @(posedge clk);
    rst_n = 1'b1;

    // Lane 0: a run touching code 0 is skipped for the complete run above it
    low_a[0] = 0;  high_a[0] = 20;  low_b[0] = 61; high_b[0] = 99;
    // Lane 1: the lowest complete run wins over a longer one above
    low_a[1] = 31; high_a[1] = 51;  low_b[1] = 80; high_b[1] = 126;
    // Lane 2: no complete run, so the longest run and the status bit
    low_a[2] = 0;  high_a[2] = 40;  low_b[2] = 90; high_b[2] = 126;
    // Lane 3: never passes
    low_a[3] = 1;  high_a[3] = 0;   low_b[3] = 1;  high_b[3] = 0;
    // Lane 4: one failing code (51) between two eyes, found by single steps
    low_a[4] = 10; high_a[4] = 50;  low_b[4] = 52; high_b[4] = 126;
    $display("tb_deskew_train: full sweep");
    train();
    expect_lane(0, 61, 99, 80, 1'b0, 1'b0);
    expect_lane(1, 31, 51, 41, 1'b0, 1'b0);
    expect_lane(2, 0, 40, 20, 1'b0, 1'b1);
    expect_lane(3, 0, 0, code_of(3), 1'b1, 1'b0);
    expect_lane(4, 10, 50, 30, 1'b0, 1'b0);

    // Every lane finds a complete run by code 42: the sweep stops there
    low_a[0] = 10; high_a[0] = 30; low_b[0] = 1; high_b[0] = 0;
    low_a[1] = 20; high_a[1] = 40; low_b[1] = 1; high_b[1] = 0;
    low_a[2] = 6;  high_a[2] = 12; low_b[2] = 70; high_b[2] = 126;
    low_a[4] = 0;  high_a[4] = 5;  low_b[4] = 17; high_b[4] = 23;
    skip = 5'b01000;
    $display("tb_deskew_train: early stop");
    power_up();
    train();
    expect_lane(0, 10, 30, 20, 1'b0, 1'b0);
    expect_lane(1, 20, 40, 30, 1'b0, 1'b0);
    expect_lane(2, 6, 12, 9, 1'b0, 1'b0);
    expect_lane(4, 17, 23, 20, 1'b0, 1'b0);
    // The sweep's 22 readings, low and high
    if (measurements != 22 + 2 || highest > 43) begin
      $display("tb_deskew_train: FAIL sweep did not stop at code 42");
      errors++;
    end
    if (no_run[3] || lane_rst[3]) begin
      $display("tb_deskew_train: FAIL skipped lane took part");
      errors++;
    end

    // Lane 0: a run from code 0 hides a one-code band at 9 below the eye 10..47
    low_a[0] = 0;  high_a[0] = 8;  low_b[0] = 10; high_b[0] = 47; low_c[0] = 50; high_c[0] = 88;
    // Lane 1: a run from code 0 that is one eye, touching the bottom
    low_a[1] = 0;  high_a[1] = 30; low_b[1] = 33; high_b[1] = 70; low_c[1] = 1;  high_c[1] = 0;
    // Lane 2: the lowest complete run found directly
    low_a[2] = 5;  high_a[2] = 40; low_b[2] = 44; high_b[2] = 80; low_c[2] = 1;  high_c[2] = 0;
    // Lane 4: passes everywhere, stops at code 91, its first run length of at least 90 (2 x 1.5 x 30)
    low_a[4] = 0;  high_a[4] = 126; low_b[4] = 1; high_b[4] = 0;
    skip = 5'b01000;
    $display("tb_deskew_train: band hidden below the first eye");
    power_up();
    train();
    expect_lane(0, 10, 47, 28, 1'b0, 1'b0);
    expect_lane(1, 33, 70, 51, 1'b0, 1'b0);
    expect_lane(2, 5, 40, 22, 1'b0, 1'b0);
    expect_lane(4, 0, 92, 46, 1'b0, 1'b1);
    if (highest > 92) begin
      $display("tb_deskew_train: FAIL a lane passing everywhere swept to %0d", highest);
      errors++;
    end

    // Abort in the middle of the sweep, then acknowledge once as the offset loop would
    $display("tb_deskew_train: abort in the sweep");
    measurements = 0;
    @(posedge clk);
    start <= 1'b1;
    @(posedge clk);
    start <= 1'b0;
    wait (measurements == 5);
    @(posedge clk);
    abort <= 1'b1;
    repeat (4) @(posedge clk);
    abort <= 1'b0;
    quiet = 1'b1;
    repeat (20) @(posedge clk);
    stray_ack <= 1'b1;
    @(posedge clk);
    stray_ack <= 1'b0;
    repeat (300) @(posedge clk);
    quiet = 1'b0;
    $display("tb_deskew_train: %0d requests after the abort, done %0d, lane_rst %b", stray, done, lane_rst);
    if (stray != 0 || done || lane_rst != '0) begin
      $display("tb_deskew_train: FAIL the aborted sweep went on");
      errors++;
    end
    // Retrain on the same eyes after the abort: every lane keeps its eye
    train();
    expect_lane(0, 10, 47, 28, 1'b0, 1'b0);
    expect_lane(1, 33, 70, 51, 1'b0, 1'b0);
    expect_lane(2, 5, 40, 22, 1'b0, 1'b0);
    expect_lane(4, 0, 92, 46, 1'b0, 1'b1);

    // Lane 0: code 0 fails, so the lowest complete run is the eye from code 1
    low_a[0] = 1;  high_a[0] = 30;  low_b[0] = 33; high_b[0] = 70;  low_c[0] = 1; high_c[0] = 0;
    // Lane 1: code 0 passes, so the run from code 0 is no complete run and the eye above is taken
    low_a[1] = 0;  high_a[1] = 30;  low_b[1] = 33; high_b[1] = 70;  low_c[1] = 1; high_c[1] = 0;
    // Lane 2: the upper eye ends at 124 with a fail at 125
    low_a[2] = 0;  high_a[2] = 20;  low_b[2] = 40; high_b[2] = 124; low_c[2] = 1; high_c[2] = 0;
    // Lane 4: the upper eye ends at a fail at 125 too
    low_a[4] = 0;  high_a[4] = 20;  low_b[4] = 40; high_b[4] = 124; low_c[4] = 1; high_c[4] = 0;
    $display("tb_deskew_train: eyes at the ends of the line");
    power_up();
    train();
    expect_lane(0, 1, 30, 15, 1'b0, 1'b0);
    expect_lane(1, 33, 70, 51, 1'b0, 1'b0);
    expect_lane(2, 40, 124, 82, 1'b0, 1'b0);

    // Retrain with each noisy end read the other way: every lane keeps the eye it trained in
    low_a[0] = 0;  low_a[1] = 1;  high_b[2] = 126;
    $display("tb_deskew_train: retrain with the ends read the other way");
    train();
    expect_lane(0, 0, 30, 15, 1'b0, 1'b0);
    expect_lane(1, 33, 70, 51, 1'b0, 1'b0);
    expect_lane(2, 40, 126, 83, 1'b0, 1'b0);
    expect_lane(4, 40, 124, 82, 1'b0, 1'b0);

    $display("tb_deskew_train: errors = %0d", errors);
    $finish;
  end

endmodule
