# Health test: the claim cannot reach 0.2 bits a test sample with the measured bias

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
figures above, where the slow range at ss_cold needs sigma_acc sqrt(K) of about a quarter of a
T/26 slot. The cutoffs follow the lower claim: RCT_CUTOFF 251, APT_CUTOFF 1001 of 1024. The health
test then needs 251 equal samples (251 x 1536 clocks, 3.9 ms) to catch a stuck bit and catches
with the APT only a bias beyond about 98% (1001 of 1024 alike in a window); the health bench's 99% stream is
caught by the RCT at sample 656, and a 63-in-64 stream by the APT at sample 1016 (health bench,
`signoff sim signoff/entropy.toml health --corner tt`, with the model of 239df3e).
`rtl/health_params.svh` is to be written again from a whole run once the model bench prints its
rows and the duty rows move.
