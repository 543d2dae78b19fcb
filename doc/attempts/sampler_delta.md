# sampler_delta (capture offset of tg_dff): attempts

Rows: sampler.delta_ps within +-4 ps (ff_cold), +-5.4 ps (tt), +-9 ps (ss_cold); ss_hot has no
row. All figures from the sampler bench (doc/benches/sampler.md) at the corner named, one tg_dff.
Candidates A to N ran as hand-written netlists in decks outside the project, whose devices lacked
the schematic's nrd/nrs/sa/sb/sd = 0 (doc/notes/sampler.md, section 4): their figures differ from
schematic runs by up to 7 ps and guided the choice only. Q and R are schematic runs through
`signoff sim`. Best: R, the committed schematic.

| candidate | change (from the one before, unless named) | tt | ss_cold | ss_hot | ff_cold | tau ss_cold |
|---|---|---|---|---|---|---|
| first cut | standard-Vt loop, one input inverter, MPT1 0.42 | +12.6 (schematic) | | | +1.6 (schematic) | 330-350 (earlier runs) |
| A | low-Vt loop N 0.42 / P 1.0, slave and its TG at minimum | -6.0 | -15.8 | | -10.6 | 48.9 |
| A2 | A with MPT1 0.84 | +18.4 | +28.8 | | | 49.6 |
| B | A2 with a standard P in the loop | | +60.5 | | | 200 |
| C | A with MPT1 0.55 | +4.1 | +3.3 | +32.9 | -5.6 | 50.1 |
| D | A with MPT1's gate on CK (the P closes first) | | -164 | -89 | | 49.2 |
| F | C with a 2x CKB-to-CKP inverter | | | +37.9 | -6.3 | |
| commit 848b208 | C as a schematic, with the symmetric tg_xor load | +7.2 (schematic) | +7.8 | +38.1 | | 49.3 |
| H | second input inverter (DN to DNN, N 0.84 / P 1.68) | -0.2 | +13.6 | +16.1 | -6.1 | 49.6 |
| H2 | H with MN1 0.64 (trip point lower) | | +0.2 | -8.1 | -13.5 | 46.9 |
| H1 | H with MPT1 0.84 | | -5.0 | -4.7 | -10.2 | 49.9 |
| K | both master nodes driven through TGs (DN and DNN), both loop inverters clocked | | -39.1 | | -29.0 | 55.9 |
| K2 | K with the DNN inverter's P 0.55 | -11.5 | -5.9 | +15.9 | -19.6 | 55.5 |
| K3 | K with a gate load on DNN equal to the second inverter's input | | -45.5 | | -32.0 | 55.8 |
| M2 | H1 with MPT1 1.26 | | -18.9 | | -16.7 | 50.7 |
| M1 | M2 with MP1 two 1.0 um fingers | | +13.9 | | +4.6 | 51.4 |
| N | H1 with MPT1 1.12 and MP1 1.0 + 0.55 um | -1.6 | +3.6 | +8.0 | -1.8 | 50.3 |
| Q (schematic) | N with MPT1 1.15 | -6.74 | -2.11 | +0.99 | -5.81 | 50.6 |
| R (schematic, committed) | MPT1 1.48, MP1 1.0 + 1.0 um | -3.16 | +2.27 | +7.37 | -3.08 | 52.0 |

What the runs showed: the single-inverter forms (A to F) drift by 30-40 ps between ss_cold and
ss_hot, from the standard input inverter's N/P balance; the second inverter (H and after) brings
that to 2-8 ps. The remaining spread is between ss and ff, from the low-Vt loop's trip point (0.50
VDD at ss_cold, 0.44 at ff_cold). The two-TG master (K) cut the ss-to-ff spread to 10 ps but needs
clocked inverters on both nodes: clock-to-Q 770 ps and a window of 0.9 fs at ss_cold (R: 503 ps,
4.3e-4 fs), and its offset moved with temperature as soon as the inverters were unequal.

## Still to try

Pairing the loop's trip drift with a device of the same kind elsewhere in the edge (for example
the second input inverter in low-Vt devices, whose N/P drift with process would then oppose the
loop's), which would leave MPT1 free to shrink back toward the minimum. A run of the ring with
this flop, so that ss_hot's period and budget are known, and mismatch samples of the offset.

## The committed flop behind the stage of revision 2

The sampler bench's driver is a `c_stage`; with the stage of revision 2 (reverse path through X,
MNO 1.25 um) the same flop (R) gives, in the whole CI run at 3396b97 (schematic): tt +0.18 ps,
ss_cold +6.62 ps, ss_hot +13.96 ps, ff_cold -1.29 ps. The ring's period at ss_hot is 1,755 ps
(ring bench, same run), so its budget 0.07 T/13 is 9.4 ps (the row holds 9): ss_hot misses by
about 5 ps, and the row stays open with that figure. The shift from the first cut's driver
(+7.37 to +13.96 ps at ss_hot, +2.27 to +6.62 ps at ss_cold) says that the capture offset depends
on the phase's edge rate at the slow corners, where the new stage's output edge is slower; the
pairing above did not cancel that dependence. Not yet tried: sizing the flop's first inverter
against the stage's output edge at ss_hot (the ring's own load, so only the input inverter pair).

## Behind the revision-3 stage (low-Vt D-input pfet)

The revision-3 stage drives the flop's D with a low-Vt pfet output, and DR20 puts the flop's
D-input inverter on the same rule: MP0 became a low-Vt pfet (L 0.35, the kit's shortest low-Vt
bin; the bins are continuous from W 0.42). Runs: `signoff sim signoff/entropy.toml sampler
--corner C`, on the schematic stage (S) while the stage was being sized and on the drawn stage
(E, its capacitance-only extraction) once it was drawn. delta in ps, tt / ss_cold / ss_hot /
ff_cold; rows +-5.4 / +-9 / +-9 / +-4.

| candidate | change | delta | driver |
|---|---|---|---|
| S1 | MP0 low-Vt 0.84 | +13.2 / +28.2 / +34.0 / +9.5 | S, provisional stage |
| S2 | MP0 low-Vt 0.60 | -5.49 / +3.67 / +1.56 / -2.20 | S, provisional stage |
| S3 | S2 behind the stage sized on the schematic | -2.1 / +13.0 / +14.4 / -3.4 | S |
| S4 | S3 with MP0 0.50 | -16.8 / -5.2 / -15.1 / -12.1 | S |
| S5 | S3 with MP0B low-Vt 1.2 | +19.0 / +24.3 / +64.8 / +3.1 | S |
| S6 | S3 with MP0B 1.2 (standard) | +22.9 / +49.3 / +52.1 / +16.2 | S |
| S7 | S3 with MP0B 2.2 (standard) | -18.5 / -9.5 / -11.0 / -15.6 | S |
| S8 | MP0 0.58, MN0B 0.6 | -21.8 / -11.4 / -19.0 / -15.1 | S |
| S9 | MP0 0.58, MN0B 1.1 | +6.4 / +22.4 / +27.9 / +2.2 | S |
| S10 | MP0 0.58, MN0 0.55 | -21.3 / -22.3 / -33.3 / -17.0 | S |
| S11 | MP0 0.58, MN0 0.55, MN0B 1.36 | -3.0 / -1.8 / -3.5 / -5.1 | S |
| S12 | MP0 0.58, MN0 0.485, MN0B 1.11 | -3.5 / +4.2 / +3.2 / -3.8 | S |
| E1 | S12 behind the drawn stage (first extracted sizes) | -2.95 / +5.76 / no figure / -2.96 | E |
| E2 | the committed flop of revision 2 behind the drawn revision-3 stage | +3.43 / +12.0 / +40.3 / -6.3 | E |
| E3 | S12 with MP0 0.59 (committed) | -3.53 / +4.15 / +2.82 / -3.27 | E |
| E3 (final stage) | E3 behind the committed stage (3cf254c) | -4.49 / +2.39 / +1.38 / -3.84 | E |

What the runs showed: every knob (MP0, MP0B, MN0, MN0B) moves the ss corners more than ff_cold,
by 1.8x to 3.4x, so one knob alone cannot hold ss_cold, ss_hot and ff_cold together; MN0 moves ss
about 2.7x as much as ff and MN0B about 2x, so raising both together (S11, S12) shrinks the ss-to-ff
spread from 18 ps (S3) to some 7 ps. E1's ss_hot had no figure: the sampler bench's first CLK edge
came before the slower driver had settled on the starting level; the bench now loads it at 1.25 ns
(doc/benches/sampler.md). The committed flop meets all four delta rows behind the committed
stage, with 0.16 ps to spare at ff_cold.

## With either level held (the bench of the whole circuit's capture)

The whole CI run at 14640fd (run K) showed OUT 7.5-21 points above the ring's parity duty, and a
read-back of its top benches an offset of about -19 to -47 ps where this bench gave -4.5 to +2.4
ps. The cause is the level the flop holds from the clock before (doc/notes/out_duty_sampling.md):
the bench always held the old one. It now holds either, and `delta_ps` is the worst pairing (doc/benches/sampler.md):
committed flop R, tt / ss_cold / ss_hot / ff_cold: -31.48 / -41.67 / -47.90 / -22.63 ps, with the
rising balance point 27.0 / 44.1 / 49.3 / 18.8 ps later when the new level is held (falling 9.9 /
8.4 / 17.5 / 6.1). Attempts at removing the held level's part, each the committed flop's
generated netlist changed in a scratch copy of the tree and run through `signoff sim
signoff/entropy.toml sampler --corner ss_hot` on that bench (ss_hot only, the worst corner; not
run at the others). ps.

| attempt | change | delta (worst) | delta_same | history rise / fall | tau | tcq |
|---|---|---|---|---|---|---|
| R (committed) | | -47.90 | +1.38 | +49.3 / +17.5 | 61.6 | 487 |
| T1 | the slave's TG fed from an inverter on M (N 0.42, P 0.84), so the slave's node no longer shares charge with the master's; Q and QB taken from SB and S | -35.53 | -6.21 | +26.6 / -2.7 | 55.4 | 603 |
| T2 | T1 with the master keeper's clocked devices at the rails and its data devices at MB, so its inner nodes no longer float between MB and a held charge | -51.08 | -34.22 | +11.9 / -5.0 | 44.9 | 613 |
| T3 | T2 with the CKB-to-CKP inverter three times as wide (N 1.26, P 2.52), to shorten the time in which only the P halves of the master's TG and keeper act | -51.73 | -37.60 | +9.2 / -4.9 | 44.9 | 634 |

| T4 | T2 with MPT1 0.84 | -32.21 | -16.26 | +13.4 / -2.5 | 44.0 | 609 |
| T5 | T2 with MPT1 0.55 | +9.98 | +8.79 | +14.5 / +1.2 | 43.7 | 609 |
| T6 | T2 with MPT1 1.12 | -42.85 | -26.86 | +12.1 / -3.9 | 44.4 | 611 |
| T7 | T2 with MPT1 0.65 | -17.87 | -3.13 | +14.1 / -0.6 | 43.8 | 609 |

T5 at the other corners (same bench; worst pairing, delta_same, history rise / fall): tt -3.27,
+0.20, +3.5 / +1.1 (budget 5.4, met); ss_cold +33.94, +27.34, +22.0 / +6.6 (budget 9); ff_cold
-6.33, -4.21, +2.1 / +0.8 (budget 4).

What the runs showed: the slave's charge is about half the held level's part (T1), the keeper's
inner nodes most of the rest (T2); with both removed, the master's own offset shows (-34 ps at
ss_hot, rising captured later), and it does not come from the CKB-to-CKP delay (T3 moves it by 3
ps). It follows MPT1, the master TG's P, whose 1.48 um had been chosen (R) against the old level's
share: at 0.55 um (T5) it is centred at tt and ss_hot but 27 ps off at ss_cold, the drift between
cold and hot that the second input inverter had cancelled in R. About 14 ps of the held level's
part is left at ss_hot (22 at ss_cold) with both sources above removed; its source is not yet
known (the driver c_stage of the bench also made one more edge before the measured one when the
new level is held). None is within the budget at every corner, so the committed flop stays R. Not yet tried: a master whose
P and N halves close at the same instant (the keeper's halves on one clock phase each of equal
delay, or a sense-amplifier front end), and a run of the whole circuit with T1.
