// Lane FIFO, four entries from lclk to rclk

// lclk writes one entry on every rising edge. After a reset or a restart the read side
// waits until the synchronised write pointer shows a first entry, then reads one entry
// every rclk cycle without looking at the pointers again, since both clocks come from the
// forwarded clock. Each entry is then read 8 to 12 ns after it was written and 4 to 8 ns
// before it is written again, half-full spacing within the phase of the two clocks.
module lane_fifo (
  input  logic       wclk,
  input  logic [7:0] wdata,
  input  logic       rclk,
  input  logic       rst,
  input  logic       restart,
  output logic [7:0] rdata,
  output logic       rvalid
);

  localparam int HOLD = 8;

  logic [7:0] entries [4];
  logic [3:0] hold;
  logic       write_clear;
  logic       write_rst_meta, write_rst;
  logic [2:0] write_binary;
  logic [2:0] write_gray;
  logic [2:0] gray_meta, gray_seen;
  logic [1:0] read_address;

  // Hold the write side clear after a reset or restart
  // HOLD cycles let the cleared write pointer reach the read side before it starts waiting.
  always_ff @(posedge rclk) begin
    if (rst || restart) hold <= 4'(HOLD);
    else if (hold != 0) hold <= hold - 4'd1;
  end

  always_ff @(posedge rclk) begin
    write_clear <= rst || restart || hold != 0;
  end

  // Release the write side on lclk
  always_ff @(posedge wclk or posedge write_clear) begin
    if (write_clear) {write_rst, write_rst_meta} <= 2'b11;
    else             {write_rst, write_rst_meta} <= {write_rst_meta, 1'b0};
  end

  // Write one entry every lclk cycle
  always_ff @(posedge wclk or posedge write_rst) begin
    if (write_rst) begin
      write_binary <= '0;
      write_gray   <= '0;
    end else begin
      write_binary <= write_binary + 3'd1;
      write_gray   <= (write_binary + 3'd1) ^ ((write_binary + 3'd1) >> 1);
    end
  end

  always_ff @(posedge wclk) begin
    entries[write_binary[1:0]] <= wdata;
  end

  // Bring the write pointer to rclk
  always_ff @(posedge rclk) begin
    gray_meta <= write_gray;
    gray_seen <= gray_meta;
  end

  // Read one entry every cycle once the first one is seen
  always_ff @(posedge rclk) begin
    if (rst) rdata <= '0;
    if (rst || restart || hold != 0) begin
      read_address <= '0;
      rvalid       <= 1'b0;
    end else if (rvalid || gray_seen != 3'd0) begin
      rdata        <= entries[read_address];
      read_address <= read_address + 2'd1;
      rvalid       <= 1'b1;
    end
  end

endmodule
