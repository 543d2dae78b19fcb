# temporing-entropy: datasheet

Entropy source for the hardware security module of an automotive gateway chip, on SKY130, 1.8 V
devices only. A 13-stage self-timed ring of Muller C-elements runs in the Charlie effect's evenly
spaced mode; the chip clock samples its 13 phases, and the parity of the samples is the raw bit,
one a clock (100 Mb/s at 100 MHz). A start-up health test (repetition count and adaptive
proportion, SP 800-90B sections 4.4.1 and 4.4.2) checks one raw bit every K clocks.

**Where each figure comes from.** Every figure below names its run and its source:
*extracted* (the drawn c_stage and str_ring, capacitance-only extraction, with the other blocks'
schematics: `signoff/entropy.toml`, where both cells carry their layout keys, and
`signoff/str_ring.toml`), *schematic* (kit devices with junction areas and estimated wire loads,
for the blocks not drawn and for figures of earlier runs, marked so) or *model*
(model/str_model.sv in Icarus, with parameters from a stage simulation at the same corner).
"Run G" is the whole CI run (`HOME=$(mktemp -d) CI=true bash .ci/run`) on a clean clone at
commit 3fe0532, the revision-3 stage (exit 2, 3,558 s; str_ring.toml SIGNOFF PASS, entropy.toml
SIGNOFF FAIL: the model bench's rows had no value and two faults were not counted as caught,
which the pending list of 3ba27cf now holds; README); it gives every figure of the ring, top,
stage, sampler, preset and ripple below that names it. Earlier runs, of the revision-2 stage:
"run D" is the whole CI run on a clean clone at
commit 958ce65 (exit 0, 6,268 s; entropy.toml SIGNOFF OPEN, str_ring.toml SIGNOFF PASS); "run E" the whole CI run at af26277 (exit 0, 6,383 s; the same verdicts), which repeats every figure of run D but the model's; "run A" the whole CI run at a102a13 (schematic ring); "run H" is `signoff sim
signoff/entropy.toml health` and "run F" `signoff sim signoff/entropy.toml flow`, both at
7466369 (the drawn ring's K and cutoffs). Corners: tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C), ss_hot (ss,
1.62 V, 125 C), ff_cold (ff, 1.98 V, -40 C).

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
| OUT valid after CLK rising | <= 3 ns, within 10% of a rail | settle row: worst 0.0097% of VDD at 3 ns (ff_cold, slow range, run G, extracted ring) |
| Lock into the evenly spaced mode | see below | from RST falling |
| Health test: start-up window | 1024 test samples = 1024 K clocks | DONE rises at its end |

## The ring in both ranges (run G, ring bench, extracted)

From 30 ns after release; period = 2 x the mean interval of P12; spread = largest deviation of an
interval from the mean, over the mean; lock = end of the last interval more than 10% off the mean.
The stage is revision 3 (2-high stacks, low-Vt pfets, force devices on N), sized on its extracted
layout (doc/notes/c_stage_rev3_sizing.md).

| corner | fast freq (MHz) | fast period (ps) | slow period (ps) | period ratio | spread fast | spread slow | lock fast / slow (ns) |
|---|---|---|---|---|---|---|---|
| tt | 548.3 | 1,824 | 3,320 | 1.821 | 1.24% | 3.42% | 0 / 3.84 |
| ss_cold | 437.3 | 2,287 | 4,120 | 1.802 | 1.75% | 1.11% | 0 / 4.82 |
| ss_hot | 350.2 | 2,856 | 5,039 | 1.765 | 0.27% | 2.25% | 0 / 5.97 |
| ff_cold | 815.6 | 1,226 | 2,267 | 1.849 | 3.07% | 5.34% | 0 / 0 |
| limit | >= 300 (worst corner) | | | >= 1.2 | <= 10% | <= 10% | <= 30 |

The fast range sits at 548 MHz at tt, inside the 450-550 MHz that the power budget sets, and at
350 MHz at ss_hot (budget: at least 330). The interval with CLK high against CLK low differs by
at most 0.21% in the fast range; in the slow range by 2.47% at tt (0.32% or less at the other
corners), above the architecture's 1% (a printed figure, not a row): the sampler bank's clock
couples into the slower ring.

![Phases after release](phases.png)

![Period and spread over the corners](corners.png)

Both plots are drawn from run G by `make plots RUN=build/signoff/entropy` (plots/*.gp).

**Mismatch yield of the lock rows** (run G, ring bench, 20 fixed-seed mismatch samples at each of
ss_cold and ss_hot, extracted): fast range 40 of 40 samples lock at 0 ns; slow range 40 of 40
lock within 19.3 ns (ss_hot sample 12; limit 30 ns): lock_slow is met (doc/attempts/lock_slow.md).
Over the 40 samples the fast spread is at most 3.82% and the slow spread at most 5.73%.

## Power (run G, top bench, fast range, extracted ring)

| corner | supply power | ring frequency |
|---|---|---|
| tt | 2.85 mW (limit 3 mW: met; the architecture's budget 2.7 mW: missed by 0.15 mW) | 548 MHz |
| ss_cold | 1.78 mW | 437 MHz |
| ss_hot | 1.59 mW | 350 MHz |
| ff_cold | 4.67 mW | 814 MHz |

The ring alone takes 1.99 mW at tt by the stage bench's energy (0.284 pJ a stage and a period,
extracted stage). While RST holds, the ring draws 747 uA at ss_cold (preset bench, run G); a SET
fight (force nfet against an enabled stage's low-Vt pfet stack) 127 uA and a CLR fight (force
pfet against the nfet stack) 244 uA there. The same bench outside CI (`signoff sim signoff/entropy.toml preset
--corner C`, extracted, the design of run G): ring 1,053 uA, SET 191 uA, CLR 333 uA at tt;
1,673 uA, 294 uA and 540 uA at ff_cold (1.98 V).

## The raw bit (run G, extracted ring)

Sampled duty of OUT (share of 200 sampled bits that are 1; top and top_slow benches), the ring's
own parity duty (share of time the parity of the 13 phases is 1, ring bench), and the sampler
bench (one tg_dff, schematic, behind the drawn c_stage):

| corner | OUT duty fast | OUT duty slow | ring parity duty fast | ring parity duty slow | capture offset delta | flop tau |
|---|---|---|---|---|---|---|
| tt | 58.0% | 39.5% | 43.4% | 30.0% | -4.49 ps | 34.0 ps |
| ss_cold | 53.0% | 52.5% | 41.8% | 44.8% | +2.39 ps | 52.0 ps |
| ss_hot | 73.0% | 45.5% | 51.9% | 38.0% | +1.38 ps | 61.6 ps |
| ff_cold | 51.5% | 25.0% | 31.9% | 16.7% | -3.84 ps | 21.1 ps |
| target | 35-65% (40-60% tt) | 35-65% (40-60% tt) | 40-60% | 40-60% | a corner's budget | <= 100 ps |

The revision-3 stage's rise/fall drifts 6 ps from ss_cold to ss_hot (it drifted 176 ps in
revision 2), and the capture offset meets its budget at every corner; the fast range's parity
misses at ff_cold (the ss-to-ff spread of the stage's rise/fall, at the shortest period), the slow
range's wherever its capacitors leave it, and OUT misses at ss_hot (fast) and ff_cold and tt
(slow): doc/attempts/parity_duty.md. The bias bounds the min-entropy of a raw bit by -log2 max(p,
1 - p): 0.42 bits at 25% (slow range, ff_cold). Whole-circuit function: 0 errors in 200 cycles of
each range at every corner; closest approach of a phase edge to the flops' clock 0.05-0.70 ps.

## The ring's model (run E, revision-2 stage; no figures on revision 3)

In run G the model bench stopped at every corner before the model ran: its stage fit at the
ring's cadence is undecided on the revision-3 stage (doc/notes/model_cadence_rev3.md), so
model_fast and model_slow have no value and stay open. The table below is the revision-2 stage's
(run E, extracted), kept for the model's form; it does not describe the committed stage.

| corner | Dff | Drr fast / slow | Dch fast / slow | rise/fall fast / slow | reverse rise/fall fast / slow | delta | ring period fast / slow | model period fast / slow | error fast / slow (limit 5%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 328.1 | 432.2 / 831.4 | 23.9 / 55.9 | +26.0 / -42.2 | +20.0 / -113.7 | -0.51 | 1,653.8 / 2,564.9 | 1,649.7 / 2,565.8 | 0.25% / 0.03% |
| ss_cold | 530.4 | 694.9 / 1,253.2 | 25.5 / 77.6 | -70.5 / -115.6 | -55.8 / -192.6 | +8.25 | 2,645.1 / 3,967.1 | 2,627.4 / 3,908.3 | 0.67% / 1.48% |
| ss_hot | 482.6 | 638.8 / 1,088.5 | 35.2 / 83.0 | +106.4 / +1.8 | +72.7 / -96.5 | +19.03 | 2,491.8 / 3,826.5 | 2,490.8 / 3,750.3 | 0.04% / 1.99% |
| ff_cold | 234.0 | 298.5 / 609.9 | 20.9 / 40.3 | -2.4 / -61.7 | +2.7 / -119.2 | -4.49 | 1,160.9 / 1,859.4 | 1,157.9 / 1,859.5 | 0.26% / 0.00% |

In run E (revision 2) model_fast and model_slow were met at every corner. Each polarity fires with its own reverse delay
(the reverse rise/fall, Drr of a rising Q less a falling Q's); without it the slow range missed
the ring by 6.15% at ss_hot (doc/notes/model_reverse_risefall.md). Under mismatch (20 samples at
tt, `signoff sim signoff/entropy.toml model --corner tt --samples 20`, outside CI) one sample
stage's fit misses its own mismatched ring by up to 4.3% (fast) and 7.6% (slow): the model is
fitted to one stage, and the rows are judged at nominal devices.

**Jitter and min-entropy (estimates: ngspice devices are silent in transient).** One drawn stage
at its switching threshold with its keeper loop opened at DC (its noise kept), thermal noise
referred to the input and integrated to the unity-gain frequency, over the slew of Q at 50%;
flicker noise is not credited. The phase walk sigma_acc is the event model's common phase over one
clock with that jitter on every firing; min-entropy per raw bit from sigma_acc, the period and
the ring's duty (measure/entropy.tcl, doc/benches/health.md).

| corner | sigma_stage (fs) | sigma_acc fast / slow (fs a clock) | H per raw bit fast / slow (bits) |
|---|---|---|---|
| tt | 93 | 171 / 145 | 0.0031 / 0.0017 |
| ss_cold | 130 | 191 / 193 | 0.0022 / 0.0015 |
| ss_hot | 163 | 281 / 381 | 0.0034 / 0.0030 |
| ff_cold | 59 | 133 / 99 | 0.0034 / 0.0016 |

The jitter table is run E's (revision-2 stage): the model bench gives no jitter on revision 3 yet
(see above). By that estimate the raw bit (OUT, 100 Mb/s) carries about 0.002 bits of min-entropy per bit
(the least, 0.0015, slow range at ss_cold; run E): it is a raw source for a conditioner, and the health test
checks one bit in K.

## Health test (rtl/health_test.sv)

| figure | value | source |
|---|---|---|
| decimation K | 2,000 clocks a test sample (one every 20 us at 100 MHz) | rtl/health_params.svh, written by measure/claim.tcl from the model bench at the four corners and 20 mismatch samples at tt and the top benches' OUT duty, all on the extracted ring at 38f2e25 (doc/benches/health.md) |
| claim H | 0.0290 bits a test sample (least over the four corners, the 20 samples and both ranges of the model's estimate, halved: slow range at tt sample 5); the aim of 0.2 bits is **not met** at any K up to 2,000 | the same; doc/notes/health_claim.md, section 3 |
| bias cap | 0.074 bits (OUT at 95%, slow range at ff_cold) | top_slow bench at 38f2e25 |
| RCT cutoff | 690 equal samples (SP 800-90B 4.4.1, alpha 2^-20) | |
| APT cutoff | 1,022 of a window of 1,024 (SP 800-90B 4.4.2, alpha 2^-20): it catches only a window with at most 2 rare values | |
| start-up window | 1,024 test samples, 2,048,000 clocks (20.5 ms at 100 MHz); DONE rises at its end | |
| stuck bit caught after | 690 test samples (13.8 ms) | run H |
| self-checking bench | 0 failed checks: streams at tt's and ss_cold's parameters in both ranges pass; stuck, stopped and biased streams fail at the sample where the reference tests fire | run H (model) |
| reset test (Icarus) | 0 unknown outputs after reset | run H |

At this claim the start-up test catches a stuck, stopped or nearly stuck ring (the bench's biased
ring is 1 for 0.012% of its period), not a moderately biased one.

**Implementation** (run F: the kit's stock OpenROAD flow, sky130hd, 10 ns clock, CORNERS slow
fast, 5% derate; figures of the flow's routed layout, K = 2,000): 0 routing violations; worst slack
0.310 ns at the slow corner (ss, 1.60 V, -40 C) and 0.149 ns at the fast corner (ff, 1.95 V, -40 C);
279 cells, 2,705 um2 of cells on a 4,550 um2 die.
Constraints: raw arrives 3 ns after CLK; rst is timed as a synchronous release; fail and done
have 3 ns output delay (doc/benches/flow.md).

## Area

| cell | drawn area | source |
|---|---|---|
| c_stage | 158.6 um2 (17.495 x 9.065 um) | run G (str_ring.toml: DRC clean, LVS match) |
| str_ring (13 stages, RANGE latch, SLOW buffer, decode) | 2,886 um2 | run G (ring_area, the bounding box of str_ring); stretch row, goal 2,500 um2, not met |

![Layout of str_ring](layout.png)

The sampler, XOR tree and buffer are not drawn yet.

## Stretch rows (printed only)

| row | figure | source |
|---|---|---|
| ripple | spread ratio against a five-stage inverter ring under 50 mVpp, 20 MHz ripple: 0.677 tt, 0.551 ss_cold, 0.848 ss_hot, 0.573 ff_cold (goal < 1) | run G, extracted ring |
| ring_area | 2,886 um2 (goal 2,500) | run G, drawn layout |
| jitter_stage | no value in run G (the model bench stopped); 59-163 fs a stage on the revision-2 stage (an estimate; table above) | run D, extracted revision-2 stage |
| min_entropy | no value in run G; 0.0015-0.0030 bits per raw bit on the revision-2 stage (an estimate) | run E, model |

## Open items

Printed by CI from `signoff/pending`; each stands with its best figure and the attempts
recorded in doc/attempts/:
- lock_slow: 6 of 40 mismatch samples never lock in the slow range (extracted ring).
- The raw bit's bias: OUT duty 14-68% (fast) and 6.5-95% (slow) over the corners, against
  35-65% (own rows out_duty_*, parity_duty_*); the capture offset at ss_hot (+19.0 ps against
  9 ps) and ff_cold (-4.49 ps against 4 ps).
- The sampler's capture offset at the crossing ff, 1.62 V, 125 C (+10.64 ps against 9.32 ps;
  doc/crossings.md, extracted stage).
