// Shift repair map

// Logical lanes 0..15 take the good physical lanes in order.
// Each lane's place in that order is a count of the good lanes below it, formed
// for every lane at once, and each map entry is an OR over the lanes that match
// it. A chained search over the 18 lanes took more than three local cycles at
// the slow corner.
module rx_repair #(
  parameter int LANES   = 18,
  parameter int LOGICAL = 16
) (
  input  logic [LANES-1:0]     flagged,
  output logic [5*LOGICAL-1:0] map,              // logical k at [5k +: 5]: physical lane
  output logic [LANES-1:0]     in_use,
  output logic [5*LANES-1:0]   logical_of,       // physical p at [5p +: 5]: logical lane it carries
  output logic                 too_many_bad
);

  localparam int COUNT_BITS = $clog2(LANES + 1);

  logic [COUNT_BITS-1:0] good_below [LANES];

  // Count the good lanes below each lane
  always_comb
    for (int p = 0; p < LANES; p++) begin
      good_below[p] = '0;
      for (int q = 0; q < LANES; q++)
        if (q < p) good_below[p] = good_below[p] + COUNT_BITS'(!flagged[q]);
    end

  // Give each good lane its logical number
  always_comb
    for (int p = 0; p < LANES; p++) begin
      in_use[p]            = !flagged[p] && good_below[p] < COUNT_BITS'(LOGICAL);
      logical_of[5*p +: 5] = in_use[p] ? 5'(good_below[p]) : 5'(p);
    end

  // Name the physical lane of each logical lane
  always_comb begin
    map = '0;
    for (int k = 0; k < LOGICAL; k++)
      for (int p = 0; p < LANES; p++)
        if (in_use[p] && good_below[p] == COUNT_BITS'(k)) map[5*k +: 5] = map[5*k +: 5] | 5'(p);
  end

  assign too_many_bad = $countones(flagged) > LANES - LOGICAL;

endmodule
