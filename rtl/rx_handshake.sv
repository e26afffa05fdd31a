// Control to data path handshake

// A request from the local clock carries a command: 0 to 3 start a measurement
// of that mode in every lane, 4 restarts every lane FIFO. The data path
// acknowledges once rx_measure reports meas_done (or after the restart pulse).
// The command and the lane results stay stable while the toggles cross, so
// they need no synchroniser of their own.
module rx_handshake (
  // Local side
  input  logic             clk,
  input  logic             rst_n,
  input  logic             clear,           // local: data path held in reset
  input  logic             request,         // one cycle, ignored while busy unless ack is high
  input  logic [2:0]       command,
  output logic             ack,             // one cycle, from the synchroniser
  // Data path side
  input  logic             rclk,
  input  logic             rrst_n,
  input  logic             meas_done,       // every lane holds its result
  output logic             meas_start,
  output logic [1:0]       meas_mode,
  output logic             fifo_restart
);

  localparam logic [2:0] RESTART = 3'd4;

  // Local request toggle and held command
  // The acknowledge leaves the synchroniser straight to the control, and a request in the same
  // cycle is taken at once, so a controller can request its next measurement as it records one.
  logic       req_toggle;
  logic [2:0] held_command;
  logic       ack_sync, ack_last;
  logic       busy, free;

  assign ack  = busy && !clear && ack_sync != ack_last;
  assign free = !busy || ack;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      req_toggle   <= 1'b0;
      held_command <= '0;
      ack_last     <= 1'b0;
      busy         <= 1'b0;
    end else if (clear) begin
      req_toggle <= 1'b0;
      ack_last   <= 1'b0;
      busy       <= 1'b0;
    end else begin
      ack_last <= ack_sync;
      if (request && free) begin
        req_toggle   <= ~req_toggle;
        held_command <= command;
        busy         <= 1'b1;
      end else if (ack) begin
        busy <= 1'b0;
      end
    end
  end

  // Data path side
  logic       ack_toggle;
  logic       req_sync, req_last;
  logic [1:0] wait_count;
  logic       waiting;

  rx_sync2 u_req_sync (.clk(rclk), .rst_n(rrst_n), .d(req_toggle), .q(req_sync));
  rx_sync2 u_ack_sync (.clk(clk), .rst_n(rst_n), .d(ack_toggle), .q(ack_sync));

  always_ff @(posedge rclk or negedge rrst_n) begin
    if (!rrst_n) begin
      req_last     <= 1'b0;
      ack_toggle   <= 1'b0;
      meas_start   <= 1'b0;
      meas_mode    <= '0;
      fifo_restart <= 1'b0;
      wait_count   <= '0;
      waiting      <= 1'b0;
    end else begin
      meas_start   <= 1'b0;
      fifo_restart <= 1'b0;
      req_last     <= req_sync;
      if (req_sync != req_last) begin
        if (held_command == RESTART) begin
          fifo_restart <= 1'b1;
          ack_toggle   <= ~ack_toggle;
        end else begin
          meas_start <= 1'b1;
          meas_mode  <= held_command[1:0];
          waiting    <= 1'b1;
          wait_count <= 2'd2;
        end
      end else if (waiting) begin
        // Skip the cycles in which meas_done still shows the last result
        if (wait_count != 0) begin
          wait_count <= wait_count - 2'd1;
        end else if (meas_done) begin
          waiting    <= 1'b0;
          ack_toggle <= ~ack_toggle;
        end
      end
    end
  end

endmodule
