// Bench of the model bench (measure/model.tcl): one form of model/str_model.sv, its events and bits to files.
// Parameters come as -D macros; files and columns: doc/benches/model.md.
`timescale 1ps/1fs

`ifndef DFF
`define DFF 235.5
`endif
`ifndef DRR
`define DRR 294.9
`endif
`ifndef DCH
`define DCH 14.0
`endif
`ifndef RF
`define RF 0.0
`endif
`ifndef RFREV
`define RFREV 0.0
`endif
`ifndef DELTA
`define DELTA 0.0
`endif
`ifndef SIGMA_S
`define SIGMA_S 0.0
`endif
`ifndef RANGE
`define RANGE 1
`endif
`ifndef SEED
`define SEED 1
`endif
`ifndef NCLK
`define NCLK 40
`endif
`ifndef T_PS
`define T_PS 1100.0
`endif
`ifndef DUTY
`define DUTY 0.5
`endif
`ifndef SIGMA_CLK
`define SIGMA_CLK 100.0
`endif

module model_tb;
  localparam real TCLK = 10000.0;  // 100 MHz (ps)
  localparam real TREL = 5000.0;   // reset release (ps), as in the ring bench
  logic   clk = 1'b0;
  logic   rst = 1'b1;
  logic   raw;
  integer fe, fb, k;

  // clock: rising edges at 2 ns + k 10 ns
  initial begin
    #2000.0;
    forever begin
      clk = 1'b1;
      #(TCLK / 2.0);
      clk = 1'b0;
      #(TCLK / 2.0);
    end
  end

  initial begin
    rst = 1'b1;
    #(TREL);
    rst = 1'b0;
  end

`ifdef PHASE
  // decimated form: raw and the common phase at each clock after release
  str_phase_model #(.T_PS(`T_PS), .DUTY(`DUTY), .SIGMA_CLK_FS(`SIGMA_CLK), .TCLK_PS(TCLK),
                    .K(1), .SEED(`SEED)) dut (.clk(clk), .rst(rst), .raw(raw));
  initial begin
    fb = $fopen("phase_bits.txt", "w");
    $fdisplay(fb, "raw phase_ps");
    k = 0;
    @(negedge rst);
    while (k < `NCLK) begin
      @(posedge clk);
      #1.0;
      $fdisplay(fb, "%0d %.6f", raw, dut.phase);
      k = k + 1;
    end
    $fclose(fb);
    $finish;
  end
`else
  // event form: every event of P12 after release, and raw at each clock after release
  logic [12:0] p;
  realtime     t12;
  integer      n12;
  str_ring_model #(.DFF_PS(`DFF), .DRR_PS(`DRR), .DCH_PS(`DCH), .RISEFALL_PS(`RF), .RISEFALL_REV_PS(`RFREV),
                   .DELTA_PS(`DELTA), .SIGMA_S_FS(`SIGMA_S), .RANGE(`RANGE), .SEED(`SEED))
    dut (.clk(clk), .rst(rst), .p(p), .raw(raw), .t_p12(t12), .n_p12(n12));
  initial begin
    fe = $fopen("events.txt", "w");
    $fdisplay(fe, "t_ps level");
    @(negedge rst);
    forever begin
      @(n12);
      $fdisplay(fe, "%.4f %0d", t12, p[12]);
    end
  end
`ifdef PHASES
  // every event of every phase after release (noiseless runs only: the file grows with the run)
  integer      fp;
  logic [12:0] pp;
  initial begin
    fp = $fopen("phases.txt", "w");
    $fdisplay(fp, "t_ps stage level");
    @(negedge rst);
    pp = p;
    forever begin
      @(p);
      for (int j = 0; j < 13; j++)
        if (p[j] !== pp[j]) $fdisplay(fp, "%.4f %0d %0d", $realtime, j, p[j]);
      pp = p;
    end
  end
`endif
  initial begin
    fb = $fopen("event_bits.txt", "w");
    $fdisplay(fb, "raw");
    k = 0;
    @(negedge rst);
    while (k < `NCLK) begin
      @(posedge clk);
      #1.0;
      $fdisplay(fb, "%0d", raw);
      k = k + 1;
    end
    $fclose(fb);
    $fclose(fe);
`ifdef PHASES
    $fclose(fp);
`endif
    $finish;
  end
`endif
endmodule
