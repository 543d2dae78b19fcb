# Health test: the claim falls short of 0.2 bits a test sample

## 1. The measured bias bounds the claim

Figures from `tclsh measure/claim.tcl` on the sampled OUT duty rows of the whole run of
`signoff/entropy.toml` at a102a13 (top and top_slow benches, schematic) and the made-up model rows
of `tests/cases/claim_model_rows.csv` (sigma_acc 330-780 fs; the model bench has not run yet).

**Failure.** The architecture aims K at a claim of 0.2 bits a test sample (RCT 101, APT 941 of
1024). No K in 20..2000 reaches it: the claim at K = 2000 is 0.080 bits, and it could never pass
0.080 at any K.

**Cause.** The estimate of each corner, hmin(sigma_acc sqrt(K), T, duty) / 2, tends to half that
corner's bias cap -log2 max(p, 1 - p) as K grows, whatever the jitter. The sampled OUT duty is
89.5% in the slow range at ss_cold (cap 0.160 bits) and 88.5% at ff_cold (cap 0.176); the fast
range is 80.5% at ss_cold and 15.5% at ss_hot (caps 0.313 and 0.243). So the claim is bounded by
0.080 bits, by the bias that the open rows out_duty_fast and out_duty_slow (and parity_duty_*)
record, not by the jitter. A duty within the bias budget's 35-65% at every corner would bound it
at 0.31 bits, and 0.2 would be in reach.

**Fix (in the claim, not the circuit).** Where the bias keeps the claim below 0.2, K is the least
that brings the jitter part (hmin at duty 0.5, halved) up to min(0.2, bias cap): K = 1536 for the
figures above, where the slow range at ss_cold needs sigma_acc sqrt(K) of about a quarter of a T/26
slot. The cutoffs follow the lower claim: RCT_CUTOFF 251, APT_CUTOFF 1001 of 1024. The health test
then needs 251 equal samples (251 x 1536 clocks, 3.9 ms) to catch a stuck bit and catches with the
APT only a bias beyond about 98% (1001 of 1024 alike in a window); the health bench's biased ring
(duty 1.1%) is caught by the APT at sample 1011, and its APT-only stream (every 47th sample differs)
at sample 1022 (`signoff sim signoff/entropy.toml health --corner tt` in a copy of this tree with
the model of 239df3e). `rtl/health_params.svh` is to be written again from a whole run once the
model bench prints its rows and the duty rows move.

## 2. The model's jitter needs K of 10^4 or more

Figures from the model bench's own rows printed by `signoff sim signoff/entropy.toml model
--corner C` in the model bench's tree near e26d4c3 (schematic; not a whole run): sigma_acc 199 and
135 fs at tt (fast, slow; periods 1110.5 and 1892.8 ps), 259 and 226 fs at ss_cold, 317 and 263 fs
at ss_hot, 154 and 104 fs at ff_cold, with the duty rows of the whole run at a102a13.

**Failure.** No K up to 2000 brings the jitter part to min(0.2, cap) = 0.160 bits: at K = 2000 it
is 0.0495 bits in the slow range at tt (sigma_acc sqrt(K) = 6.0 ps against a T/26 slot of 72.8 ps).
The slow range needs K of about 18,600 (tt), 15,300 (ss_cold), 11,500 (ss_hot) and 16,900
(ff_cold) to reach 0.16 bits, and about 27,000 at tt to reach 0.2 with an unbiased bit; the fast
range about 3,000-4,400.

**Cause.** sigma_acc of 100-320 fs a clock is at the low end of the architecture's estimate
(sigma_acc / Dphi of 0.004-0.04; here 0.0019 in the slow range at tt), and the slow range's longer
slots need the most decimation.

**What the script does.** K = 2000 and the claim it gives, printed as `aim unmet`: 0.0495 bits,
RCT_CUTOFF 406, APT_CUTOFF 1014 of 1024. The cutoffs still hold the 2^-20 false-alarm rate for
that claim; the test is slower (406 samples x 2000 clocks, 8.1 ms, to catch a stuck bit) and its
APT catches only a bias beyond about 99%. With these figures generated into a scratch copy, the
health bench gave failures = 0 and reset_unknowns = 0 in 48 s (K = 2000). The committed
`rtl/health_params.svh` now holds these figures, from the model bench at 33d963a. A K above 2000 would meet the
aim at the cost of a start-up window of 1024 K clocks (0.19 s at K = 18,600) and a health bench
that grows in proportion (about 7 minutes in Icarus).

## 3. The drawn ring's claim: the bench's biased streams stop failing

Figures from `tclsh measure/claim.tcl` on the model bench at the four corners (`signoff sim
signoff/entropy.toml model --corner C --samples 0`), its 20 mismatch samples at tt (`model --corner
tt --samples 20`, read by `measure/samples.tcl`) and the top and top_slow benches at the four
corners, all at 38f2e25 on the extracted c_stage and str_ring (the nominal model runs on the tree of
62f6a2c, the same figures).

| input | claim (bits a test sample) | worst entry | RCT cutoff | APT cutoff of 1024 |
|---|---|---|---|---|
| the four corners, nominal devices | 0.0333 | slow range at ss_cold | 601 | 1020 |
| the same and 20 mismatch samples at tt | 0.0290 | slow range at tt sample 5 (sigma_acc 109.9 fs against 145.1 fs nominal) | 690 | 1022 |

K stays 2,000 (the limit rule: no K up to 2,000 brings the jitter part to the bias cap of 0.074
bits, OUT 95% in the slow range at ff_cold).

**Failure.** With the second set written into rtl/health_params.svh and tb/health_corners.svh,
`signoff sim signoff/entropy.toml health` with the bench of af26277 gives health_bench = 2 (reset
test 0): the biased ring (parity 1 for (W - APT cutoff) / 2W = 0.1% of its period) shows 3 ones
in its first window, one more than the 2 that the APT cutoff of 1022 lets through, and neither
test fires; the stream that only the APT should catch (0 every APT_EVERY samples) gets one 0 a
window, so its runs of 1023 reach the RCT cutoff first.

**Cause.** At a claim of 0.029 bits the APT fires only when 1022 of 1024 samples are alike (it can
never fire below 0.0195 bits). The bench's two biased streams were built for cutoffs far inside the
window (1001 at the first claim): half the allowed count of the rare value is then 11.5 a window
with a spread of about 3.4, but at an allowance of 2 it is 1 with a spread of 1, and the APT-only
stream's rule, one rare value fewer than the allowance, leaves one a window.

**Fix (in the bench, not the health test).** The two streams are built from the cutoffs
(tb/health_tb.sv, doc/benches/health.md): the biased ring's duty is halved from the APT's
allowance over W until the odds that its 1s in a window exceed the allowance are at most 2^-10
(binomial tail; 0.012% at 1022, 0.24% at 1014); the APT-only stream carries W - APT cutoff rare
values a window, every ceil(W / (W - APT cutoff))-th sample (every 512th at 1022: runs of 511,
below the RCT cutoff of 690), and the bench counts a failed check where no such stream exists.
With the drawn ring's claim written into rtl/health_params.svh and tb/health_corners.svh, the
health bench gives failures = 0 and reset_unknowns = 0 (biased ring caught by the RCT at sample
690, the APT-only stream by the APT at sample 1023); with the schematic's claim (RCT 406, APT 1014)
it gives 0 as well; the planted fault tests/faults/rct_cutoff_compare.patch gives 6 failed checks;
the flow bench gives 0 routing violations and slacks of 0.310 ns (slow) and 0.149 ns (fast) for
the wider RCT counter. Runs: `signoff sim signoff/entropy.toml health` and `... flow` on the tree
of this record.

What the claim means: at 0.029 bits a test sample the APT catches only a window with at most 2
rare values in 1,024, and the RCT a run of 690 equal samples (690 x 2,000 clocks, 13.8 ms): the
start-up test catches a stuck, stopped or nearly stuck ring, not a moderately biased one. A claim
nearer the aim of 0.2 bits needs more jitter a clock or K beyond the architecture's 2,000.

## 4. The revision-3 ring's claim leaves the APT no room

Figures from `tclsh measure/claim.tcl` on the values of the whole CI run at 14640fd (README, run
K): the model bench's sigma_acc and periods and the top and top_slow benches' OUT duty at the four
corners, extracted c_stage and str_ring. The 20 mismatch samples at tt were not run for this claim
(a model run takes 1,000-2,200 CPU-s a sample); with them the claim could only be lower.

**Failure.** The claim is 0.0221 bits a test sample at K = 2,000 (slow range at ss_cold:
sigma_acc 133.9 fs a clock, T 4,118.2 ps, OUT duty 52.5%), RCT_CUTOFF 907, and an APT cutoff of
1,024 of 1,024: the APT can never fire. With these figures written into a scratch copy,
`signoff sim signoff/entropy.toml health` gives health_bench = 2 ("no stream that only the APT
catches: runs of 1024 reach the RCT cutoff 907"); every healthy stream passes and the stuck,
stopped and biased streams are caught by the RCT at sample 907-908.

**Cause.** The jitter part at K = 2,000 is below the 0.0236 bits under which the APT's cutoff
(measure/entropy.tcl, `apt_cutoff`) reaches its window of 1,024. The revision-3 slow range walks 133.9 fs a clock at ss_cold
against 193 fs on the revision-2 ring, over a period of 4,118 ps against 3,967 ps. The bias is no
longer what bounds the claim: the bias cap is 0.415 bits (OUT 25% in the slow range at ff_cold).

**Not fixed.** K beyond the architecture's 2,000, or more jitter a clock. By the same formula
at ss_cold's slow-range figures, K = 3,000 gives 0.0272 bits, an APT cutoff of 1,022 and an RCT
cutoff near 740, the least that leaves the bench a stream only the APT catches (2 rare values a
window, runs of 511); K = 2,500 gives 0.0247 bits and a cutoff of 1,023 (not computed through
measure/claim.tcl, whose K stops at 2,000). Until then the
committed rtl/health_params.svh and tb/health_corners.svh keep the revision-2 ring's claim (0.0290
bits, RCT 690, APT 1,022 of 1,024), on the pending list as health_claim_rev3. Against the
revision-3 estimate of 0.0221 bits those cutoffs raise a false alarm more often than 2^-20: about
2^-15 a sample for the RCT (2^(-0.0221 x 689)) and 2^-15.5 a window for the APT (the binomial tail
of 1,022 alike in 1,024 at p = 2^-0.0221). The estimate is itself halved and credits no flicker
noise. These figures take successive test samples as independent. Where K clocks fall close to a whole number of the parity's periods, successive test samples are correlated, and the RCT then fails healthy start-up windows often. So the committed cutoffs hold neither 2^-20 nor 2^-15 there. A claim worked out again has to cover that case.
