// Shift repair map

// Logical lanes 0..15 take the good physical lanes in order.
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

  always_comb begin
    int unsigned next;
    int unsigned bad;
    next       = 0;
    bad        = 0;
    map        = '0;
    in_use     = '0;
    logical_of = '0;
    for (int p = 0; p < LANES; p++) begin
      logical_of[5*p +: 5] = 5'(p);
      if (flagged[p]) begin
        bad = bad + 1;
      end else if (next < LOGICAL) begin
        map[5*next +: 5]     = 5'(p);
        in_use[p]            = 1'b1;
        logical_of[5*p +: 5] = 5'(next);
        next                 = next + 1;
      end
    end
    too_many_bad = bad > LANES - LOGICAL;
  end

endmodule
