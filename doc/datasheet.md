# temporing-entropy: datasheet

Entropy source for the hardware security module of an automotive gateway chip, on SKY130, 1.8 V
devices only. A 13-stage self-timed ring of Muller C-elements runs in the Charlie effect's evenly
spaced mode; the chip clock samples its 13 phases, and the parity of the samples is the raw bit,
one a clock (100 Mb/s at 100 MHz). A start-up health test (repetition count and adaptive
proportion, SP 800-90B sections 4.4.1 and 4.4.2) checks one raw bit every K clocks.

**Where each figure comes from.** Every figure below names its run and its source:
*schematic* (kit devices with junction areas and estimated wire loads, `signoff/entropy.toml`),
*extracted* (the drawn ring, capacitance-only extraction, `signoff/str_ring.toml`) or *model*
(model/str_model.sv in Icarus, with parameters from a stage simulation at the same corner).
"Run A" is the whole CI run (`HOME=$(mktemp -d) CI=true bash .ci/run`) on a clean clone at
commit a102a13, and "run C" the whole CI run at db2ab5c, which gave the same figure for every ring,
top, stage, sampler and ripple row; "run M" is `signoff sim signoff/entropy.toml model --corner C
--samples 0` at commit 33d963a, one run a corner, whose figures run C repeats; "run H" is
`signoff sim signoff/entropy.toml health --corner tt` at 14f7771, whose figures run C repeats, and
"run F" the flow bench in run C. Corners: tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C),
ss_hot (ss, 1.62 V, 125 C), ff_cold (ff, 1.98 V, -40 C).

## Pins of trng_top

| pin | dir | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V; -40 to 125 C |
| RST | in | active high, asynchronous; holds every stage at its preset; at least 5 ns wide; needed after power-up (without it the ring may hold any even token count, 0 included) |
| RANGE | in | 1 = fast range (6 tokens), 0 = slow range (4 tokens); held in a latch that is transparent while RST is high |
| CLK | in | sampling clock, 100 MHz (benches: 100 ps edges through 50 ohm) |
| OUT | out | parity of the 13 phases sampled at the last CLK rising edge, into 2 pF |

Health test `health_test` (rtl/health_test.sv, synchronous to CLK): `clk`, `rst` (active high,
asynchronous), `raw` (OUT), `fail` (sticky until rst), `done` (sticky: the start-up window is over).

## Timing

| parameter | value | notes |
|---|---|---|
| RST pulse width | >= 5 ns | |
| RANGE set-up to RST falling | >= 2 ns | the latch closes as RST falls |
| RANGE hold after RST falling | >= 2 ns | RANGE is ignored while RST is low |
| OUT valid after CLK rising | <= 3 ns, within 10% of a rail | settle row: worst 0.0062% of VDD at 3 ns (ss_hot, run A, schematic) |
| Lock into the evenly spaced mode | see below | from RST falling |
| Health test: start-up window | 1024 test samples = 1024 K clocks | DONE rises at its end |

## The ring in both ranges (run A, ring bench, schematic)

From 30 ns after release; period = 2 x the mean interval of P12; spread = largest deviation of an
interval from the mean, over the mean; lock = end of the last interval more than 10% off the mean.

| corner | fast freq (MHz) | fast period (ps) | slow period (ps) | period ratio | spread fast | spread slow | lock fast / slow (ns) |
|---|---|---|---|---|---|---|---|
| tt | 900 | 1,111 | 1,891 | 1.703 | 2.10% | 3.35% | 0 / 0 |
| ss_cold | 560 | 1,786 | 2,859 | 1.601 | 2.99% | 7.96% | 2.2 / 6.1 |
| ss_hot | 570 | 1,755 | 2,818 | 1.606 | 5.86% | 5.79% | 0 / 0 |
| ff_cold | 1,305 | 766 | 1,360 | 1.774 | 0.53% | 4.86% | 0 / 0 |
| limit | >= 300 (worst corner) | | | >= 1.2 | <= 10% | <= 10% | <= 30 |

![Phases after release](phases.png)

![Period and spread over the corners](corners.png)

**Mismatch yield of the lock rows** (run A, ring bench, 20 fixed-seed mismatch samples at each of
ss_cold and ss_hot, schematic): fast range 40 of 40 samples lock within 5.86 ns (limit 30 ns);
slow range 37 of 40 lock within 6.3 ns, and three (ss_cold samples 9 and 17, ss_hot sample 3)
never reach 10% of their mean within the run (68-69 ns): lock_slow is **not met**
(doc/attempts/lock_slow.md).

**The drawn ring** (extracted, capacitance only; `signoff sim signoff/str_ring.toml ring --corner C`
with the dense stage of layout/stagecell.tcl, one run a corner, and the same figures in run C):
fast range 571 MHz with 3.48%
spread at tt, 815 MHz and 2.38% at ff_cold, 385 MHz and 4.24% at ss_hot, 359 MHz and 3.53% at
ss_cold (the last from that run's fast-range data alone: the bench's slow ring gives only 18-19
intervals by the end of its run, so the row has no figure there and stays open). The drawn ring
runs at about 60% of its schematic's speed (P carries 7-9 fF of wiring against the 3 fF
estimated), so the product figures above are still the schematic's
(doc/attempts/spread_fast_extracted.md).

## Power (run A, top bench, fast range, schematic)

| corner | supply power | ring frequency |
|---|---|---|
| tt | 2.59 mW (limit 3 mW; budget 2.7 mW) | 899 MHz |
| ss_cold | 1.44 mW | 559 MHz |
| ss_hot | 1.64 mW | 570 MHz |
| ff_cold | 4.32 mW | 1,299 MHz |

## The raw bit (run A, schematic)

Sampled duty of OUT (share of 200 sampled bits that are 1; top and top_slow benches) and the
ring's own parity duty (share of time the parity of the 13 phases is 1, ring bench):

| corner | OUT duty fast | OUT duty slow | ring parity duty fast | ring parity duty slow | capture offset delta | flop tau |
|---|---|---|---|---|---|---|
| tt | 56.0% | 77.0% | 36.6% | 71.2% | +0.18 ps | 34.0 ps |
| ss_cold | 80.5% | 89.5% | 69.0% | 99.9% | +6.62 ps | 51.9 ps |
| ss_hot | 15.5% | 15.5% | 12.7% | 12.4% | +13.96 ps | 61.6 ps |
| ff_cold | 80.0% | 88.5% | 53.3% | 81.6% | -1.29 ps | 21.1 ps |
| target | 35-65% (40-60% tt) | 35-65% (40-60% tt) | 40-60% | 40-60% | a corner's budget | <= 100 ps |

The raw bit is biased at every corner but tt in the fast range: the stage's rise/fall difference
drifts with temperature and the Charlie slope amplifies it (doc/attempts/parity_duty.md). The
bias bounds the min-entropy of a raw bit by -log2 max(p, 1 - p): 0.16 bits at 89.5%
(slow range, ss_cold). The health test's claim carries it (below). Whole-circuit function:
0 errors in 200 cycles of each range at every corner; closest approach of a phase edge to the
flops' clock 0.005-0.41 ps.

## The ring's model (run M; model/str_model.sv in Icarus, stage and ring on the schematic)

The model's parameters come from one c_stage driven at the ring's cadence and loaded as in the
ring (doc/benches/model.md, step a2), the capture offset from one flop behind its own stage; the
ring itself is simulated beside it for the comparison. Periods in ps.

| corner | Dff | Drr fast / slow | Dch fast / slow | rise/fall fast / slow | delta | ring period fast / slow | model period fast / slow | error fast / slow (limit 5%) |
|---|---|---|---|---|---|---|---|---|
| tt | 228.6 | 286.2 / 634.5 | 22.2 / 43.1 | +16.4 / -15.6 | +0.18 | 1,110.5 / 1,892.8 | 1,126.2 / 1,924.8 | 1.41% / 1.69% |
| ss_cold | 369.2 | 465.6 / 930.7 | 16.6 / 55.9 | -62.7 / -71.1 | +6.62 | 1,786.5 / 2,851.4 | 1,783.0 / 2,876.2 | 0.19% / 0.87% |
| ss_hot | 342.6 | 440.3 / 849.3 | 35.3 / 65.3 | +83.9 / +15.5 | +13.96 | 1,753.8 / 2,814.9 | 1,762.0 / 2,721.3 | 0.47% / 3.33% |
| ff_cold | 160.5 | 194.5 / 457.0 | 14.5 / 29.8 | -6.1 / -29.9 | -1.29 | 766.4 / 1,359.7 | 769.7 / 1,378.7 | 0.43% / 1.39% |

model_fast and model_slow are met at every corner **on the schematic**: `signoff/entropy.toml`
still simulates the ring's schematic, so the model is compared with the schematic ring, not the
extracted one that the specification names. The model bench also ran once at tt with the extracted
c_stage in place of its schematic (a scratch configuration with its layout key, outside CI; the
ring's stage-to-stage wiring not extracted): errors 0.50% fast and 1.23% slow.

**Jitter and min-entropy (estimates: ngspice devices are silent in transient).** One stage at its
switching threshold with its keeper loop opened at DC (its noise kept), thermal noise referred to
the input and integrated to the unity-gain frequency, over the slew of Q at 50%; flicker noise is
not credited. The phase walk sigma_acc is the event model's common phase over one clock with that
jitter on every firing; min-entropy per raw bit from sigma_acc, the period and the ring's duty
(measure/entropy.tcl, doc/benches/health.md).

| corner | sigma_stage (fs) | sigma_acc fast / slow (fs a clock) | H per raw bit fast / slow (bits) |
|---|---|---|---|
| tt | 86 | 199 / 135 | 0.0054 / 0.0021 |
| ss_cold | 123 | 259 / 226 | 0.0043 / 0.0024 |
| ss_hot | 155 | 317 / 263 | 0.0054 / 0.0028 |
| ff_cold | 55 | 154 / 104 | 0.0060 / 0.0023 |

The raw bit (OUT, 100 Mb/s) carries about 0.002 bits of min-entropy per bit by this estimate
(the least, 0.0021, slow range at tt): it is a raw source for a conditioner, and the health test
checks one bit in K.

## Health test (rtl/health_test.sv)

| figure | value | source |
|---|---|---|
| decimation K | 2,000 clocks a test sample (one every 20 us at 100 MHz) | rtl/health_params.svh, written by measure/claim.tcl from run M and run A's OUT duty |
| claim H | 0.0495 bits a test sample (least over the four corners and both ranges of the model's estimate, halved: slow range at tt); the aim of 0.2 bits is **not met** at any K up to 2,000 | the same; doc/notes/health_claim.md |
| bias cap | 0.160 bits (OUT at 89.5%, slow range at ss_cold) | run A |
| RCT cutoff | 406 equal samples (SP 800-90B 4.4.1, alpha 2^-20) | |
| APT cutoff | 1,014 of a window of 1,024 (SP 800-90B 4.4.2, alpha 2^-20) | |
| start-up window | 1,024 test samples, 2,048,000 clocks (20.5 ms at 100 MHz); DONE rises at its end | |
| stuck bit caught after | 406 test samples (8.1 ms) | run H |
| self-checking bench | 0 failed checks: streams at tt's and ss_cold's parameters in both ranges pass; stuck, stopped and biased streams fail at the sample where the reference tests fire | run H (model) |
| reset test (Icarus) | 0 unknown outputs after reset | run H |

The claim covers the four corners at nominal devices; mismatch samples are not in it (on the
pending list).

**Implementation** (run F: the kit's stock OpenROAD flow, sky130hd, 10 ns clock, CORNERS slow
fast, 5% derate; figures of the flow's routed layout, K = 2,000): 0 routing violations; worst slack
0.288 ns at the slow corner (ss, 1.60 V, -40 C) and 0.129 ns at the fast corner (ff, 1.95 V, -40 C);
272 cells, 2,681 um2 of cells on a 4,519 um2 die.
Constraints: raw arrives 3 ns after CLK; rst is timed as a synchronous release; fail and done
have 3 ns output delay (doc/benches/flow.md).

## Area

| cell | drawn area | source |
|---|---|---|
| c_stage | 140.1 um2 (15.95 x 8.53 um) | `make layout`, str_ring.toml (drawn) |
| str_ring (13 stages, RANGE latch, SLOW buffer, decode) | 2,650 um2 (124.9 x 21.2 um) | `make layout`, str_ring.toml (drawn); stretch row ring_area, goal 2,500 um2, not met |

![Layout of str_ring](layout.png)

The sampler, XOR tree and buffer are not drawn yet.

## Stretch rows (printed only)

| row | figure | source |
|---|---|---|
| ripple | spread ratio against a five-stage inverter ring under 50 mVpp, 20 MHz ripple: 0.936 tt, 1.089 ss_cold, 1.015 ss_hot, 0.896 ff_cold (goal < 1) | run A, schematic |
| ring_area | 2,650 um2 (goal 2,500) | drawn layout |
| jitter_stage | 55-155 fs a stage (an estimate; table above) | run M, schematic |
| min_entropy | 0.0021-0.0028 bits per raw bit, the lesser range at each corner (an estimate) | run M, model |

## Open items

Printed by CI from `signoff/pending`; each stands with its best figure and the attempts
recorded in doc/attempts/:
- lock_slow: 3 of 40 mismatch samples never lock in the slow range (schematic).
- The raw bit's bias: OUT duty 15.5-80.5% (fast) and 15.5-89.5% (slow) over the corners, against
  35-65% (own rows out_duty_*, parity_duty_*); the capture offset at ss_hot, +14.0 ps against 9 ps.
- The drawn ring: spread_fast on the extracted ring has no figure at ss_cold (met at the other three
  corners), so the ring rows and the model rows are judged on the schematic.
- The health test's claim: 0.0495 bits a test sample at K = 2,000, short of the aim of 0.2; no
  mismatch samples in it.
- The sampler's capture offset at the crossing ff, 1.62 V, 125 C (+8.9 ps against 6.5 ps;
  doc/crossings.md).
