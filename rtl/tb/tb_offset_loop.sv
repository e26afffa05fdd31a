// Offset loop bench

// Each lane has a behavioural front end: a preamp offset that falls by 0.8 mV
// a code from base at code 64, plus a residue per slicer. A slicer decides
// (input - offset) > 0 with input +3 mV straight and -3 mV swapped.
`timescale 1ns / 1ps

module tb_offset_loop;

  localparam int LANES = 6;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic               start = 1'b0;
  logic               meas_ack = 1'b0;
  logic [LANES-1:0]   even_straight = '0, odd_straight = '0, even_major = '0, odd_major = '0;
  logic               meas_request, swap, done;
  logic [7*LANES-1:0] trim;
  logic [LANES-1:0]   cal_fail, cal_opposite;

  offset_slice #(.LANES(LANES)) dut (
    .clk, .rst_n, .start, .meas_ack, .even_straight, .odd_straight, .even_major, .odd_major,
    .meas_request, .swap, .trim, .cal_fail, .cal_opposite, .done
  );

  always #4 clk = !clk;

  // Lane front ends in microvolts
  int base_uv     [LANES] = '{20400, -20400, 0, 80000, -80000, 0};
  int even_res_uv [LANES] = '{2000, -2000, 10000, 2000, 2000, 2000};
  int odd_res_uv  [LANES] = '{-2000, 2000, -10000, -2000, -2000, -2000};

  int errors = 0;
  int reversals = 0;

  function automatic int code_of(int p);
    return int'(trim[7*p +: 7]);
  endfunction

  function automatic int offset_uv(int p, int code, bit odd);
    return base_uv[p] + (64 - code) * 800 + (odd ? odd_res_uv[p] : even_res_uv[p]);
  endfunction

  function automatic bit decision(int p, bit odd, bit swapped);
    int input_uv;
    input_uv = swapped ? -3000 : 3000;
    return (input_uv - offset_uv(p, code_of(p), odd)) > 0;
  endfunction

  // Answer each CAL request with a straight and a swapped reading
  // The straight window's decisions are sampled up to 7 cycles after the request and the swapped
  // window's from 9 cycles on, so swap must read 0 and 1 there. The majorities change a cycle before
  // the acknowledge, as the slice's clk125 copies do, and the next request may come in the
  // acknowledge's own cycle.
  int requests = 0;
  int swap_errors = 0;

  always @(posedge clk) begin
    meas_ack <= 1'b0;
    if (meas_request) begin
      requests++;
      repeat (7) @(posedge clk);
      if (swap !== 1'b0 && swap_errors++ < 3) begin
        $display("tb_offset_loop: FAIL swap rose before the straight window ended");
        errors++;
      end
      for (int p = 0; p < LANES; p++) begin
        even_straight[p] <= decision(p, 1'b0, 1'b0);
        odd_straight[p]  <= decision(p, 1'b1, 1'b0);
      end
      repeat (2) @(posedge clk);
      if (swap !== 1'b1 && swap_errors++ < 3) begin
        $display("tb_offset_loop: FAIL swap not up for the swapped window");
        errors++;
      end
      // Opposite saturation must be flagged by the first decision
      if (requests == 2 && !cal_opposite[2]) begin
        $display("tb_offset_loop: FAIL lane 2 not flagged after the first decision");
        errors++;
      end
      repeat (6) @(posedge clk);
      for (int p = 0; p < LANES; p++) begin
        even_major[p] <= decision(p, 1'b0, 1'b1);
        odd_major[p]  <= decision(p, 1'b1, 1'b1);
      end
      @(posedge clk);
      meas_ack <= 1'b1;
    end
  end

  // Check every step: direction from the slicers, stride 4 until a reversal, then 1
  int  last_code [LANES];
  int  last_delta [LANES];
  bit  turned [LANES];
  int  steps [LANES];

  bit running = 1'b0;

  always @(posedge clk) begin
    if (running) begin
      for (int p = 0; p < LANES; p++) begin
        int c, delta, stride;
        bit even_up, odd_up;
        c = code_of(p);
        if (c != last_code[p]) begin
          delta   = c - last_code[p];
          even_up = offset_uv(p, last_code[p], 1'b0) > 3000;
          odd_up  = offset_uv(p, last_code[p], 1'b1) > 3000;
          if (last_delta[p] != 0 && (delta > 0) != (last_delta[p] > 0)) begin
            turned[p] = 1'b1;
            reversals++;
          end
          stride = turned[p] ? 1 : 4;
          if ((delta > 0) != (even_up || odd_up)) begin
            $display("tb_offset_loop: FAIL lane %0d stepped %0d from code %0d against the slicers", p, delta, last_code[p]);
            errors++;
          end
          if ((delta > 0 ? delta : -delta) != stride && c != 0 && c != 127) begin
            $display("tb_offset_loop: FAIL lane %0d stepped %0d, expected stride %0d", p, delta, stride);
            errors++;
          end
          steps[p]++;
          last_delta[p] = delta;
        end
        last_code[p] = c;
      end
    end
  end

  initial begin
    for (int p = 0; p < LANES; p++) begin
      last_code[p]  = -1;
      last_delta[p] = 0;
      turned[p]     = 1'b0;
      steps[p]      = 0;
    end
    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    @(posedge clk);
    start <= 1'b1;
    @(posedge clk);
    start <= 1'b0;
    @(posedge clk);
    for (int p = 0; p < LANES; p++) last_code[p] = code_of(p);
    running = 1'b1;
    fork
      wait (done);
      begin
        repeat (20000) @(posedge clk);
        $display("tb_offset_loop: FAIL loop never finished");
        errors++;
      end
    join_any
    @(posedge clk);

    for (int p = 0; p < LANES; p++)
      $display("tb_offset_loop: lane %0d code %0d after %0d steps, even %0d uV, odd %0d uV, cal_fail %0d, opposite %0d",
               p, code_of(p), steps[p], offset_uv(p, code_of(p), 1'b0), offset_uv(p, code_of(p), 1'b1),
               cal_fail[p], cal_opposite[p]);

    // Lanes 0, 1 and 5 end with both slicers inside the window
    foreach (base_uv[p]) begin
      if (p == 0 || p == 1 || p == 5) begin
        int e, o;
        e = offset_uv(p, code_of(p), 1'b0);
        o = offset_uv(p, code_of(p), 1'b1);
        if (cal_fail[p] || cal_opposite[p] || e >= 3000 || e <= -3000 || o >= 3000 || o <= -3000) begin
          $display("tb_offset_loop: FAIL lane %0d did not land both slicers in the window", p);
          errors++;
        end
      end
    end
    if (code_of(0) != 90) begin
      $display("tb_offset_loop: FAIL lane 0 ended at %0d, expected 90", code_of(0));
      errors++;
    end
    if (code_of(1) != 38) begin
      $display("tb_offset_loop: FAIL lane 1 ended at %0d, expected 38", code_of(1));
      errors++;
    end
    // Opposite saturation flags at once
    if (!cal_opposite[2] || cal_fail[2] || code_of(2) != 64 || steps[2] != 0) begin
      $display("tb_offset_loop: FAIL lane 2 opposite saturation not flagged at once");
      errors++;
    end
    // End of range flags CAL_FAIL
    if (!cal_fail[3] || code_of(3) != 127 || cal_opposite[3]) begin
      $display("tb_offset_loop: FAIL lane 3 end of range not flagged at 127");
      errors++;
    end
    if (!cal_fail[4] || code_of(4) != 0 || cal_opposite[4]) begin
      $display("tb_offset_loop: FAIL lane 4 end of range not flagged at 0");
      errors++;
    end
    if (code_of(5) != 64 || steps[5] != 0) begin
      $display("tb_offset_loop: FAIL lane 5 moved although inside the window");
      errors++;
    end
    if (reversals == 0) begin
      $display("tb_offset_loop: FAIL no reversal exercised");
      errors++;
    end
    $display("tb_offset_loop: reversals = %0d", reversals);
    $display("tb_offset_loop: errors = %0d", errors);
    $finish;
  end

endmodule
