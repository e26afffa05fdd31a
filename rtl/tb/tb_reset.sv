// Reset test bench for both tops

// Holds reset with every input unknown, then runs the clocks with seeded
// random inputs, releases reset and counts the output bits that are still
// x or z. Options: +seed=N, +cycles=N (local clk125 cycles after release).
`timescale 1ns / 1ps

module tb_reset;

  // Transmit die
  logic         tx_clk125, tx_clk250, tx_rst_n;
  logic         tx_psel, tx_penable, tx_pwrite;
  logic [11:0]  tx_paddr;
  logic [31:0]  tx_pwdata;
  logic [255:0] tx_data;
  logic [31:0]  tx_prdata;
  logic         tx_pready, tx_pslverr;
  logic [143:0] ser_d;

  // Receive die
  logic          rx_clk125, rx_rst_n, rclk250;
  logic [17:0]   lclk;
  logic [71:0]   deser_even, deser_odd;
  logic          replica_rise, replica_fall;
  logic          rx_psel, rx_penable, rx_pwrite;
  logic [11:0]   rx_paddr;
  logic [31:0]   rx_pwdata;
  logic [125:0]  trim, deskew_code;
  logic [2285:0] deskew_en;
  logic [17:0]   lane_rst;
  logic          cal, swap, refsel;
  logic [6:0]    replica_code;
  logic [126:0]  replica_en;
  logic [255:0]  rx_data;
  logic          rx_valid;
  logic [31:0]   rx_prdata;
  logic          rx_pready, rx_pslverr;

  purlin_tx u_tx (
    .clk125 (tx_clk125), .clk250 (tx_clk250), .rst_n (tx_rst_n),
    .psel (tx_psel), .penable (tx_penable), .pwrite (tx_pwrite), .paddr (tx_paddr), .pwdata (tx_pwdata),
    .prdata (tx_prdata), .pready (tx_pready), .pslverr (tx_pslverr),
    .tx_data, .ser_d
  );

  purlin_rx u_rx (
    .clk125 (rx_clk125), .rst_n (rx_rst_n), .rclk250, .lclk, .deser_even, .deser_odd,
    .trim, .deskew_en, .deskew_code, .lane_rst, .cal, .swap, .refsel, .replica_code, .replica_en,
    .replica_rise, .replica_fall, .rx_data, .rx_valid,
    .psel (rx_psel), .penable (rx_penable), .pwrite (rx_pwrite), .paddr (rx_paddr), .pwdata (rx_pwdata),
    .prdata (rx_prdata), .pready (rx_pready), .pslverr (rx_pslverr)
  );

  int unsigned seed = 1;
  int unsigned state;
  int          cycles = 400;
  bit          clocks_on = 1'b0;

  // Clocks: the transmitter's aligned pair, the receiver's own clk125, and
  // forwarded clocks at unrelated phases
  initial begin
    tx_clk125 = 1'bx;
    tx_clk250 = 1'bx;
    wait (clocks_on);
    tx_clk125 = 1'b0;
    tx_clk250 = 1'b0;
    forever begin
      #2 tx_clk250 = 1'b1; tx_clk125 = !tx_clk125;
      #2 tx_clk250 = 1'b0;
    end
  end

  initial begin
    rx_clk125 = 1'bx;
    wait (clocks_on);
    #1.3 rx_clk125 = 1'b0;
    forever #4.05 rx_clk125 = !rx_clk125;
  end

  initial begin
    rclk250 = 1'bx;
    wait (clocks_on);
    #0.7 rclk250 = 1'b0;
    forever #2 rclk250 = !rclk250;
  end

  for (genvar p = 0; p < 18; p++) begin : g_lclk
    initial begin
      lclk[p] = 1'bx;
      wait (clocks_on);
      #(0.2 * p + 0.1) lclk[p] = 1'b0;
      forever #2 lclk[p] = !lclk[p];
    end
  end

  // Drive every other input at random on each clock
  function automatic logic [31:0] word();
    return $urandom;
  endfunction

  always @(posedge tx_clk125) if (clocks_on) begin
    {tx_psel, tx_penable, tx_pwrite} <= 3'(word());
    tx_paddr  <= 12'(word());
    tx_pwdata <= word();
    for (int i = 0; i < 8; i++) tx_data[32*i +: 32] <= word();
  end

  always @(posedge rx_clk125) if (clocks_on) begin
    {rx_psel, rx_penable, rx_pwrite, replica_rise, replica_fall} <= 5'(word());
    rx_paddr  <= 12'(word());
    rx_pwdata <= word();
  end

  always @(posedge rclk250) if (clocks_on) begin
    for (int i = 0; i < 3; i++) begin
      deser_even[24*i +: 24] <= 24'(word());
      deser_odd[24*i +: 24]  <= 24'(word());
    end
  end

  // Count unknown bits of one output
  int unknown = 0;

  task automatic count(string name, logic [2285:0] value, int width);
    int n;
    n = 0;
    for (int i = 0; i < width; i++) if (value[i] === 1'bx || value[i] === 1'bz) n++;
    if (n != 0) $display("tb_reset: %s has %0d unknown bits of %0d", name, n, width);
    unknown += n;
  endtask

  initial begin
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("cycles=%d", cycles));
    $display("tb_reset: seed %0d", seed);
    state = seed;
    void'($urandom(state));

    // Hold reset with every input unknown
    $display("tb_reset: reset held, inputs unknown");
    tx_rst_n = 1'b0;
    rx_rst_n = 1'b0;
    {tx_psel, tx_penable, tx_pwrite, tx_paddr, tx_pwdata, tx_data} = 'x;
    {rx_psel, rx_penable, rx_pwrite, rx_paddr, rx_pwdata} = 'x;
    {deser_even, deser_odd, replica_rise, replica_fall} = 'x;
    #100;

    // Run the clocks with random inputs, still in reset
    $display("tb_reset: clocks running, random inputs");
    clocks_on = 1'b1;
    #200;

    // Release reset
    $display("tb_reset: reset released, running %0d cycles", cycles);
    tx_rst_n = 1'b1;
    #3.3 rx_rst_n = 1'b1;
    repeat (cycles) @(posedge rx_clk125);
    #1;

    count("purlin_tx.prdata", 2286'(tx_prdata), 32);
    count("purlin_tx.pready", 2286'(tx_pready), 1);
    count("purlin_tx.pslverr", 2286'(tx_pslverr), 1);
    count("purlin_tx.ser_d", 2286'(ser_d), 144);
    count("purlin_rx.trim", 2286'(trim), 126);
    count("purlin_rx.deskew_en", deskew_en, 2286);
    count("purlin_rx.deskew_code", 2286'(deskew_code), 126);
    count("purlin_rx.lane_rst", 2286'(lane_rst), 18);
    count("purlin_rx.cal", 2286'(cal), 1);
    count("purlin_rx.swap", 2286'(swap), 1);
    count("purlin_rx.refsel", 2286'(refsel), 1);
    count("purlin_rx.replica_code", 2286'(replica_code), 7);
    count("purlin_rx.replica_en", 2286'(replica_en), 127);
    count("purlin_rx.rx_data", 2286'(rx_data), 256);
    count("purlin_rx.rx_valid", 2286'(rx_valid), 1);
    count("purlin_rx.prdata", 2286'(rx_prdata), 32);
    count("purlin_rx.pready", 2286'(rx_pready), 1);
    count("purlin_rx.pslverr", 2286'(rx_pslverr), 1);
    $display("tb_reset: last receive address %h", rx_paddr);
    $display("tb_reset: output bits checked = %0d", 32 + 1 + 1 + 144 + 126 + 2286 + 126 + 18 + 3 + 7 + 256 + 1 + 32 + 2);
    $display("tb_reset: unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
