// Real-number model of the self-timed ring and its sampler: event form and decimated phase form.
// Equations: architecture, "Budgets: ring timing" and "Model and logic"; ports and use: doc/benches/model.md.
`timescale 1ps/1fs

// Event form: 13 C-element stages firing by the Charlie equation, sampled at each rising clk edge.
module str_ring_model #(
  parameter real    DFF_PS      = 235.5, // forward static delay Dff (ps)
  parameter real    DRR_PS      = 294.9, // reverse static delay Drr of the range modelled (ps)
  parameter real    DCH_PS      = 14.0,  // Charlie parameter Dch (ps)
  parameter real    RISEFALL_PS = 0.0,   // Dmean(rising Q) - Dmean(falling Q), as the stage bench fits it (ps)
  parameter real    RISEFALL_REV_PS = 0.0, // Drr(rising Q) - Drr(falling Q), as the stage bench fits it (ps)
  parameter real    DELTA_PS    = 0.0,   // capture offset: a rising phase is seen DELTA_PS later than a falling one (ps)
  parameter real    SIGMA_S_FS  = 0.0,   // rms jitter of each stage firing (fs)
  parameter integer RANGE       = 1,     // 1: fast preset (6 tokens), 0: slow preset (4 tokens)
  parameter integer SEED        = 1
) (
  input  logic        clk,
  input  logic        rst,     // active high: every stage held at its preset
  output logic [12:0] p,       // phases P0..P12 (Q of each stage)
  output logic        raw,     // parity of the 13 phases as sampled at the last rising clk edge
  output realtime     t_p12,   // time of the last event of P12 (ps)
  output integer      n_p12    // events of P12 since release
);
  localparam real DMEAN = (DFF_PS + DRR_PS) / 2.0;  // Dmean = (Dff + Drr) / 2
  localparam real SMEAN = (DRR_PS - DFF_PS) / 2.0;  // smean = (Drr - Dff) / 2
  // each polarity's own smean: Drr = Dmean + smean of each edge, so that
  // smean(rising) - smean(falling) = RISEFALL_REV_PS - RISEFALL_PS
  localparam real SMEAN_RISE = SMEAN + (RISEFALL_REV_PS - RISEFALL_PS) / 2.0;
  localparam real SMEAN_FALL = SMEAN - (RISEFALL_REV_PS - RISEFALL_PS) / 2.0;
  // Q of stages 0..12 at reset (spice/str_ring.sp): fast 1100110011000, slow 1110001110000
  localparam logic [0:12] FAST = 13'b1100110011000;
  localparam logic [0:12] SLOW = 13'b1110001110000;
  // the flops see a rising phase edge DELTA_PS after a falling one (the common offset is dropped)
  localparam real SEE_RISE = DELTA_PS > 0.0 ? DELTA_PS : 0.0;
  localparam real SEE_FALL = DELTA_PS < 0.0 ? -DELTA_PS : 0.0;

  realtime     tchg [0:12];  // time of the last change of each Q (release time after reset)
  logic        running;      // 0 while reset holds the presets
  integer      gen;          // reset count: a firing scheduled before a reset is dropped
  integer      seed;
  logic [12:0] seen;         // each phase as its flop sees it

  function automatic logic preset(input integer i);
    return RANGE != 0 ? FAST[i] : SLOW[i];
  endfunction

  // Standard Gaussian from the fixed-seed generator (resolution 1e-6).
  function automatic real gauss();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  initial begin
    seed = SEED;
    gen = 0;
    running = 1'b0;
    n_p12 = 0;
    t_p12 = 0.0;
    for (int k = 0; k < 13; k++) begin
      p[k] = preset(k);
      seen[k] = preset(k);
      tchg[k] = 0.0;
    end
  end

  // Reset: presets while high; at release every stage's inputs date from the release.
  always @(rst) begin
    if (rst === 1'b1) begin
      running = 1'b0;
      gen = gen + 1;
      for (int k = 0; k < 13; k++) p[k] = preset(k);
      n_p12 = 0;
    end else if (rst === 1'b0) begin
      for (int k = 0; k < 13; k++) tchg[k] = $realtime;
      running = 1'b1;
    end
  end

  for (genvar i = 0; i < 13; i++) begin : stage
    localparam integer IF = (i + 12) % 13;  // F = Q(i-1)
    localparam integer IR = (i + 1) % 13;   // RB = QB(i+1), so the reverse event is a change of Q(i+1)
    realtime tf, tr, tfire;
    real     sm;
    integer  g;
    always begin
      // C-element rule: Q(i) follows F when F != Q(i) and Q(i+1) == Q(i)
      wait (running && p[IF] != p[i] && p[IR] == p[i]);
      tf = tchg[IF];
      tr = tchg[IR];
      g = gen;
      // Charlie equation: t = (tF + tR)/2 + Dmean + sqrt(Dch^2 + ((tF - tR)/2 - smean)^2),
      // with the smean of the edge that fires (Q rises when it is 0)
      sm = p[i] ? SMEAN_FALL : SMEAN_RISE;
      tfire = (tf + tr) / 2.0 + DMEAN + $sqrt(DCH_PS * DCH_PS + ((tf - tr) / 2.0 - sm) ** 2);
      // rise/fall offset: a rising Q RISEFALL_PS/2 later, a falling one RISEFALL_PS/2 earlier
      tfire = tfire + (p[i] ? -RISEFALL_PS / 2.0 : RISEFALL_PS / 2.0);
      // the firing's own jitter, rms SIGMA_S_FS
      if (SIGMA_S_FS > 0.0) tfire = tfire + gauss() * SIGMA_S_FS / 1000.0;
      if (tfire > $realtime) #(tfire - $realtime);
      if (g == gen && running) begin
        p[i] = ~p[i];
        tchg[i] = $realtime;
        if (i == 12) begin
          t_p12 = $realtime;
          n_p12 = n_p12 + 1;
        end
      end
    end

    // the flop's view of the phase: a rising edge SEE_RISE late, a falling one SEE_FALL late
    always @(p[i]) begin
      if (p[i]) seen[i] <= #(SEE_RISE) 1'b1;
      else seen[i] <= #(SEE_FALL) 1'b0;
    end
  end

  // the sampled bit: parity of the 13 phases as the flops see them at the rising clk edge
  always @(posedge clk) raw <= ^seen;
endmodule

// Decimated phase form: the common phase steps once a test sample on the 26-edge grid.
module str_phase_model #(
  parameter real    T_PS         = 1100.0, // ring period (ps)
  parameter real    DUTY         = 0.5,    // share of the period in which the sampled parity is 1
  parameter real    SIGMA_CLK_FS = 100.0,  // rms walk of the common phase over one clock (fs)
  parameter real    TCLK_PS      = 10000.0,// clock period (ps)
  parameter integer K            = 1,      // clocks per test sample
  parameter integer SEED         = 1
) (input logic clk, input logic rst, output logic raw);
  localparam real PAIR = T_PS / 13.0;  // one 1-slot and one 0-slot of the T/26 grid
  realtime phase;   // common phase within [0, T) (ps)
  integer  n;       // rising clk edges since the last step
  integer  seed;
  real     walk;

  initial begin
    seed = SEED;
    phase = 0.0;
    n = 0;
    raw = 1'b0;
  end

  always @(posedge clk or posedge rst) begin
    if (rst) begin
      phase = 0.0;
      n = 0;
      raw <= 1'b0;
    end else begin
      n = n + 1;
      if (n >= K) begin
        n = 0;
        // the walk over K clocks: Gaussian of SIGMA_CLK_FS sqrt(K), in ps
        walk = $dist_normal(seed, 0, 1000000) / 1.0e6 * SIGMA_CLK_FS * $sqrt(K) / 1000.0;
        // step by K clock periods plus the walk, kept within one ring period
        phase = phase + K * TCLK_PS + walk;
        phase = phase - T_PS * $floor(phase / T_PS);
        // parity: slots alternately 1 and 0, the 1-slots stretched to DUTY of each pair
        raw <= (phase - PAIR * $floor(phase / PAIR)) < DUTY * PAIR;
      end
    end
  end
endmodule
