// Tracking rescale bench

// Compares each lane's target with c = R + (c0 - R0)(R' - R)/(R'0 - R0),
// rounded half away from zero and clamped to 0..126.
`timescale 1ns / 1ps

module tb_rescale;

  localparam int LANES = 4;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic               enable = 1'b0;
  logic [6:0]         r_now = '0, r_prime_now = '0, r_trained = '0, r_prime_trained = '0;
  logic [7*LANES-1:0] trained_code = '0;
  logic [7*LANES-1:0] target;
  logic               valid;

  rx_rescale #(.LANES(LANES)) dut (
    .clk, .rst_n, .enable, .r_now, .r_prime_now, .r_trained, .r_prime_trained,
    .trained_code, .target, .valid
  );

  always #4 clk = !clk;

  int errors = 0;
  int checked = 0;

  function automatic int reference(int r, int rp, int r0, int rp0, int c0);
    int numerator, denominator, quotient, c;
    denominator = rp0 - r0;
    if (denominator <= 0) return c0 > 126 ? 126 : c0;
    numerator = (c0 - r0) * (rp - r);
    quotient  = ((numerator < 0 ? -numerator : numerator) + denominator / 2) / denominator;
    c = r + (numerator < 0 ? -quotient : quotient);
    return c < 0 ? 0 : c > 126 ? 126 : c;
  endfunction

  int c0 [LANES];
  int expected [LANES];

  task automatic check(int r, int rp, int r0, int rp0);
    enable          <= 1'b0;
    r_now           <= 7'(r);
    r_prime_now     <= 7'(rp);
    r_trained       <= 7'(r0);
    r_prime_trained <= 7'(rp0);
    for (int p = 0; p < LANES; p++) trained_code[7*p +: 7] <= 7'(c0[p]);
    @(posedge clk);
    enable <= 1'b1;
    @(posedge clk);
    wait (valid);
    @(posedge clk);
    for (int p = 0; p < LANES; p++) begin
      int want;
      want = reference(r, rp, r0, rp0, c0[p]);
      if (expected[p] >= 0 && want != expected[p]) begin
        $display("tb_rescale: FAIL bench reference %0d, expected %0d", want, expected[p]);
        errors++;
      end
      if (int'(target[7*p +: 7]) != want) begin
        $display("tb_rescale: FAIL R %0d R' %0d R0 %0d R'0 %0d c0 %0d: got %0d, expected %0d",
                 r, rp, r0, rp0, c0[p], target[7*p +: 7], want);
        errors++;
      end
      checked++;
    end
  endtask

  initial begin
    repeat (3) @(posedge clk);
    rst_n = 1'b1;

    // Span grew (50 over 40): c0 above and below R0, one half rounding each way
    $display("tb_rescale: span grew");
    c0 = '{50, 10, 20, 120};
    expected = '{63, 12, 25, 126};
    check(25, 75, 20, 60);
    // Span shrank (30 over 40): the same codes, numbers in the other order
    $display("tb_rescale: span shrank");
    expected = '{39, 8, 16, 91};
    check(16, 46, 20, 60);
    // Clamp at the bottom, and an unlocked replica leaves c0
    $display("tb_rescale: clamps and unlocked replica");
    c0 = '{0, 5, 126, 60};
    expected = '{0, 0, 123, 41};
    check(3, 53, 30, 70);
    expected = '{0, 5, 126, 60};
    check(3, 53, 40, 40);

    // Random cases
    $display("tb_rescale: random cases");
    for (int n = 0; n < 200; n++) begin
      int r0, rp0, r, rp;
      r0  = $urandom_range(0, 90);
      rp0 = r0 + $urandom_range(1, 37);
      r   = $urandom_range(0, 90);
      rp  = r + $urandom_range(1, 37);
      for (int p = 0; p < LANES; p++) begin
        c0[p] = $urandom_range(0, 126);
        expected[p] = -1;
      end
      check(r, rp, r0, rp0);
    end

    $display("tb_rescale: checked = %0d", checked);
    $display("tb_rescale: errors = %0d", errors);
    $finish;
  end

endmodule
