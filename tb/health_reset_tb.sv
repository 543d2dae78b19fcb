// Reset test of the health test in Icarus: unknown inputs before and during reset, then no x or z at FAIL or DONE.
// Steps and figure: doc/benches/health.md. Prints "reset_unknowns = N".
`timescale 1ns/1ps
`include "health_params.svh"

module health_reset_tb;
  logic clk, rst, raw;
  logic fail_g, done_g, fail_s, done_s;
  int   unknowns = 0, checks = 0, fails_s = 0;
  int   seed = 7;

  // The generated health test, and a small one (a sample a clock, windows of 16) whose windows and
  // failures come often enough to be reached in this run.
  health_test dut_g (.clk(clk), .rst(rst), .raw(raw), .fail(fail_g), .done(done_g));
  health_test #(.K(1), .RCT_CUTOFF(5), .APT_WINDOW(16), .APT_CUTOFF(13))
    dut_s (.clk(clk), .rst(rst), .raw(raw), .fail(fail_s), .done(done_s));

  // One look at both tests' outputs: each x or z counts, and while RST is high so does any value
  // but the reset value 0.
  task automatic look1(logic v);
    if ($isunknown(v) || (rst === 1'b1 && v !== 1'b0)) unknowns++;
  endtask
  task automatic look();
    checks++;
    look1(fail_g);
    look1(done_g);
    look1(fail_s);
    look1(done_s);
  endtask

  // A bit that is 0, 1 or x, at random.
  function automatic logic any_bit();
    int r;
    r = $urandom(seed) % 3;
    seed = seed + 1;
    return r == 0 ? 1'b0 : (r == 1 ? 1'b1 : 1'bx);
  endfunction

  // N clock periods (10 ns) with RAW from SRC: 0 random 0/1, 1 random 0/1/x; looks at every falling edge.
  task automatic clocks(int n, int src, bit check);
    repeat (n) begin
      #5 clk = 1;
      #1 raw = src ? any_bit() : 1'($urandom(seed) % 2);
      #4 clk = 0;
      if (check) look();
    end
  endtask

  initial begin
    // Power-up: every input unknown, then the clock runs with RST and RAW at random (x among them).
    clk = 1'bx; rst = 1'bx; raw = 1'bx;
    #5 clk = 0;
    repeat (8) begin
      #3 rst = any_bit(); raw = any_bit();
      #2 clk = 1;
      #5 clk = 0;
    end
    // Reset asserted between clock edges, RAW unknown or random while it is held: the outputs must
    // be known at once and on every clock of the reset.
    #2 rst = 1; raw = 1'bx;
    #1 look();
    clocks(6, 1, 1);
    // Release between clock edges; look right after it, then on every clock for more than four of
    // the generated test's samples (and many windows of the small one).
    #3 rst = 0;
    #1 look();
    clocks(4 * `HT_K + 64, 0, 1);
    // Reset again in mid-window with RAW unknown; the flags must clear to known values.
    #2 rst = 1; raw = 1'bx;
    #1 look();
    clocks(3, 1, 1);
    #3 rst = 0;
    #1 look();
    clocks(2 * `HT_K + 64, 0, 1);
    $display("health_reset_tb: %0d looks at FAIL and DONE of two health tests after reset", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

  // The small test should have failed and finished windows at least once (else the run was too short).
  always @(posedge fail_s) fails_s++;
  final if (fails_s == 0) $display("health_reset_tb: the small test never failed; its FAIL path was not reached");
endmodule
