# Lock under mismatch on the schematic: the phases' high/low balance has too little margin

**Failure.** The specification runs the lock rows on the schematic ring (spice/str_ring.sp with its
estimated wire loads, the xschem c_stage). A set of 40 fixed-seed mismatch draws of that ring,
not this project's seeds (loaded by its sampler bank; ss, 1.62 V, -40 C; RST and RANGE through
50 ohm with 100 ps edges; 65 ns at a 20 ps step), held two rings that never locked in the slow
range. Both kept their 4 tokens, but P12 settled into a steady alternation, 1,435 ps high and
1,832 ps low (spread 12.1% against 10%) in one and 1,470 ps and 1,826 ps (10.8%) in the other,
steady to 150 ns at a 10 ps step, so the last interval more than 10% off the mean was at the end
of the run. Both fail in the same way on the ring bench's load (5 fF on each flop output, RANGE
flipped 10 ns after release, 95 ns). At ss_hot the first fails too (spread 13.6-14.8%); the second
locks there, with a spread of 9.8%.

**What this project's runs show.** The lock bench (doc/benches/lock.md) on the circuit of 304433a,
`signoff sim signoff/entropy.toml lock --corner C --samples 20`, schematic (the whole run M of the
README repeats every figure; sigma is signoff's, over the 20 samples):

| corner | range | samples that lock | worst lock (ns) | worst spread | hilo = (high - low) / period over the 20 samples: mean, sigma |
|---|---|---|---|---|---|
| ss_cold | slow | 20 of 20 | 3.59 | 5.10% (sample 12) | -1.08%, 2.46% |
| ss_hot | slow | 20 of 20 | 15.69 | 4.86% (sample 6) | -1.89%, 1.97% |
| ss_cold | fast | 20 of 20 | 0 | 7.39% (sample 6) | -0.95%, 2.29% |
| ss_hot | fast | 20 of 20 | 0 | 5.43% (sample 6) | +0.25%, 1.92% |

(Without mismatch the slow spread is 1.37% at ss_cold and 2.17% at ss_hot, `--samples 0`.) Seeds 21 to 300 of the same deck at ss_cold (the lock
bench's deck with its seed line changed, at TMAX 40 ps to 75 ns; a one-off screen outside the
project) gave the slow range's high - low a mean of -46 ps and a sigma of 73 ps over 280 rings, and
no ring above 10%: the worst was seed 117 at 8.77% (8.98% with the lock bench's own step and
length, 7.54% at ss_hot). The row holds on these 20 samples; the margin does not. A ring fails
where |high - low| reaches 10% of its period (327 ps at ss_cold), 3.9 sigma from the mean (the
fast range's margin is much the same, 4.0 sigma at ss_cold).

**Sigma gives no failure rate.** In the slow range the distribution of (high - low) / period has a
longer tail toward short high times than a normal one. Over the 13 phases of the 40 draws of the
Failure paragraph (520 values), (high - low) / period has a mean of -1.46% and a sigma of 2.34%;
five values lie below -8% and two below -10%, where a normal curve of that mean and sigma puts 1.4
and 0.07. In the 280-seed screen the worst ring (8.77%) lies at least 3.3 sigma from the mean,
which a normal tail gives at most once in 2,000 rings. So the 3.9 sigma above measures the margin
and gives no share of rings that never lock. The fast range's tail has not been counted; its 4.0
sigma is no failure rate either.

**Cause: device thresholds against slow edges.** The kit's mismatch model varies each device's
threshold alone (delvto, with sigma A/sqrt(W L) and, for the standard nfet, a factor that grows
for short and narrow devices). A one-off sensitivity run outside the project shifted one device of
stage 6 at a time by one sigma of its threshold (a DC source in series with its gate), on the slow
ring loaded by its sampler bank as in the lock deck, nominal ss_cold, 75 ns at TMAX 20 ps, and read
the high - low of all 13 phases from release + 30 ns. By the ring's symmetry the sum of the squared
changes over the phases is that device's share of any one phase's variance; the sum over the
devices, 75.5 ps, agrees with the 20 samples' 80 ps (at ss_hot, where the 75 ns run leaves the
nominal ring less settled, the sum overstates the samples' sigma by about a third; the shares are
given).

| device (committed sizes) | threshold sigma | share of the slow range's variance, ss_cold | ss_hot | fast range, ss_cold |
|---|---|---|---|---|
| MP2, X -> QB pfet (low-Vt, 0.67 / 0.35) | 22.5 mV | 42.7% | 42.6% | 11.5% |
| MNR, RB nfet of the pull-down stack (0.96 / 0.15) | 21.2 mV | 14.6% | 15.1% | 7.3% |
| MTN2, the QB capacitor's switch nfet (0.84 / 0.15) | 24.3 mV | 11.8% | 3.7% | 0 |
| MPR, RB pfet of the pull-up stack (1.92 / 0.35) | 13.3 mV | 8.6% | 4.6% | 3.2% |
| MNO, output nfet (0.66 / 0.15) | 31.6 mV | 6.9% | 6.8% | 56.8% |
| MP3, MN3, MN2 (the rest of the reverse inverters) | 22.5, 9.4, 9.4 mV | 12.2% | 25.5% | 5.1% |
| all others | | 3.2% | 1.7% | 16.1% (MPO 11.8%) |

In the slow range QB carries its MOS capacitor behind a transmission gate and rises and falls
slowly; a slow edge turns the threshold of whatever device drives or receives it into time: MP2's
drive, the switch's conductance, and the RB inputs' thresholds (MNR, MPR) of the stage before. In
the fast range the output nfet MNO, the shortest and narrowest nfet, holds more than half. (The
linear sum gives 1.46% of the period for the fast range at ss_cold against the samples' 2.29%;
for the slow range 2.31% against 2.46%.)

**Not fixed yet.** The cure that works on the schematic is a QB that moves fast in the slow range:
a wider X -> QB inverter with the slow capacitors re-split (MP2 1.34 um and MN2 1.55 um with QB's
capacitor 2.0 x 2.5 um and X's 1.2 x 1.2 cut the slow range's sigma from 2.31% to 1.33% of the
period in the same linear sum). It costs 5 to 10% of the ring's energy a period, and the power row
stands at 2.85 of its 3 mW; on the drawn stage every variant tried moved the slow slope to
0.43-0.64 (row 0.1-0.6) or the stage's rise/fall, and with it the fast parity duty that holds at
tt, ss_cold and ss_hot now. Attempts 7 to 10 are in doc/attempts/lock_slow.md; the circuit is
unchanged. The rows lock_slow_margin and lock_fast_margin (signoff/entropy.toml) hold the margin
on the lock bench's 20 samples and stand on signoff/pending until it is mended.
