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
"Run K" is the whole CI run (`HOME=$(mktemp -d) CI=true bash .ci/run`) on a clean clone at
commit 14640fd, the revision-3 stage, on a machine of 8 cores (exit 2, 7,875 s; str_ring.toml
SIGNOFF PASS; entropy.toml SIGNOFF FAIL, 29 of 37 spec items passed and the 3 planted faults
caught: its flow bench stopped because it inherited `make test`'s -j2, mended in 59fa1e5, where
`signoff sim signoff/entropy.toml flow` alone gives the figures below; every other miss is on the
pending list; README); it gives every figure of the ring, top, stage, sampler, preset, ripple and
model benches below that names it. "Run M", the whole CI run at be5f739 (exit 0, 3,905 s on 8
cores; str_ring.toml SIGNOFF PASS; entropy.toml SIGNOFF OPEN, 29 of 40 spec items passed, every
miss pending, the 3 planted faults caught), repeats run K and run L figure for figure for every
ring, top, stage, preset, ripple and model row quoted here, and gives the lock rows, now run on
the schematic ring (lock bench). "Run G", the whole CI run at 3fe0532 (the same design; exit 2,
3,558 s on a faster machine), gave the same figures for the ring, top, stage, sampler, preset and
ripple benches wherever this datasheet quotes them; its model bench stopped before the model ran.
Earlier runs, of the revision-2 stage: "run E" the whole CI run at af26277 (exit 0, 6,383 s;
entropy.toml SIGNOFF OPEN, str_ring.toml SIGNOFF PASS); "run H" is `signoff sim
signoff/entropy.toml health` and "run F" `signoff sim signoff/entropy.toml flow`, both at
7466369 (the drawn ring's K and cutoffs, which the committed health test still carries).
Corners: tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C), ss_hot (ss,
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
| RANGE set-up | RANGE stable while RST is high | a change 2 ns before RST falls fails at ss_cold: the ring starts with 2 tokens |
| RANGE hold after RST falling | >= 2 ns | RANGE is ignored while RST is low |
| OUT valid after CLK rising | <= 3 ns, within 10% of a rail | settle row: worst 0.0097% of VDD at 3 ns (ff_cold, slow range, run K, extracted ring) |
| Lock into the evenly spaced mode | see below | from RST falling |
| Health test: start-up window | 1024 test samples = 1024 K clocks | DONE rises at its end |

## The ring in both ranges (run K, ring bench, extracted)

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

Both plots were drawn from run G (whose figures run K repeats) by `make plots RUN=build/signoff/entropy` (plots/*.gp).

**Mismatch yield of the lock rows.** The specification runs the lock rows on the schematic ring
(the lock bench, doc/benches/lock.md: the ring bench's deck with the xschem c_stage and
spice/str_ring.sp's estimated wire loads, 20 fixed-seed mismatch samples at each of ss_cold and
ss_hot; run M). On this bench's samples the fast range locks at 0 ns in 40 of 40 and the slow
range in 40 of 40 within 15.7 ns (ss_hot sample 8; limit 30 ns), with spreads of at most 7.39%
(fast) and 5.10% (slow). But other draws of the same schematic held rings that never locked in
the slow range (two of a set of 40 at ss_cold, P12 1,435 ps high and 1,832 ps low, a spread of
12.1%, and 1,470 / 1,826 ps, 10.8%), and the margin is thin: over this bench's 20 samples the slow
range's (high - low) / period has a sigma of 2.46% at ss_cold and 1.97% at ss_hot (fast 2.29% and
1.92%), so a ring whose alternation reaches the 10% that never locks lies about 3.9 sigma from
the mean at ss_cold. That gives no failure rate: the slow range's (high - low) / period has a
longer tail toward short high times than a normal one (280 more seeds at ss_cold, a screen outside
CI: none failed, the worst 8.98%, already further out than a normal tail would put the worst of
280). lock_slow is not called met: the rows lock_slow_margin and lock_fast_margin (sigma
at most 1.67%) stand open (doc/notes/lock_margin.md, doc/attempts/lock_slow.md). The drawn ring's
own 40 samples (run K, extracted, before the lock rows moved to the schematic) all locked, within
19.3 ns.

## Power (run K, top bench, fast range, extracted ring)

| corner | supply power | ring frequency |
|---|---|---|
| tt | 2.85 mW (limit 3 mW: met; the architecture's budget 2.7 mW: missed by 0.15 mW) | 548 MHz |
| ss_cold | 1.78 mW | 437 MHz |
| ss_hot | 1.59 mW | 350 MHz |
| ff_cold | 4.67 mW | 814 MHz |

The ring alone takes 1.99 mW at tt by the stage bench's energy (0.284 pJ a stage and a period,
extracted stage). While RST holds, the ring draws 747 uA at ss_cold (preset bench, run K); a SET
fight (force nfet against an enabled stage's low-Vt pfet stack) 127 uA and a CLR fight (force
pfet against the nfet stack) 244 uA there. The same bench outside CI (`signoff sim signoff/entropy.toml preset
--corner C`, extracted, the design of run K): ring 1,053 uA, SET 191 uA, CLR 333 uA at tt;
1,673 uA, 294 uA and 540 uA at ff_cold (1.98 V).

## The raw bit (runs K and L, extracted ring)

Sampled duty of OUT (share of 200 sampled bits that are 1; top and top_slow benches), the ring's
own parity duty (share of time the parity of the 13 phases is 1, ring bench), and the sampler
bench (one tg_dff, schematic, behind the drawn c_stage; the capture offset is the worst pairing
over the level the flop holds from the clock before, run L; in brackets with the old level held on
both edges, as run K measured it):

| corner | OUT duty fast | OUT duty slow | ring parity duty fast | ring parity duty slow | capture offset delta | flop tau |
|---|---|---|---|---|---|---|
| tt | 58.0% | 39.5% | 43.4% | 30.0% | -31.5 ps (-4.49) | 34.0 ps |
| ss_cold | 53.0% | 52.5% | 41.8% | 44.8% | -41.7 ps (+2.39) | 52.0 ps |
| ss_hot | 73.0% | 45.5% | 51.9% | 38.0% | -47.9 ps (+1.38) | 61.6 ps |
| ff_cold | 51.5% | 25.0% | 31.9% | 16.7% | -22.6 ps (-3.84) | 21.1 ps |
| target | 35-65% (40-60% tt) | 35-65% (40-60% tt) | 40-60% | 40-60% | a corner's budget | <= 100 ps |

The revision-3 stage's rise/fall drifts 6 ps from ss_cold to ss_hot (it drifted 176 ps in
revision 2); the capture offset misses its budget at every corner once the flop may hold either
level (it met it with the old level held); the fast range's parity
misses at ff_cold (the ss-to-ff spread of the stage's rise/fall, at the shortest period), the slow
range's wherever its capacitors leave it, and OUT misses at ss_hot (fast) and ff_cold and tt
(slow): doc/attempts/parity_duty.md. Read back at the clock edges, the phases' parity in the top
benches is the ring's (51.5% at ss_hot, fast), and OUT sits 7.5-21 points above it because the 13
flops resolve near edges towards 1, about -15 to -47 ps as an offset: a flop captures a rising
edge up to 49 ps later when it holds the new level (doc/notes/out_duty_sampling.md; flop attempts
T1-T7 in doc/attempts/sampler_delta.md, none within budget). The bias bounds the min-entropy of a raw bit by -log2 max(p,
1 - p): 0.42 bits at 25% (slow range, ff_cold). Whole-circuit function: 0 errors in 200 cycles of
each range at every corner; closest approach of a phase edge to the flops' clock 0.05-0.70 ps.

## The ring's model (run K, extracted stage and ring)

Run L ran the ring deck to 95 ns instead of 110 ns (the ring's window 30 ns after release, 15 ns
shorter): its model errors are within 0.1 point of the table's (fast 0.56 / 0.04 / 0.85 / 0.85%,
slow 1.35 / 3.25 / 1.67 / 0.59% at tt / ss_cold / ss_hot / ff_cold) and its ring periods within
3.2 ps.

The model bench (doc/benches/model.md) fits one drawn stage at each corner: the stage bench's
deck gives each polarity's Charlie parameter (static fit), and the same stage driven at the ring's
cadence gives the delays Dff, Drr and the rise/fall figures, with Dch held
(doc/notes/model_cadence_rev3.md). model/str_model.sv then runs in Icarus with those figures and
the sampler's capture offset delta, and its period is compared with the drawn ring's (ps):

| corner | Dff fast / slow | Drr fast / slow | Dch fast / slow | rise/fall fast / slow | reverse rise/fall fast / slow | delta | ring period fast / slow | model period fast / slow | error fast / slow (limit 5%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 356.1 / 375.4 | 470.5 / 1,043.8 | 39.1 / 107.4 | -6.5 / +139.1 | +7.2 / +276.1 | -4.49 | 1,823.5 / 3,317.2 | 1,834.0 / 3,275.5 | 0.58% / 1.26% |
| ss_cold | 451.7 / 484.1 | 599.0 / 1,261.2 | 33.5 / 123.4 | -15.4 / +162.1 | +23.3 / +308.1 | +2.39 | 2,286.4 / 4,118.2 | 2,287.5 / 3,985.6 | 0.05% / 3.22% |
| ss_hot | 550.2 / 603.0 | 735.0 / 1,575.9 | 67.9 / 149.0 | -15.5 / +197.5 | -27.3 / +397.6 | +1.38 | 2,855.5 / 5,038.2 | 2,879.9 / 4,955.2 | 0.85% / 1.65% |
| ff_cold | 237.7 / 249.5 | 316.4 / 725.9 | 27.2 / 72.6 | +1.0 / +96.5 | +25.1 / +193.8 | -3.84 | 1,226.2 / 2,265.1 | 1,236.5 / 2,253.5 | 0.84% / 0.51% |

model_fast and model_slow are met at every corner. The static fit alone would miss the slow
range by 3.96-7.69%. The model follows the ring's period, not its slow alternation: its noiseless
slow range has high - low of -193 to -395 ps (parity 2.2-3.6%) where the drawn ring's is -46 to
-121 ps (parity 16.7-44.8%), so the entropy figures below take the ring's parity duty.

**Jitter and min-entropy (estimates: ngspice devices are silent in transient).** One drawn stage
at its switching threshold with its keeper loop opened at DC (its noise kept), thermal noise
referred to the input and integrated to the unity-gain frequency, over the slew of Q at 50%;
flicker noise is not credited. The phase walk sigma_acc is the event model's common phase over one
clock with that jitter on every firing; min-entropy per raw bit from sigma_acc, the period and
the ring's parity duty less the capture offset's share (measure/entropy.tcl,
doc/benches/health.md).

| corner | sigma_stage (fs) | sigma_acc fast / slow (fs a clock) | H per raw bit fast / slow (bits) |
|---|---|---|---|
| tt | 95 | 166 / 120 | 0.0027 / 0.0011 |
| ss_cold | 109 | 169 / 134 | 0.0022 / 0.0010 |
| ss_hot | 184 | 240 / 208 | 0.0025 / 0.0012 |
| ff_cold | 54 | 116 / 77 | 0.0028 / 0.0010 |

By that estimate the raw bit (OUT, 100 Mb/s) carries about 0.001 bits of min-entropy per bit in
the slow range and 0.002-0.003 in the fast range (the least, 0.00097, slow range at ss_cold): it is
a raw source for a conditioner, and the health test checks one bit in K.

## Health test (rtl/health_test.sv)

| figure | value | source |
|---|---|---|
| decimation K | 2,000 clocks a test sample (one every 20 us at 100 MHz) | rtl/health_params.svh, written by measure/claim.tcl from the model bench at the four corners and 20 mismatch samples at tt and the top benches' OUT duty, all on the extracted ring of the **revision-2** stage at 38f2e25 (doc/benches/health.md) |
| claim H | 0.0290 bits a test sample (least over the four corners, the 20 samples and both ranges of the model's estimate, halved: slow range at tt sample 5); the aim of 0.2 bits is **not met** at any K up to 2,000 | the same; doc/notes/health_claim.md, section 3 |
| bias cap | 0.074 bits (OUT at 95%, slow range at ff_cold) | top_slow bench at 38f2e25 |
| claim on the revision-3 ring (**open**, not in the committed files) | 0.0221 bits at K = 2,000 (slow range at ss_cold), bias cap 0.415 bits, RCT 907, APT 1,024 of 1,024: the APT could never fire, and the health bench counts 2 failed checks with those figures; against this estimate the committed cutoffs raise false alarms at about 2^-15 rather than 2^-20. These figures take successive test samples as independent. Where K clocks fall close to a whole number of the parity's periods, successive test samples are correlated, and the RCT then fails healthy start-up windows often. So the committed cutoffs hold neither 2^-20 nor 2^-15 there. | measure/claim.tcl on run K's values; doc/notes/health_claim.md, section 4 |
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
| c_stage | 158.6 um2 (17.495 x 9.065 um) | run K (str_ring.toml: DRC clean, LVS match) |
| str_ring (13 stages, RANGE latch, SLOW buffer, decode) | 2,886 um2 | run K (ring_area, the bounding box of str_ring); stretch row, goal 2,500 um2, not met |

![Layout of str_ring](layout.png)

The sampler, XOR tree and buffer are not drawn yet.

## Stretch rows (printed only)

| row | figure | source |
|---|---|---|
| ripple | spread ratio against a five-stage inverter ring under 50 mVpp, 20 MHz ripple: 0.677 tt, 0.551 ss_cold, 0.848 ss_hot, 0.573 ff_cold (goal < 1) | run K, extracted ring |
| ring_area | 2,886 um2 (goal 2,500) | run K, drawn layout |
| jitter_stage | 54-184 fs a stage (an estimate; table above) | run K, extracted stage |
| min_entropy | 0.00097-0.0012 bits per raw bit, the least of both ranges at each corner (an estimate) | run K, model |

## Open items

Printed by CI from `signoff/pending`; each stands with its best figure and, where attempts were
made, their records in doc/attempts/ (figures of runs K, L and M, which agree but for the sampler
bench and the lock rows):
- The raw bit's bias: ring parity duty 31.9% at ff_cold in the fast range (met at the other
  corners) and 16.7-44.8% in the slow range, against 40-60%; OUT duty 73% at ss_hot (fast) and
  25% at ff_cold and 39.5% at tt (slow), against 35-65% (40-60% at tt); OUT runs 7.5-21 points
  above the ring's parity duty at every corner, because the flops in the whole circuit resolve
  near edges towards 1 (doc/attempts/parity_duty.md, doc/attempts/out_duty.md,
  doc/notes/out_duty_sampling.md).
- The capture offset: -31.5 (tt), -41.7 (ss_cold), -47.9 (ss_hot), -22.6 ps (ff_cold) as the worst
  pairing over the level held, against 5.4, 9, 9 and 4 ps (sampler bench, run L;
  doc/attempts/sampler_delta.md).
- The lock rows' margin under mismatch on the schematic: sigma of (high - low) / period 2.46%
  slow and 2.29% fast at ss_cold against 1.67% (lock bench, run M; doc/notes/lock_margin.md,
  doc/attempts/lock_slow.md).
- The health test's claim, K and cutoffs are the revision-2 ring's (see Health test above).
- The sampler's capture offset at the crossing ff, 1.62 V, 125 C was last run behind the
  revision-2 stage (+10.64 ps against 9.32 ps; doc/crossings.md) and is not rerun yet.
- Power 2.85 mW at tt against the architecture's budget of 2.7 mW (the specification's 3 mW is
  met); ring area 2,886 um2 against the goal of 2,500 um2 (stretch).
