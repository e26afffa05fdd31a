// CAL majority bench

// Drives the deserialiser outputs directly with the same four decisions per slicer in
// every lclk cycle, so four chunks hold 16 decisions per slicer and the 16th decides
// whether the first 15 hold 7 or 8 ones. The pattern changes at the first lclk edge after
// rx_lane takes meas_start, and the pattern before it would move the count across the
// threshold if a stale chunk counted. A second pattern starts at the first lclk edge after
// the straight window's hold, as the swapped inputs would, and the swapped majorities
// must come from it alone.
`timescale 1ps / 1ps

module tb_rx_lane_cal;

  localparam int TIMEOUT = 100;

  logic        lclk = 1'b0;
  logic        rclk = 1'b0;
  logic [3:0]  deser_even = '0, deser_odd = '0;
  logic        rst = 1'b1;
  logic        fifo_restart = 1'b0;
  logic        word_phase = 1'b0;
  logic [2:0]  frame_count = '0;
  logic [3:0]  slip = '0;
  logic [1:0]  word_delay = '0;
  logic [4:0]  expect_lane = '0;
  logic        meas_start = 1'b0;
  logic [1:0]  meas_mode = 2'd0;
  logic        meas_done, even_straight, odd_straight, even_major, odd_major, prbs_pass, frame_pass, lane_match;
  logic        marker_found;
  logic [4:0]  frame_lane;
  logic [2:0]  marker_phase;
  logic [3:0]  marker_slip;
  logic [15:0] word;
  logic [1:0]  mode;
  logic        window, fourth, step, hold_first, hold;
  int          errors = 0;

  rx_measure sequencer (.clk(rclk), .*);
  rx_lane dut (.*);

  initial begin
    #700;
    forever begin
      lclk = 1'b1;
      #2000;
      lclk = 1'b0;
      #2000;
    end
  end

  initial begin
    #2900;
    forever begin
      rclk = 1'b1;
      #2000;
      rclk = 1'b0;
      #2000;
    end
  end

  always @(posedge rclk) begin
    word_phase <= ~word_phase;
    if (word_phase) frame_count <= frame_count + 3'd1;
  end

  // Count the ones of the first 15 decisions of four identical q0..q3 words
  function automatic int first_fifteen(input logic [3:0] q);
    return 4 * $countones(q) - int'(q[3]);
  endfunction

  // Hold a stale pattern, then change it with meas_start and check the majorities
  task automatic check(input logic [3:0] even, input logic [3:0] odd, input logic [3:0] even_swapped,
                       input logic [3:0] odd_swapped);
    int   cycles;
    int   even_ones, odd_ones;
    logic want_even, want_odd, want_even_swapped, want_odd_swapped;
    even_ones         = first_fifteen(even);
    odd_ones          = first_fifteen(odd);
    want_even         = even_ones >= 8;
    want_odd          = odd_ones >= 8;
    want_even_swapped = first_fifteen(even_swapped) >= 8;
    want_odd_swapped  = first_fifteen(odd_swapped) >= 8;
    @(posedge lclk);
    deser_even <= want_even ? 4'b0000 : 4'b1111;
    deser_odd  <= want_odd ? 4'b0000 : 4'b1111;
    repeat (12) @(posedge rclk);
    meas_start <= 1'b1;
    @(posedge rclk);
    meas_start <= 1'b0;
    @(posedge lclk);
    deser_even <= even;
    deser_odd  <= odd;
    if (meas_done) begin
      $display("FAIL: meas_done not cleared by meas_start");
      errors++;
    end
    cycles = 0;
    while (!hold_first && cycles < TIMEOUT) begin
      @(posedge rclk);
      cycles++;
    end
    @(posedge lclk);
    deser_even <= even_swapped;
    deser_odd  <= odd_swapped;
    while (!meas_done && cycles < TIMEOUT) begin
      @(posedge rclk);
      cycles++;
    end
    $display("tb_rx_lane_cal: even %b (%0d of 15) odd %b (%0d of 15): even_straight %0d odd_straight %0d",
             even, even_ones, odd, odd_ones, even_straight, odd_straight);
    $display("tb_rx_lane_cal: then even %b odd %b: even_major %0d odd_major %0d", even_swapped, odd_swapped,
             even_major, odd_major);
    if (!meas_done || even_straight !== want_even || odd_straight !== want_odd) begin
      $display("FAIL: expected even_straight %0d odd_straight %0d", want_even, want_odd);
      errors++;
    end
    if (even_major !== want_even_swapped || odd_major !== want_odd_swapped) begin
      $display("FAIL: expected even_major %0d odd_major %0d", want_even_swapped, want_odd_swapped);
      errors++;
    end
  endtask

  initial begin
    repeat (12) @(posedge rclk);
    rst <= 1'b0;
    repeat (20) @(posedge rclk);

    // Run 7 and 8 ones per slicer in both orders, 14 and 16 of 30, and the ends
    check(4'b1001, 4'b0011, 4'b0011, 4'b1001);
    check(4'b0011, 4'b1001, 4'b1001, 4'b0011);
    check(4'b1001, 4'b1010, 4'b0101, 4'b0110);
    check(4'b0101, 4'b0110, 4'b1001, 4'b1010);
    check(4'b0000, 4'b1111, 4'b1111, 4'b0000);
    check(4'b1111, 4'b0000, 4'b0000, 4'b1111);
    check(4'b1000, 4'b0111, 4'b0111, 4'b1000);

    if (errors != 0) $fatal(1, "tb_rx_lane_cal: %0d errors", errors);
    $display("tb_rx_lane_cal: PASS");
    $finish;
  end

endmodule
