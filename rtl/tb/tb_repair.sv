// Shift repair map bench

// Compares the map with a walk over the lanes in order, for every pattern with
// up to four flagged lanes and for 5,000 random patterns, after a few patterns
// with known maps. Each pattern is held for the three cycles the map takes.
`timescale 1ns / 1ps

module tb_repair;

  localparam int LANES   = 18;
  localparam int LOGICAL = 16;

  logic                 clk = 1'b0;
  logic                 rst_n = 1'b0;
  logic [LANES-1:0]     flagged = '0;
  logic [5*LOGICAL-1:0] map;
  logic [LANES-1:0]     in_use;
  logic [5*LANES-1:0]   logical_of;
  logic                 too_many_bad;

  rx_repair #(.LANES(LANES), .LOGICAL(LOGICAL)) dut (.clk, .rst_n, .flagged, .map, .in_use, .logical_of, .too_many_bad);

  always #4 clk = !clk;

  // Apply flags and wait for the map
  task automatic settle(logic [LANES-1:0] flags);
    flagged = flags;
    repeat (3) @(posedge clk);
    #1;
  endtask

  int errors = 0;
  int checked = 0;

  logic [5*LOGICAL-1:0] want_map;
  logic [LANES-1:0]     want_in_use;
  logic [5*LANES-1:0]   want_logical_of;
  logic                 want_too_many_bad;

  // Walk the lanes in order, giving each good lane the next logical number
  // An entry that no good lane fills names lane 31.
  function automatic void reference(logic [LANES-1:0] flags);
    int next, bad;
    next              = 0;
    bad               = 0;
    want_map          = {LOGICAL{5'd31}};
    want_in_use       = '0;
    want_logical_of   = '0;
    for (int p = 0; p < LANES; p++) begin
      want_logical_of[5*p +: 5] = 5'(p);
      if (flags[p]) begin
        bad++;
      end else if (next < LOGICAL) begin
        want_map[5*next +: 5]     = 5'(p);
        want_in_use[p]            = 1'b1;
        want_logical_of[5*p +: 5] = 5'(next);
        next++;
      end
    end
    want_too_many_bad = bad > LANES - LOGICAL;
  endfunction

  task automatic compare(logic [LANES-1:0] flags);
    settle(flags);
    reference(flags);
    if (map !== want_map || in_use !== want_in_use || logical_of !== want_logical_of
        || too_many_bad !== want_too_many_bad) begin
      if (errors < 10)
        $display("tb_repair: FAIL flags %05h: map %020h in_use %05h too_many %b, expected %020h %05h %b",
                 flags, map, in_use, too_many_bad, want_map, want_in_use, want_too_many_bad);
      errors++;
    end
    for (int k = 0; k < LOGICAL; k++)
      for (int j = k + 1; j < LOGICAL; j++)
        if (map[5*k +: 5] != 5'd31 && map[5*k +: 5] == map[5*j +: 5]) begin
          if (errors < 10)
            $display("tb_repair: FAIL flags %05h: logical lanes %0d and %0d both on lane %0d", flags, k, j,
                     map[5*k +: 5]);
          errors++;
        end
    checked++;
  endtask

  task automatic known(logic [LANES-1:0] flags, int logical, int physical, logic too_many);
    settle(flags);
    if (int'(map[5*logical +: 5]) != physical || too_many_bad !== too_many) begin
      $display("tb_repair: FAIL flags %05h: logical %0d on lane %0d too_many %b, expected lane %0d too_many %b",
               flags, logical, map[5*logical +: 5], too_many_bad, physical, too_many);
      errors++;
    end
    checked++;
  endtask

  initial begin
    @(posedge clk);
    rst_n = 1'b1;
    @(negedge clk);

    // Check maps known by hand
    $display("tb_repair: known maps");
    known(18'h00000, 15, 15, 1'b0);
    known(18'h00001, 0, 1, 1'b0);
    known(18'h00010, 3, 3, 1'b0);
    known(18'h00010, 4, 5, 1'b0);
    known(18'h00110, 15, 17, 1'b0);
    known(18'h00110, 7, 9, 1'b0);
    known(18'h20000, 15, 15, 1'b0);
    known(18'h00007, 0, 3, 1'b1);
    known(18'h00007, 15, 31, 1'b1);
    known(18'h00A20, 9, 12, 1'b1);
    known(18'h00A20, 14, 17, 1'b1);
    known(18'h00A20, 15, 31, 1'b1);

    // Compare patterns of up to four flags with the walk
    // Lane number LANES stands for no flag, and only trails the others.
    $display("tb_repair: up to four flagged lanes");
    for (int a = 0; a <= LANES; a++)
      for (int b = (a == LANES ? LANES : a + 1); b <= LANES; b++)
        for (int c = (b == LANES ? LANES : b + 1); c <= LANES; c++)
          for (int d = (c == LANES ? LANES : c + 1); d <= LANES; d++) begin
            logic [LANES:0] flags;
            flags = '0;
            flags[a] = 1'b1;
            flags[b] = 1'b1;
            flags[c] = 1'b1;
            flags[d] = 1'b1;
            compare(flags[LANES-1:0]);
          end

    // Compare random patterns with the walk
    $display("tb_repair: random patterns");
    for (int n = 0; n < 5000; n++) compare(LANES'($urandom));

    $display("tb_repair: checked = %0d", checked);
    $display("tb_repair: errors = %0d", errors);
    $finish;
  end

endmodule
