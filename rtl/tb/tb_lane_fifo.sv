// Lane FIFO bench

// Writes a counter on lclk and reads it on rclk at the phase given by +rclk_phase=PS,
// checking order, the time each entry spends in the FIFO, the Gray write pointer and a
// restart.
`timescale 1ps / 1ps

module tb_lane_fifo;

  localparam int PERIOD = 4000;
  localparam int WCLK_PHASE = 1000;
  localparam int READS = 100;

  logic       wclk = 1'b0;
  logic       rclk = 1'b0;
  logic       rst = 1'b1;
  logic       restart = 1'b0;
  logic [7:0] wdata = '0;
  logic [7:0] rdata;
  logic       rvalid;
  int         rclk_phase = 0;
  int         errors = 0;

  lane_fifo dut (.*);

  initial begin
    #(WCLK_PHASE);
    forever begin
      wclk = 1'b1;
      #(PERIOD / 2);
      wclk = 1'b0;
      #(PERIOD / 2);
    end
  end

  initial begin
    if (!$value$plusargs("rclk_phase=%d", rclk_phase)) rclk_phase = 2700;
    $display("tb_lane_fifo: lclk rises at %0d ps, rclk at %0d ps in each 4 ns", WCLK_PHASE, rclk_phase);
    #(rclk_phase);
    forever begin
      rclk = 1'b1;
      #(PERIOD / 2);
      rclk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // Write a counter and note when each value is written
  time written_at [256];

  always @(posedge wclk) begin
    written_at[wdata] = $time;
    wdata <= wdata + 8'd1;
  end

  // Check that the Gray write pointer moves one bit at a time
  logic [2:0] last_gray = '0;

  always @(posedge wclk) begin
    logic [2:0] change;
    #1;
    change = dut.write_gray ^ last_gray;
    if (!dut.write_rst && change != 3'b000 && change != 3'b001 && change != 3'b010 && change != 3'b100) begin
      $display("FAIL: Gray pointer went from %b to %b", last_gray, dut.write_gray);
      errors++;
    end
    last_gray = dut.write_gray;
  end

  // Check each value read against the one before and its time in the FIFO
  int  reads = 0;
  int  shortest = PERIOD * 10;
  int  longest = 0;
  logic [7:0] last_read;

  always @(posedge rclk) begin
    int latency;
    if (rvalid) begin
      latency = int'($time - PERIOD - written_at[rdata]);
      if (latency < shortest) shortest = latency;
      if (latency > longest) longest = latency;
      if (reads > 0 && rdata != last_read + 8'd1) begin
        $display("FAIL: read %0d after %0d", rdata, last_read);
        errors++;
      end
      last_read = rdata;
      reads++;
    end else begin
      reads = 0;
    end
  end

  task automatic run_and_check(input string what);
    shortest = PERIOD * 10;
    longest  = 0;
    repeat (READS + 20) @(posedge rclk);
    $display("tb_lane_fifo: %0s: %0d reads in order, %0d to %0d ps from write to read", what, reads,
             shortest, longest);
    if (reads < READS) begin
      $display("FAIL: only %0d reads", reads);
      errors++;
    end
    if (shortest <= 2 * PERIOD || longest > 3 * PERIOD) begin
      $display("FAIL: entries stay %0d to %0d ps, expected above 8000 and at most 12000", shortest, longest);
      errors++;
    end
  endtask

  initial begin
    repeat (12) @(posedge rclk);
    rst <= 1'b0;
    run_and_check("after reset");

    // Restart the pointers
    @(posedge rclk);
    restart <= 1'b1;
    @(posedge rclk);
    restart <= 1'b0;
    @(posedge rclk);
    if (rvalid) begin
      $display("FAIL: reading goes on through a restart");
      errors++;
    end
    run_and_check("after restart");

    if (errors != 0) $fatal(1, "tb_lane_fifo: %0d errors", errors);
    $display("tb_lane_fifo: PASS");
    $finish;
  end

endmodule
