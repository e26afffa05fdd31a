// Shift repair map

// Logical lanes 0..15 take the good physical lanes in order.
// Each lane's place in that order is the count of good lanes below it, formed in
// three registered stages: counts within groups of six lanes, then the groups'
// bases added on, then the map, each entry an OR over the lanes that match it.
// The outputs follow flagged by three cycles. One chained count over the 18
// lanes took three local cycles at the slow corner.
module rx_repair #(
  parameter int LANES   = 18,
  parameter int LOGICAL = 16
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic [LANES-1:0]     flagged,
  output logic [5*LOGICAL-1:0] map,              // logical k at [5k +: 5]: physical lane, 31 for none
  output logic [LANES-1:0]     in_use,
  output logic [5*LANES-1:0]   logical_of,       // physical p at [5p +: 5]: logical lane it carries
  output logic                 too_many_bad
);

  localparam int GROUP      = 6;
  localparam int GROUPS     = (LANES + GROUP - 1) / GROUP;
  localparam int COUNT_BITS = $clog2(LANES + 1);
  localparam logic [4:0] UNFILLED = 5'd31;

  // Stage 1: count good lanes within each group
  logic [LANES-1:0]      flagged_1;
  logic [2:0]            lower        [LANES];
  logic [2:0]            group_good   [GROUPS];
  logic [2:0]            lower_1      [LANES];
  logic [2:0]            group_good_1 [GROUPS];

  always_comb begin
    for (int p = 0; p < LANES; p++) begin
      lower[p] = '0;
      for (int q = 0; q < LANES; q++)
        if (q / GROUP == p / GROUP && q < p) lower[p] = lower[p] + 3'(!flagged[q]);
    end
    for (int g = 0; g < GROUPS; g++) begin
      group_good[g] = '0;
      for (int q = 0; q < LANES; q++)
        if (q / GROUP == g) group_good[g] = group_good[g] + 3'(!flagged[q]);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      flagged_1 <= '1;
      for (int p = 0; p < LANES; p++) lower_1[p] <= '0;
      for (int g = 0; g < GROUPS; g++) group_good_1[g] <= '0;
    end else begin
      flagged_1 <= flagged;
      for (int p = 0; p < LANES; p++) lower_1[p] <= lower[p];
      for (int g = 0; g < GROUPS; g++) group_good_1[g] <= group_good[g];
    end
  end

  // Stage 2: add each group's base
  logic [LANES-1:0]      flagged_2;
  logic [COUNT_BITS-1:0] good_below_2 [LANES];
  logic [COUNT_BITS-1:0] good_total_2;
  logic [COUNT_BITS-1:0] base [GROUPS + 1];

  always_comb begin
    base[0] = '0;
    for (int g = 0; g < GROUPS; g++) base[g + 1] = base[g] + COUNT_BITS'(group_good_1[g]);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      flagged_2    <= '1;
      good_total_2 <= '0;
      for (int p = 0; p < LANES; p++) good_below_2[p] <= '0;
    end else begin
      flagged_2    <= flagged_1;
      good_total_2 <= base[GROUPS];
      for (int p = 0; p < LANES; p++) good_below_2[p] <= base[p / GROUP] + COUNT_BITS'(lower_1[p]);
    end
  end

  // Stage 3: give each good lane its logical number and name each logical lane's lane
  logic [LANES-1:0]     in_use_2;
  logic [5*LOGICAL-1:0] map_2;

  // An entry that no good lane fills, as after TOO_MANY_BAD, names UNFILLED, so that no physical
  // lane appears twice in the map.
  always_comb begin
    for (int p = 0; p < LANES; p++) in_use_2[p] = !flagged_2[p] && good_below_2[p] < COUNT_BITS'(LOGICAL);
    for (int k = 0; k < LOGICAL; k++) begin
      logic [4:0] entry;
      logic       filled;
      entry  = '0;
      filled = 1'b0;
      for (int p = 0; p < LANES; p++) begin
        if (in_use_2[p] && good_below_2[p] == COUNT_BITS'(k)) begin
          entry  = entry | 5'(p);
          filled = 1'b1;
        end
      end
      map_2[5*k +: 5] = filled ? entry : UNFILLED;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      in_use       <= '0;
      too_many_bad <= 1'b1;
      map          <= '0;
      for (int p = 0; p < LANES; p++) logical_of[5*p +: 5] <= 5'(p);
    end else begin
      in_use       <= in_use_2;
      too_many_bad <= good_total_2 < COUNT_BITS'(LOGICAL);
      map          <= map_2;
      for (int p = 0; p < LANES; p++)
        logical_of[5*p +: 5] <= in_use_2[p] ? 5'(good_below_2[p]) : 5'(p);
    end
  end

endmodule
