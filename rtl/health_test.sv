// Start-up health test of the raw bit: repetition-count and adaptive-proportion tests, one bit every K clocks.
// SP 800-90B, sections 4.4.1 (RCT) and 4.4.2 (APT); K and both cutoffs come from health_params.svh.
`include "health_params.svh"

module health_test #(
  parameter int K          = `HT_K,           // clocks per test sample (decimation)
  parameter int RCT_CUTOFF = `HT_RCT_CUTOFF,  // C = 1 + ceil(20 / H)
  parameter int APT_WINDOW = `HT_APT_WINDOW,  // W test samples a window
  parameter int APT_CUTOFF = `HT_APT_CUTOFF   // C = 1 + CRITBINOM(W, 2^-H, 1 - 2^-20)
) (
  input  logic clk,
  input  logic rst,   // active high, asynchronous
  input  logic raw,   // the raw bit, valid 3 ns after each clk rising edge
  output logic fail,  // sticky until rst: a run of RCT_CUTOFF equal samples, or APT_CUTOFF matches in a window
  output logic done   // sticky: the start-up window (the first APT window) is complete
);
  localparam int KW = $clog2(K + 1);
  localparam int RW = $clog2(RCT_CUTOFF + 1);
  localparam int AW = $clog2(APT_WINDOW + 1);

  // Decimation: a test sample is taken on the K-th clock.
  logic [KW-1:0] div;
  wire take = (div == KW'(K - 1));
  always_ff @(posedge clk or posedge rst)
    if (rst)       div <= '0;
    else if (take) div <= '0;
    else           div <= div + 1'b1;

  // RCT: count the run of samples equal to the last; a run reaching the cutoff fails.
  logic          rct_seen;  // a first sample has been taken
  logic          rct_last;
  logic [RW-1:0] rct_run;
  wire  rct_same = rct_seen && (raw == rct_last);
  wire  rct_hit  = rct_same && (rct_run + 1'b1 >= RW'(RCT_CUTOFF));
  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      rct_seen <= 1'b0;
      rct_last <= 1'b0;
      rct_run  <= '0;
    end else if (take) begin
      rct_seen <= 1'b1;
      rct_last <= raw;
      if (rct_same) rct_run <= rct_hit ? rct_run : rct_run + 1'b1;  // saturates at the cutoff
      else          rct_run <= RW'(1);
    end

  // APT: the first sample of each window is the reference; count its matches in the window.
  logic          apt_ref;
  logic [AW-1:0] apt_idx;    // position in the window, 0 = next sample opens a window
  logic [AW-1:0] apt_count;  // samples equal to apt_ref so far, the reference included
  wire  apt_open = (apt_idx == '0);
  wire  apt_last = (apt_idx == AW'(APT_WINDOW - 1));
  wire  apt_same = !apt_open && (raw == apt_ref);
  wire  apt_hit  = apt_same && (apt_count + 1'b1 >= AW'(APT_CUTOFF));
  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      apt_ref   <= 1'b0;
      apt_idx   <= '0;
      apt_count <= '0;
    end else if (take) begin
      if (apt_open) begin
        apt_ref   <= raw;
        apt_count <= AW'(1);
      end else if (apt_same) begin
        apt_count <= apt_count + 1'b1;
      end
      apt_idx <= apt_last ? '0 : apt_idx + 1'b1;
    end

  // Sticky flags.
  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      fail <= 1'b0;
      done <= 1'b0;
    end else if (take) begin
      if (rct_hit || apt_hit) fail <= 1'b1;
      if (apt_last)           done <= 1'b1;
    end
endmodule
