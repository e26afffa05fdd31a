// Forwarded clock detector bench

// Builds the detector path of purlin_rx: a divide-by-eight toggle on rclk250,
// a synchroniser into the local clock and the detector.
`timescale 1ns / 1ps

module tb_clock_detect;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       rclk = 1'b0;
  logic       enable = 1'b0;
  logic [2:0] divider;
  logic       toggle_sync, clean, dead;
  real        rclk_half = 2.0;
  bit         rclk_on = 1'b0;

  always #4 clk = !clk;

  always begin
    #(rclk_half);
    if (rclk_on) rclk = !rclk;
  end

  always_ff @(posedge rclk or negedge rst_n) begin
    if (!rst_n) divider <= '0;
    else        divider <= divider + 3'd1;
  end

  rx_sync2 u_sync (.clk(clk), .rst_n(rst_n), .d(divider[2]), .q(toggle_sync));

  rx_clock_detect dut (.clk, .rst_n, .enable, .toggle_sync, .clean, .dead);

  int errors = 0;
  int rclk_edges = 0;
  int local_cycles = 0;

  always @(posedge rclk) rclk_edges++;
  always @(posedge clk) local_cycles++;

  task automatic restart();
    enable <= 1'b0;
    repeat (3) @(posedge clk);
    enable <= 1'b1;
    rclk_edges   = 0;
    local_cycles = 0;
  endtask

  initial begin
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    rst_n = 1'b1;

    // Running clock: clean after 64 rclk250 cycles, never dead
    $display("tb_clock_detect: running clock");
    rclk_on = 1'b1;
    restart();
    wait (clean);
    $display("tb_clock_detect: clean after %0d rclk250 cycles", rclk_edges);
    if (rclk_edges < 64 || rclk_edges > 80) begin
      $display("tb_clock_detect: FAIL clean after %0d rclk250 cycles, expected 64 to 80", rclk_edges);
      errors++;
    end
    repeat (1000) @(posedge clk);
    if (dead) begin
      $display("tb_clock_detect: FAIL running clock called dead");
      errors++;
    end

    // Clock stops: dead after 256 local cycles
    $display("tb_clock_detect: clock stops");
    rclk_on = 1'b0;
    local_cycles = 0;
    wait (dead);
    $display("tb_clock_detect: dead %0d local cycles after the last rclk250 edge", local_cycles);
    if (local_cycles < 256 || local_cycles > 270) begin
      $display("tb_clock_detect: FAIL dead after %0d local cycles, expected 256 to 270", local_cycles);
      errors++;
    end

    // Dead from the start: never clean, dead after 256 local cycles
    $display("tb_clock_detect: dead clock from the start");
    restart();
    fork
      wait (dead);
      wait (clean);
      repeat (2000) @(posedge clk);
    join_any
    disable fork;
    $display("tb_clock_detect: dead after %0d local cycles, clean %0d", local_cycles, clean);
    if (!dead || clean || local_cycles < 256 || local_cycles > 262) begin
      $display("tb_clock_detect: FAIL dead clock not flagged after 256 local cycles");
      errors++;
    end

    // Slow clock: toggles too far apart to be clean, but not dead
    $display("tb_clock_detect: slow clock");
    rclk_half = 30.0;
    rclk_on   = 1'b1;
    restart();
    repeat (2000) @(posedge clk);
    if (clean || dead) begin
      $display("tb_clock_detect: FAIL slow clock gave clean %0d dead %0d", clean, dead);
      errors++;
    end

    $display("tb_clock_detect: errors = %0d", errors);
    $finish;
  end

endmodule
