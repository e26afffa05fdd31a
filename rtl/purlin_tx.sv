// Purlin transmit die logic

module purlin_tx (
  input  logic         clk125,
  input  logic         clk250,
  input  logic         rst_n,
  input  logic         psel,
  input  logic         penable,
  input  logic         pwrite,
  input  logic [11:0]  paddr,
  input  logic [31:0]  pwdata,
  output logic [31:0]  prdata,
  output logic         pready,
  output logic         pslverr,
  input  logic [255:0] tx_data,
  output logic [143:0] ser_d
);

  localparam int LANES = 18;

  logic        rst125_meta, rst125_n;
  logic        rst250_meta, rst250_n;
  logic [1:0]  mode;
  logic [79:0] map;
  logic [15:0] prbs_word;
  logic [2:0]  word_index;

  // Release reset in each clock domain
  always_ff @(posedge clk125 or negedge rst_n) begin
    if (!rst_n) {rst125_n, rst125_meta} <= 2'b00;
    else        {rst125_n, rst125_meta} <= {rst125_meta, 1'b1};
  end

  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) {rst250_n, rst250_meta} <= 2'b00;
    else        {rst250_n, rst250_meta} <= {rst250_meta, 1'b1};
  end

  tx_regs registers (
    .clk(clk125), .rst_n(rst125_n),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .mode(mode), .map(map)
  );

  prbs7_gen prbs (.clk(clk125), .rst_n(rst125_n), .word(prbs_word));

  // Count words of the frame for every lane together
  always_ff @(posedge clk125 or negedge rst125_n) begin
    if (!rst125_n) word_index <= '0;
    else           word_index <= word_index + 3'd1;
  end

  for (genvar p = 0; p < LANES; p++) begin : lane
    logic [15:0] word;

    tx_lane_source #(.PHYSICAL(p)) source (
      .clk(clk125), .rst_n(rst125_n), .mode(mode), .map(map), .tx_data(tx_data),
      .prbs_word(prbs_word), .word_index(word_index), .word(word)
    );

    tx_gearbox gearbox (
      .clk125(clk125), .rst125_n(rst125_n), .clk250(clk250), .rst250_n(rst250_n),
      .word(word), .ser_d(ser_d[8 * p +: 8])
    );
  end

endmodule
