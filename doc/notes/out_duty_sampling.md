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

**Cause: the flops' capture in the whole circuit, not the ring or the spread of the samples.**
Run K's top and top_slow waveforms (the decks' linearized output, 50 ps a point: P0-P12, the
sampler's internal clock CKD, Q0-Q12 and OUT) were read back at every corner by a one-off script
outside the project: for each of the 200 rising CKD crossings, the 13 phases' levels at a trial
instant before it (linear between points) against the flops' Q 3 ns later.

- The phases' own parity at the clock edges is the ring's: 32.5-51.5% (fast) and 14.0-45.0%
  (slow) at the CKD crossings, within 2.7 points of the ring bench's time average, and 51.5% at
  ss_hot. So the spread of the samples (the table's unsampled part) does not move the duty; the
  29% gap at ss_hot averages out.
- The flops follow the phases best at an instant 85-210 ps before CKD's crossing (the capture
  inside the flop comes after a later clock node), where 98.4-99.6% of the 2,600 bits agree. The
  1-2% that differ are bits whose phase had an edge close to that instant, and nearly all of them
  flip the parity to 1: in the evenly spaced mode the count of high phases alternates between two
  values, so every rising edge takes the parity one way and every falling edge the other, and a
  flop that resolves a near edge towards 1 sees rising edges early and falling edges late.
- As a capture offset, OUT - parity = -13 delta / T gives delta of about -21 ps (fast, tt),
  -20 (ss_cold), -47 (ss_hot), -19 (ff_cold) and -25, -24, -31, -15 ps in the slow range
  (parity averaged over +-T/26 around the best instant), against the sampler bench's -4.49, +2.39,
  +1.38 and -3.84 ps at the same corners (`sampler_delta_*`, run K). The sampler bench, one tg_dff
  behind its own c_stage with an ideal clock, does not give the flops' offset in the whole
  circuit, whose clock comes through the clock buffer to 13 flops with the XOR tree behind them.

**Not yet done.** Finding which difference between the two benches sets the larger offset (the
buffered clock's edge, the flops' loads, the supply at the clock edge), so that the sampler bench
reproduces it and the flop can be sized against it; the bias budget's capture-offset rows are met
on the sampler bench and say nothing of this. The bench's definition (200 cycles) is the
specification's and stays.
