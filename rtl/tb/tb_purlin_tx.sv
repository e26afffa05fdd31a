// Transmit die bench

// Reads and writes the APB registers, then rebuilds every physical lane's words from
// ser_d and checks mission data through the map, PRBS7 and the framed pattern.
`timescale 1ps / 1ps

module tb_purlin_tx;

`include "bit_order.svh"

  localparam int CLK125_PS = 8000;
  localparam int LANES = 18;
  localparam int WORDS = 40;

  logic         clk125 = 1'b1;
  logic         clk250 = 1'b1;
  logic         rst_n = 1'b0;
  logic         psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [11:0]  paddr = '0;
  logic [31:0]  pwdata = '0;
  logic [31:0]  prdata;
  logic         pready, pslverr;
  logic [255:0] tx_data = '0;
  logic [143:0] ser_d;
  int           errors = 0;

  purlin_tx dut (.*);

  always #(CLK125_PS / 2) clk125 = ~clk125;
  always #(CLK125_PS / 4) clk250 = ~clk250;

  // Do one APB transfer
  task automatic apb(input logic write, input logic [11:0] address, input logic [31:0] data,
                     output logic [31:0] read_data, output logic error);
    psel    <= 1'b1;
    pwrite  <= write;
    paddr   <= address;
    pwdata  <= data;
    @(posedge clk125);
    penable <= 1'b1;
    #1;
    read_data = prdata;
    error     = pslverr;
    if (!pready) begin
      $display("FAIL: pready low");
      errors++;
    end
    @(posedge clk125);
    psel    <= 1'b0;
    penable <= 1'b0;
  endtask

  task automatic expect_read(input logic [11:0] address, input logic [31:0] value);
    logic [31:0] data;
    logic        error;
    apb(1'b0, address, 32'd0, data, error);
    $display("tb_purlin_tx: read %03h = %08h, pslverr %0d", address, data, error);
    if (data !== value || error !== 1'b0) begin
      $display("FAIL: read %03h gave %08h and pslverr %0d, expected %08h", address, data, error, value);
      errors++;
    end
  endtask

  task automatic expect_error(input logic write, input logic [11:0] address);
    logic [31:0] data;
    logic        error;
    apb(write, address, 32'hFFFFFFFF, data, error);
    $display("tb_purlin_tx: %0s %03h gives pslverr %0d", write ? "write" : "read", address, error);
    if (error !== 1'b1) begin
      $display("FAIL: no pslverr at %03h", address);
      errors++;
    end
  endtask

  task automatic write(input logic [11:0] address, input logic [31:0] value);
    logic [31:0] data;
    logic        error;
    apb(1'b1, address, value, data, error);
    if (error !== 1'b0) begin
      $display("FAIL: write %03h gave pslverr", address);
      errors++;
    end
  endtask

  // Rebuild each lane's words from what the serialiser captures
  // A chunk captured at an edge clk125 shares is chunk 0 of a word.
  logic [15:0] words [LANES][WORDS + 4];
  logic [7:0]  first_chunk [LANES];
  int          word_count = 0;

  function automatic logic [7:0] chunk_of(input logic [7:0] d);
    for (int k = 0; k < 8; k++) chunk_of[k] = d[BIT_ORDER_SERIALISER_INPUT[3 * k +: 3]];
  endfunction

  always @(posedge clk250) begin
    for (int p = 0; p < LANES; p++) begin
      if ($time % CLK125_PS == 0) first_chunk[p] = chunk_of(ser_d[8 * p +: 8]);
      else if (word_count < WORDS + 4) words[p][word_count] = {chunk_of(ser_d[8 * p +: 8]), first_chunk[p]};
    end
    if ($time % CLK125_PS != 0 && word_count < WORDS + 4) word_count++;
  end

  task automatic collect();
    word_count = 0;
    repeat (WORDS) @(posedge clk125);
  endtask

  // Check one lane's mission words, or PRBS7 where no logical lane is named
  task automatic check_mission(input int p, input int named);
    if (named >= 0) begin
      for (int n = 2; n < word_count; n++) begin
        if (words[p][n] != tx_data[16 * named +: 16]) begin
          $display("FAIL: lane %0d word %0d is %h, expected logical lane %0d data %h", p, n,
                   words[p][n], named, tx_data[16 * named +: 16]);
          errors++;
          break;
        end
      end
    end else if (prbs_errors(p) != 0) begin
      $display("FAIL: lane %0d, which no map entry names within its reach, does not carry PRBS7", p);
      errors++;
    end
  endtask

  // Step PRBS7 as the plan gives it
  task automatic prbs_bits(inout logic [6:0] state, output logic [15:0] bits);
    logic bit_out;
    for (int i = 0; i < 16; i++) begin
      bit_out = state[6] ^ state[5];
      state = {state[5:0], bit_out};
      bits[i] = bit_out;
    end
  endtask

  // Count self-synchronising PRBS7 check errors after the first word
  function automatic int prbs_errors(input int p);
    logic [6:0]  history = '0;
    int          count = 0;
    logic [15:0] word;
    for (int n = 0; n < word_count; n++) begin
      word = words[p][n];
      for (int i = 0; i < 16; i++) begin
        if (n > 0 && word[i] != (history[5] ^ history[6])) count++;
        history = {history[5:0], word[i]};
      end
    end
    return count;
  endfunction

  // Check whole frames and return the lane number and the word of the first marker
  task automatic check_frames(input int p, input int lane, output int marker_at);
    logic [15:0] word;
    logic [6:0]  state;
    logic [15:0] expected;
    int          frames = 0;
    marker_at = -1;
    for (int n = 0; n < word_count; n++) begin
      word = words[p][n];
      if (word[10:0] == 11'b01111111110) begin
        if (marker_at < 0) marker_at = n;
        if (word[15:11] != lane[4:0]) begin
          $display("FAIL: lane %0d marker carries %0d, expected %0d", p, word[15:11], lane);
          errors++;
        end
        if (n + 8 <= word_count) begin
          state = {2'b01, word[15:11]};
          for (int w = 1; w < 8; w++) begin
            prbs_bits(state, expected);
            if (words[p][n + w] != expected) begin
              $display("FAIL: lane %0d frame word %0d is %h, expected %h", p, w, words[p][n + w], expected);
              errors++;
            end
          end
          frames++;
        end
      end
    end
    if (frames < 3) begin
      $display("FAIL: lane %0d shows %0d whole frames", p, frames);
      errors++;
    end
  endtask

  initial begin
    int marker_at;
    int first_marker;
    int named;

    repeat (3) @(posedge clk125);
    rst_n <= 1'b1;
    repeat (4) @(posedge clk125);

    // Read the reset values
    expect_read(12'h000, 32'h50524C54);
    expect_read(12'h004, 32'h1);
    for (int k = 0; k < 16; k++) expect_read(12'h100 + 12'(4 * k), 32'(k));
    expect_error(1'b0, 12'h008);
    expect_error(1'b1, 12'h140);
    expect_error(1'b0, 12'h102);
    expect_error(1'b0, 12'h0FC);

    // Check PRBS7 on every lane
    collect();
    for (int p = 0; p < LANES; p++) begin
      if (prbs_errors(p) != 0 || word_count < WORDS - 2) begin
        $display("FAIL: lane %0d PRBS7 mode gives %0d check errors", p, prbs_errors(p));
        errors++;
      end
    end
    $display("tb_purlin_tx: PRBS7 mode checked on %0d lanes", LANES);

    // Check the framed pattern with the reset map
    write(12'h004, 32'h2);
    expect_read(12'h004, 32'h2);
    repeat (2) @(posedge clk125);
    collect();
    first_marker = -1;
    for (int p = 0; p < LANES; p++) begin
      check_frames(p, p, marker_at);
      if (first_marker < 0) first_marker = marker_at;
      if (marker_at != first_marker) begin
        $display("FAIL: lane %0d marker at word %0d, lane 0 at %0d", p, marker_at, first_marker);
        errors++;
      end
    end
    $display("tb_purlin_tx: framed mode, lane numbers 0 to 17, markers in word %0d of every lane", first_marker);

    // Move logical lane 3 to physical lane 17 and logical lane 9 to physical lane 16
    write(12'h10C, 32'd17);
    write(12'h124, 32'd16);
    expect_read(12'h10C, 32'd17);
    repeat (10) @(posedge clk125);
    collect();
    check_frames(17, 3, marker_at);
    check_frames(16, 9, marker_at);
    check_frames(3, 3, marker_at);
    check_frames(9, 9, marker_at);
    check_frames(4, 4, marker_at);
    $display("tb_purlin_tx: framed mode follows the map");

    // Check mission data through the map
    for (int k = 0; k < 16; k++) tx_data[16 * k +: 16] = 16'hA500 + 16'(k * 16'h0111);
    write(12'h004, 32'h0);
    repeat (4) @(posedge clk125);
    collect();
    for (int p = 0; p < LANES; p++) begin
      named = -1;
      for (int k = 0; k < 16; k++) begin
        if ((k == 3 && p == 17) || (k == 9 && p == 16) || (k != 3 && k != 9 && k == p)) named = k;
      end
      check_mission(p, named);
    end
    $display("tb_purlin_tx: mission data follows the map, unnamed lanes 3 and 9 carry PRBS7");

    // Shift the lanes from 5 up, and point MAP 0 at lane 9, which logical lane 0 cannot reach
    for (int k = 0; k < 16; k++) write(12'h100 + 12'(4 * k), k < 5 ? 32'(k) : 32'(k + 1));
    write(12'h100, 32'd9);
    expect_read(12'h100, 32'd9);
    repeat (4) @(posedge clk125);
    collect();
    for (int p = 0; p < LANES; p++) check_mission(p, p == 0 || p == 5 || p == 17 ? -1 : p < 5 ? p : p - 1);
    $display("tb_purlin_tx: a shift map carries logical lanes 5 to 15 on lanes 6 to 16, lanes 0, 5 and 17 carry PRBS7");

    if (errors != 0) $fatal(1, "tb_purlin_tx: %0d errors", errors);
    $display("tb_purlin_tx: PASS");
    $finish;
  end

endmodule
