// Forwarded clock detector

// The rclk250 side divides by eight into a toggle that changes every four
// rclk250 cycles (16 ns), so the local 125 MHz clock sees each change through
// its synchroniser without aliasing. Each interval between two changes counts
// four rclk250 cycles, so the first change only starts the count.
module rx_clock_detect #(
  parameter int CLEAN_CYCLES = 64,    // rclk250 cycles before the data path leaves reset
  parameter int DEAD_CYCLES  = 256,   // local cycles without a change that mean a dead clock
  parameter int GAP_CYCLES   = 6      // longest local gap between changes of a clean clock
) (
  input  logic clk,                   // local clk125
  input  logic rst_n,                 // local domain
  input  logic enable,                // count while set, clear otherwise
  input  logic toggle_sync,           // divided rclk250 toggle, already synchronised
  output logic clean,                 // CLEAN_CYCLES seen without a long gap
  output logic dead                   // no change for DEAD_CYCLES local cycles
);

  localparam int CHANGES = CLEAN_CYCLES / 4;

  logic       last;
  logic [5:0] changes;
  logic [8:0] quiet;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last    <= 1'b0;
      changes <= '0;
      quiet   <= '0;
      clean   <= 1'b0;
      dead    <= 1'b0;
    end else begin
      last <= toggle_sync;
      if (!enable) begin
        changes <= '0;
        quiet   <= '0;
        clean   <= 1'b0;
        dead    <= 1'b0;
      end else if (toggle_sync != last) begin
        quiet <= '0;
        if (!clean) changes <= changes + 6'd1;
        if (!clean && changes == 6'(CHANGES)) clean <= 1'b1;
      end else begin
        // Restart the clean count after a long gap
        if (!dead) quiet <= quiet + 9'd1;
        if (quiet >= 9'(GAP_CYCLES) && !clean) changes <= '0;
        if (quiet == 9'(DEAD_CYCLES - 1)) dead <= 1'b1;
      end
    end
  end

endmodule
