// Receive data path of one lane

// The slice's rx_measure times every measurement, and this lane counts, checks
// and holds its own result in the window that it gives.
module rx_lane (
  input  logic        lclk,
  input  logic [3:0]  deser_even,
  input  logic [3:0]  deser_odd,
  input  logic        rclk,
  input  logic        rst,
  input  logic        fifo_restart,
  input  logic        word_phase,
  input  logic [2:0]  frame_count,
  input  logic [3:0]  slip,
  input  logic [1:0]  word_delay,
  input  logic [4:0]  expect_lane,
  input  logic        meas_start,
  input  logic [1:0]  mode,
  input  logic        window,
  input  logic        fourth,
  input  logic        step,
  input  logic        hold_first,
  input  logic        hold,
  output logic        even_straight,
  output logic        odd_straight,
  output logic        even_major,
  output logic        odd_major,
  output logic        prbs_pass,
  output logic        frame_pass,
  output logic        lane_match,
  output logic [4:0]  frame_lane,
  output logic [2:0]  marker_phase,
  output logic        marker_found,
  output logic [3:0]  marker_slip,
  output logic [15:0] word
);

`include "bit_order.svh"

  localparam logic [1:0] CAL = 2'd0;
  localparam logic [1:0] PRBS = 2'd1;
  localparam logic [1:0] FRAME = 2'd2;
  localparam logic [1:0] SEARCH = 2'd3;

  logic [7:0]  fifo_data;
  logic        fifo_valid;
  logic [7:0]  chunk;
  logic [31:0] stream;
  logic [3:0]  even_ones, odd_ones;
  logic [3:0]  even_sum, odd_sum;
  logic [2:0]  chunk_even_ones, chunk_odd_ones;
  logic        counting;
  logic        prbs_error;
  logic        prbs_ones;
  logic        chunk_error;
  logic        word_marker;
  logic        frame_complete, frame_ok;
  logic [4:0]  checked_lane;
  logic [2:0]  checked_phase;
  logic        search_found;
  logic [3:0]  search_slip;
  logic [3:0]  slip_held;
  logic [1:0]  word_delay_held;
  logic [4:0]  expect_held;
  logic [1:0]  mode_held;

  // Hold the mode a cycle
  // rx_measure changes it only at meas_start, and nothing reads it before the window.
  always_ff @(posedge rclk) begin
    mode_held <= mode;
  end

  // Copy the static settings into this clock at each measurement start
  // The control changes them only between measurements and holds them from before its request
  // crosses, so each is stable at meas_start and crosses register to register.
  always_ff @(posedge rclk) begin
    if (rst) begin
      slip_held       <= '0;
      word_delay_held <= '0;
      expect_held     <= '0;
    end else if (meas_start) begin
      slip_held       <= slip;
      word_delay_held <= word_delay;
      expect_held     <= expect_lane;
    end
  end

  lane_fifo fifo (
    .wclk(lclk), .wdata({deser_odd, deser_even}), .rclk(rclk), .rst(rst), .restart(fifo_restart),
    .rdata(fifo_data), .rvalid(fifo_valid)
  );

  // Put the chunk in time order
  always_comb begin
    for (int k = 0; k < 8; k++) chunk[k] = fifo_data[BIT_ORDER_DESERIALISER_INDEX[3 * k +: 3]];
  end

  rx_gearbox gearbox (
    .clk(rclk), .chunk(chunk), .word_phase(word_phase), .slip(slip_held), .word_delay(word_delay_held),
    .stream(stream), .word(word), .marker(word_marker)
  );

  // Count the ones of each slicer in a chunk
  // The last bit of each slicer in the fourth chunk is left out, so 15 decisions count.
  function automatic logic [5:0] slicer_ones(input logic [7:0] bits, input logic last_chunk);
    logic [2:0] even_count, odd_count;
    int         last_even, last_odd;
    even_count = '0;
    odd_count  = '0;
    last_even  = 0;
    last_odd   = 0;
    for (int k = 0; k < 8; k++) begin
      if (BIT_ORDER_ODD[k]) last_odd = k;
      else                  last_even = k;
    end
    for (int k = 0; k < 8; k++) begin
      if (!(last_chunk && (k == last_even || k == last_odd))) begin
        if (BIT_ORDER_ODD[k]) odd_count = odd_count + 3'(bits[k]);
        else                  even_count = even_count + 3'(bits[k]);
      end
    end
    return {even_count, odd_count};
  endfunction

  // Predict each bit from the seven before it
  function automatic logic prbs_check(input logic [14:0] bits);
    prbs_check = 1'b0;
    for (int i = 7; i < 15; i++) prbs_check = prbs_check | (bits[i] ^ bits[i - 6] ^ bits[i - 7]);
  endfunction

  // Hold each chunk's counts and check a cycle before they are added
  // The count or check of a chunk and the running result did not fit one rclk250 cycle at the
  // slow corner.
  always_ff @(posedge rclk) begin
    {chunk_even_ones, chunk_odd_ones} <= slicer_ones(stream[31:24], fourth);
    chunk_error                       <= prbs_check(stream[31:17]);
    counting                          <= window;
  end

  assign even_sum = even_ones + 4'(chunk_even_ones);
  assign odd_sum  = odd_ones + 4'(chunk_odd_ones);

  // Accumulate CAL and PRBS counts
  always_ff @(posedge rclk) begin
    if (meas_start || hold_first) begin
      even_ones  <= '0;
      odd_ones   <= '0;
      prbs_error <= 1'b0;
      prbs_ones  <= 1'b0;
    end else begin
      if (counting) begin
        even_ones  <= even_sum;
        odd_ones   <= odd_sum;
        prbs_error <= prbs_error | chunk_error;
      end
      if (window) prbs_ones <= prbs_ones | (|stream[31:24]);
    end
  end

  frame_check framed (
    .clk(rclk), .start(meas_start), .step(step && mode_held == FRAME), .word(word),
    .marker(word_marker), .frame_count(frame_count), .complete(frame_complete), .pass(frame_ok),
    .lane(checked_lane), .marker_phase(checked_phase)
  );

  marker_search search (
    .clk(rclk), .start(meas_start), .step(step && mode_held == SEARCH), .stream(stream[25:0]),
    .found(search_found), .slip(search_slip)
  );

  // Hold the results of the finished mode
  always_ff @(posedge rclk) begin
    if (rst) begin
      even_straight <= 1'b0;
      odd_straight  <= 1'b0;
      even_major   <= 1'b0;
      odd_major    <= 1'b0;
      prbs_pass    <= 1'b0;
      frame_pass   <= 1'b0;
      lane_match   <= 1'b0;
      frame_lane   <= '0;
      marker_phase <= '0;
      marker_found <= 1'b0;
      marker_slip  <= '0;
    end else if (hold_first) begin
      even_straight <= even_sum >= 4'd8;
      odd_straight  <= odd_sum >= 4'd8;
    end else if (hold) begin
      // Decide on the sums and check that take in the last chunk in this cycle
      case (mode_held)
        CAL: begin
          even_major <= even_sum >= 4'd8;
          odd_major  <= odd_sum >= 4'd8;
        end
        // Refuse a window of zeros, which the recurrence cannot tell from PRBS7
        PRBS: prbs_pass <= !(prbs_error || chunk_error) && prbs_ones && fifo_valid;
        FRAME: begin
          frame_pass   <= frame_complete && frame_ok;
          lane_match   <= frame_complete && frame_ok && checked_lane == expect_held;
          frame_lane   <= checked_lane;
          marker_phase <= checked_phase;
        end
        default: begin
          marker_found <= search_found;
          marker_slip  <= search_slip;
        end
      endcase
    end
  end

endmodule
