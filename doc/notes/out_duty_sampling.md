# The sampled OUT duty against the ring's parity duty

**Failure.** In the whole CI run at 14640fd (README, run K) out_duty_fast is 73% at ss_hot, where
the ring's own parity duty is 51.9%, and out_duty_slow misses at ff_cold (25%) and tt (39.5%).

**What the run shows.** OUT duty (top and top_slow benches: 200 samples, from the ring frequency
that the same benches print) beside the ring bench's parity duty, and where the 200 sampling
instants fall in the ring's period (the largest part of the period with no sample, from
frac(k x 10 ns / T), k = 0..199):

| range | corner | ring in the top bench | clock / ring period | largest unsampled part | OUT duty | ring parity duty | difference |
|---|---|---|---|---|---|---|---|
| fast | tt | 547.95 MHz | 5.480 | 0.7% | 58.0% | 43.4% | +14.6 |
| fast | ss_cold | 437.31 MHz | 4.373 | 1.4% | 53.0% | 41.8% | +11.2 |
| fast | ss_hot | 350.10 MHz | 3.501 | 29.3% | 73.0% | 51.9% | +21.1 |
| fast | ff_cold | 814.03 MHz | 8.140 | 1.0% | 51.5% | 31.9% | +19.6 |
| slow | tt | 301.40 MHz | 3.014 | 0.9% | 39.5% | 30.0% | +9.5 |
| slow | ss_cold | 242.72 MHz | 2.427 | 1.0% | 52.5% | 44.8% | +7.7 |
| slow | ss_hot | 198.62 MHz | 1.986 | 0.8% | 45.5% | 38.0% | +7.5 |
| slow | ff_cold | 440.95 MHz | 4.409 | 0.8% | 25.0% | 16.7% | +8.3 |

**Cause, as far as it is known.** Two effects. (1) At every corner and in both ranges OUT is 7.5
to 21 points above the ring's parity duty; the capture offset's first-order share, 13 delta / T,
is at most 4.1 points (fast range at ff_cold, delta -3.84 ps), so most of the difference is not
the flops' offset. Not yet found: whether the ring in the top bench (its phases loaded by the
sampler bank, the XOR tree behind the flops) alternates unlike the ring bench's, or whether the
sampled parity of 200 bits differs from the time average of the ring's parity for another reason.
(2) At ss_hot in the fast range the clock period is 3.501 ring periods, so successive samples
step by half a period and drift by only 0.2% of it a pair: the 200 samples cover two windows of
about 21% of the period each and leave 29% of it unsampled, and the duty of 200 bits then weighs
a narrow part of the parity wave. In a noiseless bench nothing spreads them; the ring's jitter
(240 fs a clock at ss_hot, model bench) does not either within 200 cycles.

**Not yet done.** The ring's high and low times inside the top bench beside the ring bench's, at
one corner, to tell effect (1) apart; the bench's definition (200 cycles) is the specification's
and stays.
