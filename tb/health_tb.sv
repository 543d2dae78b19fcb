// Self-checking bench of the health test on the decimated ring model: nine streams through the start-up window.
// Streams, checks and figures: doc/benches/health.md. Prints one line a stream and "failures = N".
`timescale 1ns/1ps
`include "health_params.svh"
`include "health_corners.svh"

// One stream's checks: the health test's FAIL and DONE after every test sample against a plain
// reference of SP 800-90B's two tests (sections 4.4.1, 4.4.2) run on the samples the test took.
module health_check #(
  parameter string  NAME      = "",
  parameter integer K         = 1,
  parameter integer W         = 2,
  parameter bit     MUST_FAIL = 0,  // a faulty stream: FAIL required within the window
  parameter bit     STUCK     = 0,  // a constant stream: FAIL exactly at sample RCT_C
  parameter bit     BY_APT    = 0   // a stream that only the APT can catch: FAIL where it fires
) (
  input  int   RCT_C,   // the bench's own cutoffs, from the claim
  input  int   APT_C,
  input  logic clk,
  input  logic rst,
  input  logic raw,
  input  logic fail,
  input  logic done,
  output int   failures,
  output logic finished
);
  int clocks = 0, n = 0, ones = 0;
  int fail_at = 0, done_at = 0;       // first sample after which FAIL (DONE) was seen high
  int ref_at = 0;                     // first sample at which the reference fires
  int ref_rct = 0, ref_apt = 0;       // the same for each of its two tests
  int run = 0, apt_pos = 0, apt_count = 0;
  logic last, apt_ref;
  bit bad_early = 0, bad_exact = 0, bad_done = 0, bad_x = 0;
  initial begin failures = 0; finished = 0; end

  always @(posedge clk) if (!rst && !finished) begin
    clocks++;
    if (clocks % K == 0) begin
      // test sample n: the raw bit the health test takes at this edge
      n++;
      ones += raw;
      run = (n > 1 && raw == last) ? run + 1 : 1;
      last = raw;
      if (apt_pos == 0) begin apt_ref = raw; apt_count = 1; end
      else if (raw == apt_ref) apt_count++;
      if (ref_rct == 0 && run >= RCT_C) ref_rct = n;
      if (ref_apt == 0 && apt_pos != 0 && apt_count >= APT_C) ref_apt = n;
      if (ref_at == 0 && (ref_rct != 0 || ref_apt != 0)) ref_at = n;
      apt_pos = (apt_pos + 1) % W;
      // the flags after this sample, once the test's flops have taken it
      @(negedge clk);
      if ($isunknown(fail) || $isunknown(done)) bad_x = 1;  // (Icarus 13 gives $isunknown of a concatenation as 1)
      if (fail === 1'b1 && fail_at == 0) fail_at = n;
      if (done === 1'b1 && done_at == 0) done_at = n;
      if (n < RCT_C && n < APT_C && fail !== 1'b0) bad_early = 1;
      if (fail !== (ref_at != 0)) bad_exact = 1;
      if (done !== (n >= W)) bad_done = 1;
      if (n == W) finished = 1;
    end
  end

  function automatic string at(int sample);
    if (sample == 0) return "none";
    return $sformatf("%0d", sample);
  endfunction

  // Verdict of the stream, once its window is over.
  task automatic report();
    bit outcome;
    string why, verdict;
    outcome = MUST_FAIL ? (fail_at != 0) : (fail_at == 0);
    if (STUCK && fail_at != RCT_C) outcome = 0;
    if (BY_APT && (ref_apt == 0 || ref_rct != 0 || fail_at != ref_apt)) outcome = 0;
    failures = bad_early + bad_exact + bad_done + bad_x + !outcome + !finished;
    why = "";
    if (bad_early) why = {why, " fail-before-first-possible"};
    if (bad_exact) why = {why, " fail-not-at-reference"};
    if (bad_done)  why = {why, " done-not-at-window-end"};
    if (bad_x)     why = {why, " unknown-flag"};
    if (!outcome && !MUST_FAIL)         why = {why, " false-alarm"};
    else if (!outcome && STUCK)         why = {why, " fail-not-at-rct-cutoff"};
    else if (!outcome && BY_APT)        why = {why, " fail-not-where-apt-fires"};
    else if (!outcome)                  why = {why, " no-fail"};
    if (!finished) why = {why, " window-not-finished"};
    if (failures == 0) verdict = "ok";
    else               verdict = {"FAILED:", why};
    $display("stream %-13s samples %0d ones %0d  FAIL at sample %s (reference: RCT %s, APT %s)  DONE at %0d  %s",
             NAME, n, ones, at(fail_at), at(ref_rct), at(ref_apt), done_at, verdict);
  endtask
endmodule

module health_tb;
  localparam integer K       = `HT_K;
  localparam integer W       = `HT_APT_WINDOW;
  localparam real    H       = `HT_H_CLAIM;
  localparam real    TCLK_PS = 10000.0;

  // The bench's own cutoffs from the claim H: RCT 1 + ceil(20 / H); APT 1 + CRITBINOM(W, 2^-H,
  // 1 - 2^-20), the least c with P(X > c) <= 2^-20, the binomial's upper tail summed in logs from
  // X = W down (log pmf(k - 1) = log pmf(k) + log(k / (W - k + 1)) + log(q / p)).
  function automatic integer rct_of(real h);
    real q;
    q = 20.0 / h;
    return 1 + integer'($ceil(q - 1e-12 * q));
  endfunction
  function automatic integer apt_of(real h, integer w);
    real lp, lq, l, upper;
    integer k;
    lp = -h * $ln(2.0);
    lq = $ln(1.0 - $exp(lp));
    l = w * lp;                       // log pmf(W)
    upper = 0.0;                      // P(X > k)
    k = w;
    while (k > 0 && upper + $exp(l) <= $pow(2.0, -20.0)) begin
      upper = upper + $exp(l);
      l = l + $ln(k * 1.0 / (w - k + 1)) + lq - lp;
      k--;
    end
    return 1 + k;
  endfunction
  integer RCT_C, APT_C;  // set first thing in the bench's sequence below

  logic clk = 0, rst = 1;
  always #5 clk = ~clk;   // 100 MHz

  // Streams: nine, each into its own health test.
  localparam integer NS = 9;
  logic [NS-1:0] raw, fail, done, finished;
  int failures [NS];

  str_phase_model #(.T_PS(`HC_TYP_FAST_T_PS), .DUTY(`HC_TYP_FAST_DUTY),
                    .SIGMA_CLK_FS(`HC_TYP_FAST_SIGMA_CLK_FS), .TCLK_PS(TCLK_PS), .K(K), .SEED(11))
    m_typ_fast (.clk(clk), .rst(rst), .raw(raw[0]));
  str_phase_model #(.T_PS(`HC_TYP_SLOW_T_PS), .DUTY(`HC_TYP_SLOW_DUTY),
                    .SIGMA_CLK_FS(`HC_TYP_SLOW_SIGMA_CLK_FS), .TCLK_PS(TCLK_PS), .K(K), .SEED(12))
    m_typ_slow (.clk(clk), .rst(rst), .raw(raw[1]));
  str_phase_model #(.T_PS(`HC_SLOWEST_FAST_T_PS), .DUTY(`HC_SLOWEST_FAST_DUTY),
                    .SIGMA_CLK_FS(`HC_SLOWEST_FAST_SIGMA_CLK_FS), .TCLK_PS(TCLK_PS), .K(K), .SEED(13))
    m_slowest_fast (.clk(clk), .rst(rst), .raw(raw[2]));
  str_phase_model #(.T_PS(`HC_SLOWEST_SLOW_T_PS), .DUTY(`HC_SLOWEST_SLOW_DUTY),
                    .SIGMA_CLK_FS(`HC_SLOWEST_SLOW_SIGMA_CLK_FS), .TCLK_PS(TCLK_PS), .K(K), .SEED(14))
    m_slowest_slow (.clk(clk), .rst(rst), .raw(raw[3]));
  // A stopped ring: its phase does not move against the clock (period = clock period, no walk).
  str_phase_model #(.T_PS(TCLK_PS), .DUTY(`HC_TYP_FAST_DUTY), .SIGMA_CLK_FS(0.0),
                    .TCLK_PS(TCLK_PS), .K(K), .SEED(15))
    m_stopped (.clk(clk), .rst(rst), .raw(raw[4]));
  // A biased ring: the typical fast ring with its parity 1 for a share d of the period so small that
  // its 1s in a window exceed what the APT lets differ, W - APT cutoff, with odds of at most 2^-10
  // (binomial tail; d is halved from that allowance over W until the tail is within the bound:
  // 0.24% at a cutoff of 1014 of 1024). Biased towards 0, the model's value in reset: the health
  // test's first sample is that value, and it opens the APT's first window, which a ring biased
  // towards 1 would open with its rare value.
  function automatic real biased_duty(input integer n, input integer w);
    real d, lq, lp, l, tail;
    d = n * 1.0 / w;
    repeat (60) begin
      // P(X > n) for X ~ binomial(w, d): 1 - sum over k = 0..n of the pmf
      lp = $ln(d);
      lq = $ln(1.0 - d);
      l = w * lq;                     // log pmf(0)
      tail = 1.0;
      for (int k = 0; k <= n; k++) begin
        tail = tail - $exp(l);
        l = l + $ln((w - k) * 1.0 / (k + 1)) + lp - lq;
      end
      if (tail <= $pow(2.0, -10.0)) return d;
      d = d / 2.0;
    end
    return d;
  endfunction
  localparam real BIASED_DUTY = biased_duty(W - `HT_APT_CUTOFF, W);
  str_phase_model #(.T_PS(`HC_TYP_FAST_T_PS), .DUTY(BIASED_DUTY),
                    .SIGMA_CLK_FS(`HC_TYP_FAST_SIGMA_CLK_FS), .TCLK_PS(TCLK_PS), .K(K), .SEED(16))
    m_biased (.clk(clk), .rst(rst), .raw(raw[5]));
  // Stuck raw bit, at 0 and at 1.
  assign raw[6] = 1'b0;
  assign raw[7] = 1'b1;
  // A biased stream that only the APT can catch: 1 but for every APT_EVERY-th test sample, so that
  // the window holds at least APT cutoff samples alike (W - APT cutoff rare values at most) in runs
  // shorter than the RCT cutoff (every 103rd at a cutoff of 1014: 1015 of 1024 alike, runs of 102).
  int apt_clocks = 0, APT_EVERY;
  logic raw_apt;
  always @(posedge clk or posedge rst)
    if (rst) begin
      apt_clocks = 0;
      raw_apt <= 1'b1;
    end else begin
      apt_clocks++;
      if (apt_clocks % K == 0) raw_apt <= ((apt_clocks / K + 1) % APT_EVERY != 0);  // the next sample's bit
    end
  assign raw[8] = raw_apt;

  genvar i;
  generate for (i = 0; i < NS; i++) begin : dut
    health_test u (.clk(clk), .rst(rst), .raw(raw[i]), .fail(fail[i]), .done(done[i]));
  end endgenerate

  health_check #(.NAME("typical_fast"), .K(K), .W(W))
    c0 (RCT_C, APT_C, clk, rst, raw[0], fail[0], done[0], failures[0], finished[0]);
  health_check #(.NAME("typical_slow"), .K(K), .W(W))
    c1 (RCT_C, APT_C, clk, rst, raw[1], fail[1], done[1], failures[1], finished[1]);
  health_check #(.NAME("slowest_fast"), .K(K), .W(W))
    c2 (RCT_C, APT_C, clk, rst, raw[2], fail[2], done[2], failures[2], finished[2]);
  health_check #(.NAME("slowest_slow"), .K(K), .W(W))
    c3 (RCT_C, APT_C, clk, rst, raw[3], fail[3], done[3], failures[3], finished[3]);
  health_check #(.NAME("stopped_ring"), .K(K), .W(W), .MUST_FAIL(1))
    c4 (RCT_C, APT_C, clk, rst, raw[4], fail[4], done[4], failures[4], finished[4]);
  health_check #(.NAME("biased"), .K(K), .W(W), .MUST_FAIL(1))
    c5 (RCT_C, APT_C, clk, rst, raw[5], fail[5], done[5], failures[5], finished[5]);
  health_check #(.NAME("stuck_0"), .K(K), .W(W), .MUST_FAIL(1), .STUCK(1))
    c6 (RCT_C, APT_C, clk, rst, raw[6], fail[6], done[6], failures[6], finished[6]);
  health_check #(.NAME("stuck_1"), .K(K), .W(W), .MUST_FAIL(1), .STUCK(1))
    c7 (RCT_C, APT_C, clk, rst, raw[7], fail[7], done[7], failures[7], finished[7]);
  health_check #(.NAME("biased_apt"), .K(K), .W(W), .MUST_FAIL(1), .BY_APT(1))
    c8 (RCT_C, APT_C, clk, rst, raw[8], fail[8], done[8], failures[8], finished[8]);

  int total;
  initial begin
    RCT_C = rct_of(H);
    APT_C = apt_of(H, W);
    APT_EVERY = (W - APT_C > 0) ? (W + W - APT_C - 1) / (W - APT_C) : W + 1;  // ceil(W / (W - APT_C))
    total = 0;
    $display("health_tb: K %0d, claim %.6f bits, RCT cutoff %0d (bench %0d), APT cutoff %0d of %0d (bench %0d); typical corner %s, slowest %s",
             K, H, `HT_RCT_CUTOFF, RCT_C, `HT_APT_CUTOFF, W, APT_C, `HC_TYP_CORNER, `HC_SLOWEST_CORNER);
    $display("health_tb: biased ring's duty %.6f; biased_apt stream 0 every %0d samples", BIASED_DUTY, APT_EVERY);
    // The generated cutoffs must be the claim's.
    if (`HT_RCT_CUTOFF != RCT_C) begin total++; $display("check FAILED: RCT cutoff %0d, the claim gives %0d", `HT_RCT_CUTOFF, RCT_C); end
    if (`HT_APT_CUTOFF != APT_C) begin total++; $display("check FAILED: APT cutoff %0d, the claim gives %0d", `HT_APT_CUTOFF, APT_C); end
    if (W != 1024) begin total++; $display("check FAILED: APT window %0d, not 1024", W); end
    if (K < 20 || K > 2000) begin total++; $display("check FAILED: K %0d outside 20..2000", K); end
    if (APT_EVERY - 1 >= RCT_C) begin
      total++;
      $display("check FAILED: no stream that only the APT catches: runs of %0d reach the RCT cutoff %0d", APT_EVERY - 1, RCT_C);
    end
    // Reset high from the start, released between clock edges; then the start-up window.
    #23 rst = 0;
    repeat (K * W + 2 * K) @(posedge clk);
    #1;
    c0.report(); c1.report(); c2.report(); c3.report();
    c4.report(); c5.report(); c6.report(); c7.report(); c8.report();
    for (int s = 0; s < NS; s++) total += failures[s];
    $display("failures = %0d", total);
    $finish;
  end
endmodule
