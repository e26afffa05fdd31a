// Receiver top with a dead forwarded clock

// The host starts training while rclk250 never toggles. Training must end
// FAILED with CLOCK_DEAD within the clock state's 256 quiet cycles, and the
// registers must stay readable.
`timescale 1ns / 1ps

module tb_rx_dead_clock;

  logic          clk125 = 1'b0;
  logic          rst_n;
  logic          rclk250 = 1'b0;
  logic [17:0]   lclk = '0;
  logic [71:0]   deser_even = '0, deser_odd = '0;
  logic          psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [11:0]   paddr = '0;
  logic [31:0]   pwdata = '0;
  logic [125:0]  trim, deskew_code;
  logic [2285:0] deskew_en;
  logic [17:0]   lane_rst;
  logic          cal, swap, refsel;
  logic [6:0]    replica_code;
  logic [126:0]  replica_en;
  logic [255:0]  rx_data;
  logic          rx_valid;
  logic [31:0]   prdata;
  logic          pready, pslverr;

  purlin_rx dut (
    .clk125, .rst_n, .rclk250, .lclk, .deser_even, .deser_odd, .trim, .deskew_en, .deskew_code,
    .lane_rst, .cal, .swap, .refsel, .replica_code, .replica_en,
    .replica_rise (1'b0), .replica_fall (1'b0),
    .rx_data, .rx_valid, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr
  );

  always #4 clk125 = !clk125;

  int errors = 0;

  task automatic apb(input bit write, input logic [11:0] address, input logic [31:0] data,
                     output logic [31:0] value, output logic error);
    @(posedge clk125);
    psel    <= 1'b1;
    pwrite  <= write;
    paddr   <= address;
    pwdata  <= data;
    @(posedge clk125);
    penable <= 1'b1;
    @(negedge clk125);
    value = prdata;
    error = pslverr;
    @(posedge clk125);
    psel    <= 1'b0;
    penable <= 1'b0;
  endtask

  task automatic expect_read(input logic [11:0] address, input logic [31:0] want, input logic [31:0] mask);
    logic [31:0] value;
    logic        error;
    apb(1'b0, address, 32'd0, value, error);
    if (error || (value & mask) != (want & mask)) begin
      $display("tb_rx_dead_clock: FAIL read %h gave %h error %0d, expected %h", address, value, error, want);
      errors++;
    end
  endtask

  initial begin
    logic [31:0] value;
    logic        error;
    int          polls;
    rst_n = 1'b0;
    repeat (4) @(posedge clk125);
    rst_n = 1'b1;
    repeat (4) @(posedge clk125);

    // Read the identity and the reset values
    $display("tb_rx_dead_clock: reading reset values");
    expect_read(12'h000, 32'h5052_4C52, '1);
    expect_read(12'h004, 32'h0000_0004, '1);
    expect_read(12'h008, 32'h0000_0000, '1);
    expect_read(12'h104, 32'h0000_0001, '1);
    expect_read(12'h144, 32'h0000_0000, '1);
    expect_read(12'h018, 32'h0000_0018, '1);

    // Write SWEEP, keeping its seven bits only, then restore it
    apb(1'b1, 12'h018, 32'h0000_0185, value, error);
    expect_read(12'h018, 32'h0000_0005, '1);
    apb(1'b1, 12'h018, 32'h0000_0018, value, error);
    apb(1'b0, 12'h148, 32'd0, value, error);
    if (!error) begin
      $display("tb_rx_dead_clock: FAIL no pslverr on an unmapped address");
      errors++;
    end
    apb(1'b0, 12'h006, 32'd0, value, error);
    if (!error) begin
      $display("tb_rx_dead_clock: FAIL no pslverr on an unaligned address");
      errors++;
    end

    // Start training with no forwarded clock
    $display("tb_rx_dead_clock: START with a dead clock");
    apb(1'b1, 12'h004, 32'h0000_0005, value, error);
    polls = 0;
    do begin
      apb(1'b0, 12'h008, 32'd0, value, error);
      polls++;
    end while (!value[6] && polls < 1000);
    $display("tb_rx_dead_clock: STATUS %h after %0d polls", value, polls);
    if (value[3:0] != 4'd9 || !value[6] || !value[7] || value[11] || value[5]) begin
      $display("tb_rx_dead_clock: FAIL expected FAILED and CLOCK_DEAD without TIMEOUT");
      errors++;
    end
    apb(1'b0, 12'h00C, 32'd0, value, error);
    $display("tb_rx_dead_clock: TRAIN_CYCLES = %0d", value);
    if (value < 256 || value > 280) begin
      $display("tb_rx_dead_clock: FAIL training took %0d cycles, expected 256 to 280", value);
      errors++;
    end
    if (lane_rst != '0 || cal || rx_valid) begin
      $display("tb_rx_dead_clock: FAIL outputs moved without a clock");
      errors++;
    end

    // Clear START: back to IDLE
    apb(1'b1, 12'h004, 32'h0000_0004, value, error);
    repeat (2) @(posedge clk125);
    expect_read(12'h008, 32'h0000_0000, 32'h0000_000F);

    $display("tb_rx_dead_clock: errors = %0d", errors);
    $finish;
  end

endmodule
