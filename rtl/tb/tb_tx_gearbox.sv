// Transmit gearbox bench

// Sends walking ones and random words through tx_gearbox and checks, at every clk250
// edge that the serialiser captures on, which input carries each word bit and when.
`timescale 1ps / 1ps

module tb_tx_gearbox;

`include "bit_order.svh"

  localparam int CLK125_PS = 8000;
  localparam int RANDOM_WORDS = 200;

  // Start both clocks high so that their rising edges line up
  logic        clk125 = 1'b1;
  logic        clk250 = 1'b1;
  logic        rst_n = 1'b0;
  logic [15:0] word = '0;
  logic [7:0]  ser_d;
  int          errors = 0;

  tx_gearbox dut (
    .clk125(clk125), .rst125_n(rst_n), .clk250(clk250), .rst250_n(rst_n),
    .word(word), .ser_d(ser_d)
  );

  always #(CLK125_PS / 2) clk125 = ~clk125;
  always #(CLK125_PS / 4) clk250 = ~clk250;

  // Record what the serialiser captures and when
  logic [7:0] captured [$];
  time        captured_at [$];
  time        loaded_at [$];

  always @(posedge clk250) begin
    captured.push_back(ser_d);
    captured_at.push_back($time);
  end

  // Reorder a captured d0..d7 chunk into chunk bits
  function automatic logic [7:0] chunk_of(input logic [7:0] d);
    for (int k = 0; k < 8; k++) chunk_of[k] = d[BIT_ORDER_SERIALISER_INPUT[3 * k +: 3]];
  endfunction

  initial begin
    logic [15:0] sent [$];
    int          first;
    int          found;
    int          position;
    logic [7:0]  chunk;

    // Release reset and settle
    repeat (3) @(posedge clk125);
    rst_n <= 1'b1;
    repeat (4) @(posedge clk125);

    // Send walking ones, each after a zero word
    for (int k = 0; k < 16; k++) begin
      word <= 16'(1) << k;
      loaded_at.push_back($time);
      @(posedge clk125);
      word <= '0;
      @(posedge clk125);
    end
    repeat (4) @(posedge clk125);

    // Find each one in the captured chunks
    for (int k = 0; k < 16; k++) begin
      found = 0;
      for (int i = 0; i < captured.size(); i++) begin
        if (captured_at[i] > loaded_at[k] && captured_at[i] <= loaded_at[k] + 2 * CLK125_PS
            && captured[i] != 0) begin
          found++;
          chunk = captured[i];
          position = 0;
          for (int j = 0; j < 8; j++) if (chunk[j]) position = j;
          $display("tb_tx_gearbox: word bit %0d -> chunk %0d d%0d, captured %0d ps after the word was loaded",
                   k, k / 8, position,
                   captured_at[i] - loaded_at[k]);
          if ($countones(chunk) != 1) begin
            $display("FAIL: word bit %0d drives %b", k, captured[i]);
            errors++;
          end
          if (position != int'(BIT_ORDER_SERIALISER_INPUT[3 * (k % 8) +: 3])) begin
            $display("FAIL: word bit %0d on d%0d, table says d%0d", k, position,
                     BIT_ORDER_SERIALISER_INPUT[3 * (k % 8) +: 3]);
            errors++;
          end
          if (captured_at[i] - loaded_at[k] != CLK125_PS + (k / 8) * CLK125_PS / 2) begin
            $display("FAIL: word bit %0d captured %0d ps after loading", k, captured_at[i] - loaded_at[k]);
            errors++;
          end
        end
      end
      if (found != 1) begin
        $display("FAIL: word bit %0d seen in %0d captures", k, found);
        errors++;
      end
    end

    // Send random words back to back and rebuild them
    captured.delete();
    captured_at.delete();
    for (int n = 0; n < RANDOM_WORDS; n++) begin
      word <= 16'($urandom);
      @(posedge clk125);
      sent.push_back(word);
    end
    word <= '0;
    repeat (4) @(posedge clk125);
    first = -1;
    for (int i = 0; i + 1 < captured.size(); i++) begin
      if (first < 0 && {chunk_of(captured[i + 1]), chunk_of(captured[i])} == sent[0]
          && {chunk_of(captured[i + 3]), chunk_of(captured[i + 2])} == sent[1]) first = i;
    end
    if (first < 0) begin
      $display("FAIL: random words not found in the captured chunks");
      errors++;
    end else begin
      for (int n = 0; n < RANDOM_WORDS; n++) begin
        if ({chunk_of(captured[first + 2 * n + 1]), chunk_of(captured[first + 2 * n])} != sent[n]) begin
          $display("FAIL: random word %0d sent %h, rebuilt %h", n, sent[n],
                   {chunk_of(captured[first + 2 * n + 1]), chunk_of(captured[first + 2 * n])});
          errors++;
        end
      end
      $display("tb_tx_gearbox: %0d random words rebuilt from the captured chunks", RANDOM_WORDS);
    end

    if (errors != 0) $fatal(1, "tb_tx_gearbox: %0d errors", errors);
    $display("tb_tx_gearbox: PASS");
    $finish;
  end

endmodule
