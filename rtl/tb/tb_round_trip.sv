// Round trip from the transmit logic through serialiser and deserialisers to rx_lane

// The serialiser and deserialiser models below follow the circuits, not the bit-order
// table: the serialiser sends d0 first, 3.5 ns after the clk250 edge that captures it;
// the even slicer decides on sclk rising and the odd one on sclk falling; each deser4
// shifts on the falling edge of its own clock with q0 the oldest and loads its output
// on lclk, which rises 250 ps after every fourth sclk rising edge.
`timescale 1ps / 1ps

module tb_round_trip #(
  parameter int LANE = 5,
  parameter int RCLK_PHASE = 1700,
  parameter int DIVIDER_PHASE = 0
);

  localparam int UI = 500;
  localparam int LAUNCH = 3500;
  localparam int SCLK_PHASE = 250;
  localparam int TIMEOUT = 400;

  logic         clk125 = 1'b1;
  logic         clk250 = 1'b1;
  logic         tx_rst_n = 1'b0;
  logic         psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [11:0]  paddr = '0;
  logic [31:0]  pwdata = '0;
  logic [31:0]  prdata;
  logic         pready, pslverr;
  logic [255:0] tx_data = '0;
  logic [143:0] ser_d;
  int           errors = 0;

  purlin_tx transmitter (
    .clk125(clk125), .clk250(clk250), .rst_n(tx_rst_n),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr), .tx_data(tx_data), .ser_d(ser_d)
  );

  always #4000 clk125 = ~clk125;
  always #2000 clk250 = ~clk250;

  // Serialise d0 first, one bit every UI
  // channel_delay moves the whole stream against the receive clocks; flip_bit inverts one bit;
  // stuck holds the lane at zero.
  logic   serial = 1'b0;
  int     channel_delay = 0;
  longint sent_bits = 0;
  longint flip_bit = -1;
  logic   stuck = 1'b0;

  always @(posedge clk250) begin
    for (int j = 0; j < 8; j++) begin
      serial <= #(LAUNCH + UI * j + channel_delay) !stuck && (ser_d[8 * LANE + j] ^ (sent_bits == flip_bit));
      sent_bits++;
    end
  end

  // Slice, deserialise and divide
  logic       sclk = 1'b0;
  logic       lclk = 1'b0;
  logic       even_decision, odd_decision;
  logic [3:0] even_shift, odd_shift;
  logic [3:0] deser_even, deser_odd;

  initial begin
    #(SCLK_PHASE);
    forever begin
      sclk = 1'b1;
      #(UI);
      sclk = 1'b0;
      #(UI);
    end
  end

  initial begin
    #(SCLK_PHASE + 1000 * DIVIDER_PHASE + 250);
    forever begin
      lclk = 1'b1;
      #2000;
      lclk = 1'b0;
      #2000;
    end
  end

  always @(posedge sclk) even_decision <= serial;
  always @(negedge sclk) odd_decision <= serial;
  always @(negedge sclk) even_shift <= {even_decision, even_shift[3:1]};
  always @(posedge sclk) odd_shift <= {odd_decision, odd_shift[3:1]};

  // Load each word on lclk retimed by its own deserialiser's clock, as deser4 does
  logic even_load = 1'b0, odd_load = 1'b0;
  always @(posedge sclk) even_load <= lclk;
  always @(negedge sclk) odd_load <= lclk;
  always @(posedge even_load) deser_even <= even_shift;
  always @(posedge odd_load) deser_odd <= odd_shift;

  // Receive logic clock, word phase and frame count
  logic       rclk = 1'b0;
  logic       rst = 1'b1;
  logic       fifo_restart = 1'b0;
  logic       word_phase = 1'b0;
  logic [2:0] frame_count = '0;
  logic [3:0] slip = '0;
  logic [1:0] word_delay = '0;
  logic [4:0] expect_lane = 5'(LANE);
  logic       meas_start = 1'b0;
  logic [1:0] meas_mode = '0;
  logic       meas_done, even_straight, odd_straight, even_major, odd_major, prbs_pass, frame_pass, lane_match;
  logic       marker_found;
  logic [4:0] frame_lane;
  logic [2:0] marker_phase;
  logic [3:0] marker_slip;
  logic [15:0] word;
  logic [1:0] mode;
  logic       window, fourth, step, hold_first, hold;

  initial begin
    #(RCLK_PHASE);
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

  rx_measure sequencer (.clk(rclk), .*);
  rx_lane receiver (.*);

  // Do one APB write
  task automatic write(input logic [11:0] address, input logic [31:0] value);
    @(posedge clk125);
    psel   <= 1'b1;
    pwrite <= 1'b1;
    paddr  <= address;
    pwdata <= value;
    @(posedge clk125);
    penable <= 1'b1;
    @(posedge clk125);
    psel    <= 1'b0;
    penable <= 1'b0;
    pwrite  <= 1'b0;
  endtask

  // Run one measurement
  task automatic measure(input logic [1:0] mode);
    int cycles;
    @(posedge rclk);
    meas_start <= 1'b1;
    meas_mode  <= mode;
    @(posedge rclk);
    meas_start <= 1'b0;
    cycles = 0;
    do begin
      @(posedge rclk);
      cycles++;
    end while (!meas_done && cycles < TIMEOUT);
    if (!meas_done) begin
      $display("FAIL: measurement in mode %0d did not finish", mode);
      errors++;
    end
  endtask

  // Check the output word in the cycle frame_count names
  task automatic expect_marker_word(input logic [2:0] phase, input int lane);
    int seen = 0;
    repeat (16) begin
      @(posedge rclk);
      if (word_phase && frame_count == phase) begin
        seen++;
        if (word != {5'(lane), 1'b0, 9'h1FF, 1'b0}) begin
          $display("FAIL: word %h at frame_count %0d, expected the marker of lane %0d", word, phase, lane);
          errors++;
        end
      end
    end
    if (seen == 0) begin
      $display("FAIL: no word_phase cycle at frame_count %0d", phase);
      errors++;
    end
  endtask

  // Stop at the first failing offset with +stop_at_first_error, limit offsets with +offsets=N
  task automatic stop_if_failed();
    if (errors != 0 && $test$plusargs("stop_at_first_error")) $fatal(1, "tb_round_trip: %0d errors", errors);
  endtask

  initial begin
    int first_slip;
    int first_phase;
    int flipped_failures;
    int offsets;

    if (!$value$plusargs("offsets=%d", offsets)) offsets = 16;
    $display("tb_round_trip: lane %0d, rclk at %0d ps, divider phase %0d, %0d offsets", LANE, RCLK_PHASE,
             DIVIDER_PHASE, offsets);

    // Start both dies in the framed pattern
    repeat (3) @(posedge clk125);
    tx_rst_n <= 1'b1;
    write(12'h004, 32'h2);
    repeat (10) @(posedge rclk);
    rst <= 1'b0;
    repeat (20) @(posedge rclk);

    // Find the marker at every offset and check frames at every word delay
    first_slip = -1;
    for (int offset = 0; offset < offsets; offset++) begin
      channel_delay = offset * UI;
      repeat (20) @(posedge rclk);
      measure(2'd3);
      if (first_slip < 0) first_slip = marker_slip;
      $display("tb_round_trip: offset %2d UI: marker found %0d at slip %0d", offset, marker_found, marker_slip);
      if (!marker_found || int'(marker_slip) != (first_slip + offset) % 16) begin
        $display("FAIL: offset %0d gives marker_found %0d slip %0d, expected slip %0d", offset,
                 marker_found, marker_slip, (first_slip + offset) % 16);
        errors++;
      end
      slip = marker_slip;
      first_phase = -1;
      for (int delay = 0; delay < 4; delay++) begin
        word_delay = 2'(delay);
        measure(2'd2);
        if (first_phase < 0) first_phase = marker_phase;
        $display("tb_round_trip:   word delay %0d: frame_pass %0d lane_match %0d lane %0d marker_phase %0d",
                 delay, frame_pass, lane_match, frame_lane, marker_phase);
        if (!frame_pass || !lane_match || frame_lane != 5'(LANE)
            || int'(marker_phase) != (first_phase + delay) % 8) begin
          $display("FAIL: framed check at offset %0d word delay %0d", offset, delay);
          errors++;
        end
        expect_marker_word(marker_phase, LANE);
      end
      word_delay = '0;

      // Check that a slip one bit off fails
      slip = marker_slip + 4'd1;
      measure(2'd2);
      if (frame_pass) begin
        $display("FAIL: framed check passes one bit off the marker at offset %0d", offset);
        errors++;
      end
      stop_if_failed();
    end

    // Check a wrong lane number, first expected and then sent
    channel_delay = 0;
    repeat (20) @(posedge rclk);
    slip = 4'(first_slip);
    expect_lane = 5'(LANE + 1);
    measure(2'd2);
    $display("tb_round_trip: expecting lane %0d: frame_pass %0d lane_match %0d lane %0d", LANE + 1,
             frame_pass, lane_match, frame_lane);
    if (!frame_pass || lane_match || frame_lane != 5'(LANE)) begin
      $display("FAIL: wrong expected lane not reported");
      errors++;
    end
    expect_lane = 5'(LANE);
    // Logical lane LANE - 2 reaches this lane through a shift of two, as a repair would send it
    write(12'h100 + 12'(4 * (LANE - 2)), 32'(LANE));
    repeat (30) @(posedge rclk);
    measure(2'd2);
    $display("tb_round_trip: transmitter map sends lane %0d: frame_pass %0d lane_match %0d lane %0d",
             LANE - 2, frame_pass, lane_match, frame_lane);
    if (!frame_pass || lane_match || frame_lane != 5'(LANE - 2)) begin
      $display("FAIL: wrong transmitted lane not reported");
      errors++;
    end
    write(12'h100 + 12'(4 * (LANE - 2)), 32'(LANE - 2));

    // Check PRBS7 at every offset
    write(12'h004, 32'h1);
    for (int offset = 0; offset < offsets; offset++) begin
      channel_delay = offset * UI;
      repeat (20) @(posedge rclk);
      measure(2'd1);
      if (!prbs_pass) begin
        $display("FAIL: PRBS7 check fails at offset %0d", offset);
        errors++;
      end
      stop_if_failed();
    end
    $display("tb_round_trip: PRBS7 passes at %0d offsets", offsets);

    // Flip one bit inside the window at several places
    channel_delay = 0;
    repeat (20) @(posedge rclk);
    flipped_failures = 0;
    for (int place = 0; place < 8; place++) begin
      @(posedge clk250);
      flip_bit = sent_bits + 84 + (3 * place) / 2;
      measure(2'd1);
      if (!prbs_pass) flipped_failures++;
    end
    $display("tb_round_trip: one flipped bit fails the PRBS7 check in %0d of 8 places", flipped_failures);
    if (flipped_failures != 8) begin
      $display("FAIL: a flipped bit was missed");
      errors++;
    end
    @(posedge clk250);
    flip_bit = sent_bits + 800;
    measure(2'd1);
    if (!prbs_pass) begin
      $display("FAIL: a bit flipped after the window fails the check");
      errors++;
    end

    // Hold the lane at zero, which fits the recurrence
    stuck = 1'b1;
    repeat (20) @(posedge rclk);
    measure(2'd1);
    $display("tb_round_trip: a lane stuck at zero %s the PRBS7 check", prbs_pass ? "passes" : "fails");
    if (prbs_pass) begin
      $display("FAIL: a lane stuck at zero passes the PRBS7 check");
      errors++;
    end
    stuck = 1'b0;

    if (errors != 0) $fatal(1, "tb_round_trip: %0d errors", errors);
    $display("tb_round_trip: PASS");
    $finish;
  end

endmodule
