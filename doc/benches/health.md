# health bench: the start-up health test on the ring model, and its reset test

Command bench `health` in `signoff/entropy.toml`: `tclsh measure/health.tcl` compiles and runs
two Icarus benches in `$SIGNOFF_DIR` and prints `failures = N` and `reset_unknowns = N`, the
figures of the locked rows health_bench and health_reset. It has no corners (`no_corners`): the
logic and the model run in Icarus, and the corners enter only as the model's parameters, compiled
in from `tb/health_corners.svh`. Run it with `signoff sim signoff/entropy.toml health --corner tt`.
The script exits non-zero when a compile or a run fails, when the self-checking bench prints fewer
than its nine stream lines or no single `failures = N` line, or when the reset test prints no single
`reset_unknowns = N` line. An optional argument names another model file in place of
`model/str_model.sv`.

Files: `rtl/health_test.sv` (the logic), `rtl/health_params.svh` (K, cutoffs, claim),
`tb/health_corners.svh` (the streams' model parameters), both written by `measure/claim.tcl`;
`tb/health_tb.sv`, `tb/health_reset_tb.sv`; `model/str_model.sv` (module `str_phase_model`, the
decimated phase form of the ring model).

## The health test (`rtl/health_test.sv`)

One test sample every K clocks (the K-th rising CLK edge after RST falls, then every K-th). The
repetition count test (SP 800-90B, section 4.4.1) raises FAIL when a run of equal samples reaches
RCT_CUTOFF, at that sample. The adaptive proportion test (section 4.4.2) takes the first sample of
each window of APT_WINDOW samples as its reference and raises FAIL when the window holds
APT_CUTOFF samples equal to it, at that sample. FAIL is sticky until RST; DONE rises with the last
sample of the first window (sample APT_WINDOW, the start-up window) and is sticky. Both tests go on
after DONE.

## How K and the cutoffs are made (`measure/claim.tcl`, `measure/entropy.tcl`)

    tclsh measure/claim.tcl -source "the run that made the csv" VALUES.csv ?VALUES.csv ...?

reads the rows of one or more of signoff's `spec/values.csv` (columns `row,where,value,unit,netlist`)
and writes `rtl/health_params.svh` and `tb/health_corners.svh`, each headed by the source given.
Rows read, at each corner (`where` is a corner, or a corner and a mismatch sample):

| row | unit | from |
|---|---|---|
| `model_sigma_acc_fast`, `model_sigma_acc_slow` | fs | model bench: the common phase's rms walk over one clock, each range |
| `model_period_fast`, `model_period_slow` | ps | model bench: the ring's period, each range |
| `out_duty_fast`, `out_duty_slow` | % | top and top_slow benches: share of the 200 sampled OUT bits that are 1 |

A mismatch sample's sigma_acc row takes the sample's own period where the csv has one, else the
corner's, and always the corner's duty. A corner that has any of these rows must have all six.

- **Min-entropy of one sampled bit**, `::entropy::hmin sigma T duty`: the common phase is Gaussian
  with rms sigma about a mean uniform over the period; the 26 slots of the T/26 grid alternate
  parity 1 and 0, the 1-slots stretched to fill `duty` of the period;
  H = -log2 E_mean[max(p1, 1 - p1)], p1 the Gaussian mass on the 1-slots. The pattern repeats every
  T/13, so the mean is taken over one 1-slot and one 0-slot: 256 points a slot, 128 from each edge
  inwards on a grid that starts at sigma/50 or finer and grows geometrically (Simpson's rule).
  p1 sums the slots within 9 sigma, or, for sigma above T/52, the Fourier series of the pattern. Limits: 0 bits
  at sigma = 0; -log2 max(duty, 1 - duty) for sigma >> T; -log2(1 - sqrt(2/pi) sigma/(T/26)) for
  sigma << T/26 at any duty (each of the 26 edges a period loses the integral of a Gaussian tail).
- **Estimate a test sample**, at each corner, sample and range: E(K) = hmin(sigma_acc sqrt(K), T,
  duty) / 2, halved since sigma_acc is an estimate from .noise; the duty is the corner's measured
  sampled OUT duty (DR15). **Jitter part**: J(K) = hmin(sigma_acc sqrt(K), T, 0.5) / 2, the same
  for an unbiased bit. **Bias cap**: -log2 max(p, 1 - p) over both ranges at every corner.
- **Claim** H_K = the least E(K) over corners, samples and ranges (capped by the bias cap, which
  E already respects: E is at most half of its own corner's cap).
- **K**: the least K in 20..2000 with H_K >= 0.2 bits. Where none reaches 0.2 (a biased duty
  keeps E below half its cap), the least K whose J(K) reaches min(0.2, bias cap): enough jitter
  that the bit would carry the cap's entropy were it unbiased, so that the bias, not the jitter,
  limits the claim. Where even that is out of reach (too little jitter), K = 2000 and the lower
  claim it gives, with `aim unmet` printed; the cutoffs still hold the false-alarm rate for that
  claim. E and J grow with K (a wider Gaussian only averages max(p1, 1 - p1) further), so K is
  found by bisection. A claim whose APT cutoff passes the window (below about 0.0195 bits, an APT
  that can never fire), a missing row or a garbled csv: the script fails and writes nothing.
- **Cutoffs** from H_K at alpha = 2^-20: RCT_CUTOFF = 1 + ceil(20 / H_K); APT_CUTOFF =
  1 + CRITBINOM(1024, 2^-H_K, 1 - 2^-20), the exact binomial in logs (the least c with
  P(X > c) <= 2^-20). Known answers: H = 0.5 gives 41 and, with a window of 512, 410; H = 0.2
  with 1024 gives 101 and 941. Below H = 0.0195 the APT cutoff is 1025 and the APT cannot fire.
- **The bench's corners**: tt, and the slowest corner (the longest nominal fast period), both
  ranges: period, duty and sigma_acc of each.

The committed `rtl/health_params.svh` and `tb/health_corners.svh` come from the drawn ring: the
model bench at the four corners (`signoff sim signoff/entropy.toml model --corner C --samples 0`),
its 20 mismatch samples at tt (`model --corner tt --samples 20`, whose per-sample figures
`measure/samples.tcl` writes as csv rows `model_sigma_acc_R` and `model_period_R` at `tt sample N`)
and the sampled OUT duty of the top and top_slow benches at the four corners, all at 38f2e25 on
the extracted c_stage and str_ring (tg_dff, tg_xor and out_buffer schematic; the nominal model runs
on the tree of 62f6a2c, the same figures). No K up to 2000 reaches the aim (`aim unmet`): K = 2000,
claim 0.0290 bits a test sample (slow range at tt sample 5: sigma_acc 109.9 fs, T 2583.1 ps, duty
91.5%), bias cap 0.074 bits (slow range at ff_cold, 95%), RCT_CUTOFF 690, APT_CUTOFF 1022 of 1024
(doc/notes/health_claim.md, section 3). The four corners alone would give 0.0333 bits (slow range at
ss_cold). With these files the bench gives failures = 0 and reset_unknowns = 0 (`signoff sim
signoff/entropy.toml health`, the tree of this record).

## Self-checking bench (`tb/health_tb.sv`)

A 100 MHz clock; RST high from time 0, released at 23 ns (between edges); K x 1024 + 2K clocks,
then a line a stream and `failures = N`. Each stream drives its own `health_test` with the
generated parameters; each ring stream is a `str_phase_model` with TCLK_PS = 10,000 and the
generated K, and its own fixed seed.

| stream | source | required |
|---|---|---|
| typical_fast, typical_slow | model at tt's period, duty and sigma_acc of each range (seeds 11, 12) | no FAIL |
| slowest_fast, slowest_slow | model at the slowest corner's (seeds 13, 14) | no FAIL |
| stopped_ring | model with period = the clock period and no walk: the phase does not move against the clock, the bit is constant after the first step | FAIL |
| biased | model at tt fast with a duty d so small that its 1s in a window exceed what the APT lets differ (1024 - APT_CUTOFF) with odds of at most 2^-10 (binomial tail; d halved from (1024 - APT_CUTOFF) / 1024 until within the bound): 0.24% at a cutoff of 1014, 0.012% at 1022 | FAIL |
| stuck_0, stuck_1 | raw tied to 0, to 1 | FAIL exactly at sample RCT_CUTOFF |
| biased_apt | 1 but for every n-th sample, n = ceil(1024 / (1024 - APT_CUTOFF)), so that a window holds at least APT_CUTOFF alike in runs of n - 1 (every 103rd at 1014: 1015 alike, runs of 102; every 512th at 1022: 1022 alike, runs of 511): only the APT can catch it; where n - 1 reaches the RCT cutoff no such stream exists, and the bench counts a failed check | FAIL exactly where the APT fires, the RCT silent |

Checks, each counted once a stream (the sum is `failures`):
- after every sample, FAIL equals a plain reference of the two tests (SP 800-90B 4.4.1, 4.4.2) run
  on the samples the health test took, with the bench's own cutoffs: FAIL rises at exactly the
  sample where the reference fires, no earlier, no later;
- FAIL is low before the first possible failure (sample min(RCT cutoff, APT cutoff));
- DONE is low before sample 1024 and high from it;
- no x or z at FAIL or DONE after any sample;
- the stream's outcome (above), and that its window was finished.
Four more checks, once: the generated RCT_CUTOFF and APT_CUTOFF equal the bench's own, which it
computes from the generated claim HT_H_CLAIM (RCT 1 + ceil(20/H); APT by the binomial's upper tail
in logs); the window is 1024; K is within 20..2000. A fifth: the biased_apt stream's runs are
shorter than the RCT cutoff.

The two biased streams were first built as half the APT's allowance (duty (1024 - APT_CUTOFF) /
2048) and one rare value fewer than it a window. That served a cutoff far inside the window (1001),
but at the drawn ring's 1022 the biased ring showed 3 ones in its first window, one more than the
APT lets through, and the APT-only stream had one 0 a window, so the RCT fired first
(doc/notes/health_claim.md, section 3).

The model's first sample is its reset value (raw 0 while RST is high): the health test's first
sample at clock K sees it, and the model steps at the same edge (in the circuit that sample would
be the ring sampled at clock K - 1, already running). So the stopped ring's samples are 0 then 1,
1, ..., and its RCT fires at RCT_CUTOFF + 1; the reference follows the samples as taken. For the
same reason the biased ring is biased towards 0: the first sample opens the APT's first window as
its reference, and a ring biased towards 1 would open it with its rare value (with the figures of
doc/notes/health_claim.md, section 2, such a ring at duty 99.5% passed the start-up window).

## Reset test (`tb/health_reset_tb.sv`)

The generated `health_test` and a small one (K 1, RCT cutoff 5, window 16, APT cutoff 13, so that
its windows and failures are reached). CLK, RST and RAW start unknown; eight clocks with RST and RAW
at random among 0, 1 and x; RST rises between clock edges with RAW unknown and is held for six
clocks with RAW at random among 0, 1 and x; it falls between edges; then 4K + 64 clocks with RAW at
random 0 or 1; RST again in mid-window with RAW unknown for three clocks; then 2K + 64 clocks.
FAIL and DONE of both tests are looked at 1 ns after each RST edge and at every falling CLK edge
from the first reset on. `reset_unknowns` counts each x or z seen, and while RST is high each
value other than 0.

## Figures

| figure | meaning |
|---|---|
| `health.failures` | failed checks of the self-checking bench (row health_bench, 0) |
| `health.reset_unknowns` | x or z (or non-reset values during reset) at FAIL and DONE (row health_reset, 0) |

Run time: 35 s for both benches at K = 1536 (`signoff sim signoff/entropy.toml health --corner
tt`, about 30 s of it the self-checking bench), against the architecture's 2 minutes; it grows with
K (K x 1024 clocks). That run gave failures = 0 and reset_unknowns = 0 with `model/str_model.sv` of
commit 239df3e (the model bench's first commit) in a copy of this tree; a tree without
`model/str_model.sv` fails the bench (missing file).

## Planted fault

`tests/faults/rct_cutoff_compare.patch` (a `[[fault]]` on spec:health_bench): the RCT compares its
stored run, which does not count the new sample yet, with `>` in place of `run + 1 >=`, so a run
fails two samples late. Caught by the exact-sample checks of stuck_0, stuck_1 and stopped_ring
(failures = 5); `signoff run` of a configuration holding only this bench and fault, in
the same copy with the model of 239df3e, passed its faults check (71 s).
