// Register map bench

// Runs a list of APB transfers against one top, purlin_tx for DIE 0 and
// purlin_rx for DIE 1, and reports every transfer whose read data or pslverr
// differs from the list. Each line of +ops=FILE holds
//   number die write address data expect mask error
// with the address, data, expected value and compare mask in hex, and error 1
// when pslverr must be set. Lines of the other die are skipped. Each die has a
// bench of its own because the idle receiver costs Icarus most of the run.
// The forwarded clock stays still, so the receiver never leaves its reset
// values on its own.
`timescale 1ns / 1ps

module tb_register_map #(parameter int DIE = 1);

  logic          clk125 = 1'b0;
  logic          clk250 = 1'b0;
  logic          rst_n = 1'b0;

  // Transmit die
  logic          tx_psel = 1'b0, tx_penable = 1'b0, tx_pwrite = 1'b0;
  logic [11:0]   tx_paddr = '0;
  logic [31:0]   tx_pwdata = '0;
  logic [31:0]   tx_prdata;
  logic          tx_pready, tx_pslverr;
  logic [143:0]  ser_d;

  if (DIE == 0) begin : g_transmitter
    purlin_tx transmitter (
      .clk125, .clk250, .rst_n, .psel(tx_psel), .penable(tx_penable), .pwrite(tx_pwrite),
      .paddr(tx_paddr), .pwdata(tx_pwdata), .prdata(tx_prdata), .pready(tx_pready),
      .pslverr(tx_pslverr), .tx_data(256'd0), .ser_d
    );
  end

  // Receive die
  logic          rx_psel = 1'b0, rx_penable = 1'b0, rx_pwrite = 1'b0;
  logic [11:0]   rx_paddr = '0;
  logic [31:0]   rx_pwdata = '0;
  logic [31:0]   rx_prdata;
  logic          rx_pready, rx_pslverr;
  logic [125:0]  trim, deskew_code;
  logic [2285:0] deskew_en;
  logic [17:0]   lane_rst;
  logic          cal, swap, refsel;
  logic [6:0]    replica_code;
  logic [126:0]  replica_en;
  logic [255:0]  rx_data;
  logic          rx_valid;

  if (DIE == 1) begin : g_receiver
    purlin_rx receiver (
      .clk125, .rst_n, .rclk250(1'b0), .lclk(18'd0), .deser_even(72'd0), .deser_odd(72'd0),
      .trim, .deskew_en, .deskew_code, .lane_rst, .cal, .swap, .refsel, .replica_code, .replica_en,
      .replica_rise(1'b0), .replica_fall(1'b0), .rx_data, .rx_valid,
      .psel(rx_psel), .penable(rx_penable), .pwrite(rx_pwrite), .paddr(rx_paddr),
      .pwdata(rx_pwdata), .prdata(rx_prdata), .pready(rx_pready), .pslverr(rx_pslverr)
    );
  end

  always #4 clk125 = !clk125;
  always #2 clk250 = !clk250;

  int errors = 0;
  int transfers = 0;

  // Do one APB transfer on one die and sample its access phase
  // Transfers run back to back, so call it just after a rising edge and end with
  // idle() to drop psel.
  task automatic apb(input int die, input bit write, input logic [11:0] address, input logic [31:0] data,
                     output logic [31:0] value, output logic error, output logic ready);
    tx_penable <= 1'b0;
    rx_penable <= 1'b0;
    if (die == 0) begin
      tx_psel <= 1'b1; tx_pwrite <= write; tx_paddr <= address; tx_pwdata <= data;
    end else begin
      rx_psel <= 1'b1; rx_pwrite <= write; rx_paddr <= address; rx_pwdata <= data;
    end
    @(posedge clk125);
    if (die == 0) tx_penable <= 1'b1;
    else          rx_penable <= 1'b1;
    @(negedge clk125);
    value = die == 0 ? tx_prdata  : rx_prdata;
    error = die == 0 ? tx_pslverr : rx_pslverr;
    ready = die == 0 ? tx_pready  : rx_pready;
    @(posedge clk125);
  endtask

  task automatic idle();
    tx_psel <= 1'b0; tx_penable <= 1'b0;
    rx_psel <= 1'b0; rx_penable <= 1'b0;
    @(posedge clk125);
  endtask

  initial begin
    string       path;
    int          file, count, number, die, write, error_expected;
    logic [11:0] address;
    logic [31:0] data, expected, mask, value;
    logic        error, ready;

    if (!$value$plusargs("ops=%s", path)) begin
      $display("tb_register_map: no +ops=FILE given");
      $finish;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("tb_register_map: cannot open %s", path);
      $finish;
    end

    // Reset the die
    repeat (4) @(posedge clk125);
    rst_n = 1'b1;
    repeat (8) @(posedge clk125);
    $display("tb_register_map: die %0d out of reset, running %s", DIE, path);

    // Run every transfer of the list
    while (!$feof(file)) begin
      count = $fscanf(file, "%d %d %d %h %h %h %h %d\n", number, die, write, address, data, expected,
                      mask, error_expected);
      if (count != 8) begin
        if (!$feof(file)) begin
          $display("tb_register_map: cannot read line after transfer %0d", number);
          errors++;
        end
        break;
      end
      if (die != DIE) continue;
      apb(die, write[0], address, data, value, error, ready);
      transfers++;
      if (ready !== 1'b1 || error !== error_expected[0] || (!write && ((value & mask) !== (expected & mask)))) begin
        $display("tb_register_map: mismatch %0d value %h pslverr %b pready %b", number, value, error, ready);
        errors++;
      end
      if (transfers % 1000 == 0) $display("tb_register_map: %0d transfers", transfers);
    end
    idle();
    $fclose(file);
    $display("tb_register_map: transfers = %0d", transfers);
    $display("tb_register_map: errors = %0d", errors);
    $finish;
  end

endmodule
