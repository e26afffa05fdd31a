// Transmit register block

module tx_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [11:0] paddr,
  // Only the low five bits of a write are stored.
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0] pwdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  output logic [1:0]  mode,
  output logic [79:0] map
);

  localparam logic [31:0] ID = 32'h50524C54;

  logic       access;
  logic       is_id;
  logic       is_ctrl;
  logic       is_map;
  logic [3:0] map_index;
  logic [31:0] read_data, read_held;
  logic        mapped_held;

  // Decode the address
  assign access    = psel && penable;
  assign is_id     = paddr == 12'h000;
  assign is_ctrl   = paddr == 12'h004;
  assign is_map    = paddr[11:6] == 6'b000100 && paddr[1:0] == 2'b00;
  assign map_index = paddr[5:2];

  assign pready  = 1'b1;
  assign pslverr = access && !mapped_held;

  // Take the read data in the setup phase
  // APB holds the address from the setup phase through the access phase, so prdata and pslverr
  // leave from registers.

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      read_held   <= '0;
      mapped_held <= 1'b0;
    end else if (psel && !penable) begin
      read_held   <= read_data;
      mapped_held <= is_id || is_ctrl || is_map;
    end
  end

  // Write
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode <= 2'd1;
      for (int k = 0; k < 16; k++) map[5 * k +: 5] <= 5'(k);
    end else if (access && pwrite) begin
      if (is_ctrl) mode <= pwdata[1:0];
      if (is_map)  map[5 * map_index +: 5] <= pwdata[4:0];
    end
  end

  // Read
  always_comb begin
    read_data = '0;
    if (is_id)   read_data = ID;
    if (is_ctrl) read_data = {30'd0, mode};
    if (is_map)  read_data = {27'd0, map[5 * map_index +: 5]};
  end

  assign prdata = access && !pwrite ? read_held : 32'd0;

endmodule
