// Transmit pattern select for one physical lane

module tx_lane_source #(
  parameter int PHYSICAL = 0
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [1:0]   mode,
  input  logic [79:0]  map,
  input  logic [255:0] tx_data,
  input  logic [15:0]  prbs_word,
  input  logic [2:0]   word_index,
  output logic [15:0]  word
);

  localparam logic [4:0] OWN_NUMBER = 5'(PHYSICAL);

  logic        named;
  logic [3:0]  logical;
  logic [4:0]  lane_number;
  logic [15:0] mission_word;
  logic [15:0] framed_word;

  // Find the logical lane this lane carries
  // A data lane can carry only logical lanes PHYSICAL - 2 to PHYSICAL, the places a shift repair
  // gives them, and a spare can carry any logical lane, so the mission word needs a 3-to-1 select
  // on a data lane instead of a 16-to-1 crossbar. The lowest candidate wins when two map entries
  // name this lane. The search is registered, so a new map takes effect one cycle after its write.
  localparam int LOWEST = PHYSICAL >= 16 ? 0 : PHYSICAL >= 2 ? PHYSICAL - 2 : 0;
  localparam int HIGHEST = PHYSICAL >= 16 ? 15 : PHYSICAL;

  logic       found;
  logic [3:0] found_logical;

  always_comb begin
    found         = 1'b0;
    found_logical = '0;
    for (int k = HIGHEST; k >= LOWEST; k--) begin
      if (map[5 * k +: 5] == OWN_NUMBER) begin
        found         = 1'b1;
        found_logical = 4'(k);
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      named   <= PHYSICAL < 16;
      logical <= 4'(PHYSICAL);
    end else begin
      named   <= found;
      logical <= found_logical;
    end
  end

  // Select the mission word among the candidates
  always_comb begin
    mission_word = '0;
    for (int k = LOWEST; k <= HIGHEST; k++)
      if (logical == 4'(k)) mission_word = tx_data[16 * k +: 16];
  end

  assign lane_number  = named ? {1'b0, logical} : OWN_NUMBER;

  framed_gen frame (
    .clk(clk), .rst_n(rst_n), .word_index(word_index), .lane(lane_number), .word(framed_word)
  );

  // Select the pattern
  // MODE 3 is reserved and sends PRBS7 like MODE 1.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      word <= '0;
    end else begin
      case (mode)
        2'd0:    word <= named ? mission_word : prbs_word;
        2'd2:    word <= framed_word;
        default: word <= prbs_word;
      endcase
    end
  end

endmodule
