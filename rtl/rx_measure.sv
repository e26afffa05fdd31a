// Measurement sequencer of the slice

// Every lane measures over the same window, so one sequencer on rclk250 times it
// for all of them: SETTLE cycles after meas_start, then the mode's window, then
// the cycle in which each lane holds its result. SEARCH waits two more cycles for
// the marker search's registered stages. meas_done rises in the cycle after every
// lane has held its result.
// CAL reads every lane straight and then swapped in one measurement. The offset
// loop raises swap eight local cycles after its request toggles, which is after
// the straight window's last counted decision was sampled whatever the phase of
// the two clocks. The swapped window then opens SETTLE cycles after the straight
// one closes, which is at least 36 ns after swap rises and so covers the front
// end and the receive pipeline.
module rx_measure (
  input  logic       clk,
  input  logic       rst,
  input  logic       word_phase,
  input  logic       meas_start,
  input  logic [1:0] meas_mode,
  output logic [1:0] mode,
  output logic       window,            // lanes accumulate
  output logic       fourth,            // last CAL chunk
  output logic       step,              // one word of the window
  output logic       hold_first,        // lanes hold the straight CAL result
  output logic       hold,              // lanes hold the mode's result
  output logic       meas_done
);

  localparam logic [1:0] CAL = 2'd0;
  localparam logic [1:0] PRBS = 2'd1;
  localparam logic [1:0] FRAME = 2'd2;
  localparam logic [1:0] SEARCH = 2'd3;
  localparam int SETTLE = 8;
  localparam int CAL_CHUNKS = 4;
  localparam int PRBS_CHUNKS = 8;
  localparam int FRAME_WORDS = 24;
  localparam int SEARCH_WORDS = 9;

  logic       settling;
  logic       finishing;
  logic [1:0] closing;
  logic [4:0] count;
  logic       last;
  logic       second;

  // Pick the end of the window
  always_comb begin
    case (mode)
      CAL:     last = count == 5'(CAL_CHUNKS - 1);
      PRBS:    last = count == 5'(PRBS_CHUNKS - 1);
      FRAME:   last = word_phase && count == 5'(FRAME_WORDS - 1);
      default: last = word_phase && count == 5'(SEARCH_WORDS - 1);
    endcase
  end

  assign step   = window && word_phase;
  assign fourth = count == 5'(CAL_CHUNKS - 1);
  assign hold_first = finishing && mode == CAL && !second;
  assign hold       = (finishing && mode != SEARCH && !hold_first) || closing == 2'd1;

  always_ff @(posedge clk) begin
    if (rst) begin
      mode      <= CAL;
      settling  <= 1'b0;
      window    <= 1'b0;
      finishing <= 1'b0;
      closing   <= '0;
      count     <= '0;
      second    <= 1'b0;
      meas_done <= 1'b0;
    end else if (meas_start) begin
      mode      <= meas_mode;
      second    <= 1'b0;
      settling  <= 1'b1;
      window    <= 1'b0;
      finishing <= 1'b0;
      closing   <= '0;
      count     <= '0;
      meas_done <= 1'b0;
    end else if (settling) begin
      count <= count + 5'd1;
      if (count == 5'(SETTLE - 1)) begin
        settling <= 1'b0;
        window   <= 1'b1;
        count    <= '0;
      end
    end else if (window) begin
      if (mode == CAL || mode == PRBS || word_phase) count <= count + 5'd1;
      if (last) begin
        window    <= 1'b0;
        finishing <= 1'b1;
      end
    end else if (finishing) begin
      finishing <= 1'b0;
      if (hold_first) begin
        // Settle again for the swapped reading
        second   <= 1'b1;
        settling <= 1'b1;
        count    <= '0;
      end else if (mode == SEARCH) begin
        closing <= 2'd2;
      end else begin
        meas_done <= 1'b1;
      end
    end else if (closing != 2'd0) begin
      closing <= closing - 2'd1;
      if (closing == 2'd1) meas_done <= 1'b1;
    end
  end

endmodule
