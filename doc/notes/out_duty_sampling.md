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

**Cause: the flop's capture depends on the level it held from the clock before.** A 250-ns run of
run K's top deck at ss_hot (the same deck and extracted cells, 5 ps steps, every flop's D, DN,
DNN, MB, M, CKB, CKP and S saved; a one-off run outside the project) gives the capture instant of
each near-edge bit from its own waveforms: a falling D is captured when its 50% crossing comes
217 ps or more before CKD's, as in the sampler bench (211 ps); a rising D is captured up to 161 ps
before CKD's crossing, 50 ps later than the sampler bench's 212 ps. The clock edges inside the
flops (CKB falls 90-104 ps, CKP rises 150-168 ps after CKD) and the D path's delays (D to DN 131-142
ps, DN to DNN 61-72 ps, DNN to MB 46-75 ps) are the sampler bench's within a few ps, and neither
the whole sampler with its twelve other flops and the XOR tree and buffer behind them (4 ps) nor
the edge shape of the phase (the times from its 50% point to its 10-60% levels within 7 ps of the bench's; the D inverter switches near the middle) moves the bench's
balance points. What differs is the flop's state: the sampler bench always loaded the phase's
old level at the clock before, while in the ring a flop often holds the new one. Loading the new
level first moves the bench's balance points by +49.3 ps (rising) and +17.5 ps (falling) at
ss_hot, and reproduces the whole circuit: the worst pairing of a rising and a falling balance
point over the two held levels is -47.9 ps, against the -47 ps that the read-back of run K gave.
Two parts of the flop carry the old level into the capture: the slave, whose node S is connected
to the master's M when the slave's TG opens while a near-edge master is still resolving, and the
master keeper's inner nodes MKP and MKN, which float while CLK is low and are charged by the
level held before; when the keeper closes they share that charge with MB.

**Fix in the bench, not yet in the flop.** The sampler bench now bisects each polarity twice, once
with the old level held and once with the new (doc/benches/sampler.md), and its `delta_ps` is the
worst pairing; the rows sampler_delta_* judge that figure, and miss (signoff/pending). Flop
variants that cut the held level's part are in doc/attempts/sampler_delta.md (T1 to T3): a buffer
between M and the slave halves the rising shift (49 to 27 ps at ss_hot), and moving the keeper's
clocked devices to the rails cuts it to 12 ps but opens a -34 ps offset of its own; none is yet
within the budget, so the committed flop is unchanged. The bench's definition (200 cycles) is the
specification's and stays.
