// Receiver APB registers

// Zero wait states. An unmapped address or one with paddr[1:0] != 0 answers
// with pslverr. Writes to read-only registers are ignored.
// SWEEP holds the trim codes added to every trimmed lane while the deskew
// training runs, 24 (about 24 mV) from reset. At that threshold the eye is
// narrower and the fail band between eyes spans several codes, where at the
// centre threshold it can be narrower than one code.
// LANE_CODES of lanes 16 and 17 would sit at 0x100 and 0x104, which belong to
// MAP 0 and MAP 1, so they are read at 0x140 and 0x144 instead.
// FRAMED_READY and MAP_WRITTEN clear when the sequencer leaves IDLE, so that the
// replies of the last training cannot pass WAIT_FRAMED or REPAIR of a retrain.
// The clear wins over a write in the same cycle.
module rx_registers #(
  parameter int LANES   = 18,
  parameter int LOGICAL = 16
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 psel,
  input  logic                 penable,
  input  logic                 pwrite,
  input  logic [11:0]          paddr,
  // Only CTRL (five bits) and SWEEP (seven) are writable
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0]          pwdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0]          prdata,
  output logic                 pready,
  output logic                 pslverr,
  // CTRL
  output logic                 start_training,
  output logic                 refsel,
  output logic                 track,
  output logic                 framed_ready,
  output logic                 map_written,
  input  logic                 clear_replies,
  // SWEEP
  output logic [6:0]           sweep_bias,
  // STATUS
  input  logic [3:0]           state,
  input  logic                 busy,
  input  logic                 link_up,
  input  logic                 failed,
  input  logic                 clock_dead,
  input  logic                 want_framed,
  input  logic                 want_map,
  input  logic                 too_many_bad,
  input  logic                 timeout,
  input  logic [3:0]           timeout_state,
  input  logic                 no_lock,
  input  logic [31:0]          train_cycles,
  input  logic [LANES-1:0]     flagged,
  input  logic [6:0]           r,
  input  logic [6:0]           r_prime,
  input  logic [6:0]           r_trained,
  input  logic [6:0]           r_prime_trained,
  // LANE and LANE_CODES
  input  logic [7*LANES-1:0]   trim,
  input  logic [7*LANES-1:0]   deskew_code,
  input  logic [4*LANES-1:0]   slip,
  input  logic [2*LANES-1:0]   word_delay,
  input  logic [LANES-1:0]     cal_fail,
  input  logic [LANES-1:0]     cal_opposite,
  input  logic [LANES-1:0]     no_run,
  input  logic [LANES-1:0]     no_complete_run,
  input  logic [LANES-1:0]     frame_fail,
  input  logic [LANES-1:0]     wrong_lane,
  input  logic [LANES-1:0]     trained,
  input  logic [7*LANES-1:0]   trained_code,
  input  logic [7*LANES-1:0]   first_pass,
  input  logic [7*LANES-1:0]   last_pass,
  input  logic [5*LANES-1:0]   received_lane,
  input  logic [5*LOGICAL-1:0] map
);

  localparam logic [31:0] ID = 32'h5052_4C52;

  logic [4:0]  control;
  logic [9:0]  word;
  logic [31:0] read_data;
  logic        mapped;
  logic [31:0] read_held;
  logic        mapped_held;

  assign word           = paddr[11:2];
  assign start_training = control[0];
  assign refsel         = control[1];
  assign track          = control[2];
  assign framed_ready   = control[3];
  assign map_written    = control[4];
  assign pready         = 1'b1;
  assign pslverr        = psel && penable && !mapped_held;
  assign prdata         = psel && penable ? read_held : 32'd0;

  // Take the read data in the setup phase
  // APB holds the address from the setup phase through the access phase, so the decode and the
  // read select get a whole local cycle, and prdata and pslverr leave from registers.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      read_held   <= '0;
      mapped_held <= 1'b0;
    end else if (psel && !penable) begin
      read_held   <= read_data;
      mapped_held <= mapped;
    end
  end

  // Write CTRL
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      control <= 5'b00100;
    end else begin
      if (psel && penable && pwrite && mapped_held && word == 10'd1) control <= pwdata[4:0];
      if (clear_replies) control[4:3] <= 2'b00;
    end
  end

  // Write SWEEP
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sweep_bias <= 7'd24;
    else if (psel && penable && pwrite && mapped_held && word == 10'd6) sweep_bias <= pwdata[6:0];
  end

  // Lane fields
  function automatic logic [31:0] lane_word(input int p);
    lane_word = {1'b0, trained[p], wrong_lane[p], frame_fail[p], no_complete_run[p], no_run[p],
                 cal_opposite[p], cal_fail[p], 2'b00, word_delay[2*p +: 2], slip[4*p +: 4],
                 1'b0, deskew_code[7*p +: 7], 1'b0, trim[7*p +: 7]};
  endfunction

  function automatic logic [31:0] codes_word(input int p);
    codes_word = {3'b000, received_lane[5*p +: 5], 1'b0, last_pass[7*p +: 7],
                  1'b0, first_pass[7*p +: 7], 1'b0, trained_code[7*p +: 7]};
  endfunction

  // Gather every lane's fields once
  // Each lane's word is built at a fixed offset and picked by index, since part-selects at an
  // offset computed from the address synthesise to long shifters.
  logic [31:0] lane_words  [LANES];
  logic [31:0] codes_words [LANES];
  logic [31:0] map_words   [LOGICAL];
  logic [4:0]  lane_index, codes_index, spare_index;
  logic [3:0]  map_index;

  always_comb begin
    for (int p = 0; p < LANES; p++) begin
      lane_words[p]  = lane_word(p);
      codes_words[p] = codes_word(p);
    end
    for (int k = 0; k < LOGICAL; k++) map_words[k] = {27'd0, map[5*k +: 5]};
    lane_index  = 5'(word - 10'd16);
    codes_index = 5'(word - 10'd48);
    spare_index = 5'(word - 10'd80 + 10'd16);
    map_index   = 4'(word - 10'd64);
  end

  // Read
  always_comb begin
    read_data = '0;
    mapped    = paddr[1:0] == 2'b00;
    case (word)
      10'd0: read_data = ID;
      10'd1: read_data = {27'd0, control};
      10'd2: read_data = {15'd0, no_lock, timeout_state, timeout, too_many_bad, want_map, want_framed,
                          clock_dead, failed, link_up, busy, state};
      10'd3: read_data = train_cycles;
      10'd4: read_data = {{(32 - LANES){1'b0}}, flagged};
      10'd5: read_data = {1'b0, r_prime_trained, 1'b0, r_trained, 1'b0, r_prime, 1'b0, r};
      10'd6: read_data = {25'd0, sweep_bias};
      default: begin
        if (word >= 10'd16 && word < 10'(16 + LANES))
          read_data = lane_words[lane_index];
        else if (word >= 10'd48 && word < 10'd64)
          read_data = codes_words[codes_index];
        else if (word >= 10'd64 && word < 10'(64 + LOGICAL))
          read_data = map_words[map_index];
        else if (word >= 10'd80 && word < 10'(80 + LANES - 16))
          read_data = codes_words[spare_index];
        else
          mapped = 1'b0;
      end
    endcase
  end

endmodule
