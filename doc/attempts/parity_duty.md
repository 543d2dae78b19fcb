# parity_duty_fast and parity_duty_slow: attempts

Rows: ring.parity_duty_fast_pct and ring.parity_duty_slow_pct in 40-60% (own rows, every corner).
The duty follows the ring's high and low times: duty = 0.5 + 6.5 (hi - lo)/T. All figures from
`signoff sim signoff/entropy.toml ring --corner C --samples 0` (schematic, estimated wire loads),
the RANGE pins flipped 10 ns after release. hi - lo in ps; duty in %.

| attempt | c_stage sizes (revision 2 topology) | fast hi - lo / duty: tt, ss_cold, ss_hot, ff_cold | slow hi - lo / duty: tt, ss_cold, ss_hot, ff_cold |
|---|---|---|---|
| 1 | equal capacitors 1.3 x 1.3 on X and QB, inverters 0.85/0.42 at L 0.25, MNO 1.05 | +20/61.7, +103/86.3, -21/42.2, +37/80.7 | +6/51.8, +168/85.8, -202/5.3, +20/59.4 |
| 2 | capacitors 1.6 x 1.6 on X and 0.9 x 0.9 on QB, inverter L 0.22 (P) / 0.3 (N), MNO 1.25 | -20/38.6, +43/65.6, -86/18.2, +2/52.1 | +45/65.5, +194/94.7, -163/12.2, +54/76.4 |
| 3 | as 2 with MNO 1.15 and inverter pfets at L 0.21 | -8/45.2, +86/81.2, -78/20.9, +18/65.5 | +62/72.1, +229/96.4, -150/14.7, +66/82.8 |
| 4 | as 2 with inverter pfets at L 0.21 | -23/36.5, +52/69.0, -101/12.7, +4/53.2 | +43/65.3, +202/97.4, -187/6.2, +55/77.3 |
| 5 (kept) | as 4 with capacitors 1.72 x 1.72 on X and 0.97 x 0.97 on QB (slow slope 0.20-0.40, less gain 2/(1 - S)) | as 4 | +62/71.1, +220/99.9, -163/12.4, +66/81.5 |

Best figures (attempt 5, the design as committed): fast 12.7% (ss_hot) to 69.0% (ss_cold);
slow 12.4% (ss_hot) to 99.9% (ss_cold). Both rows stay open.

What the attempts show: MNO moves every corner together (about 40 ps of hi - lo for 0.2 um),
and the split of the capacitors between X and QB moves the slow range's reverse rise/fall; neither
moves ss_cold against ss_hot. The spread between those two corners (about 150 ps in the fast range
and 390 ps in the slow one) comes from the stage's rise/fall drift with temperature
(doc/notes/c_stage_slow.md, section 4: the pfet stack slows most at ss_cold, the nfet stack at
ss_hot), amplified by 2/(1 - S) in the ring. Next to try: output devices that drift as the stacks do,
or stacks without the series reset cut devices (both change the topology and the N load).

## Revision 3 (2-high stacks, low-Vt pfets, force devices on N)

The stage's rise/fall drift was the cause above; revision 3 changed the topology
(../shared/architecture.md, revision 3). Sizings were judged first by the stage bench's predicted
ring parity duty (fast range: 50 - 1300 (rf + 0.2 rf_rev) / ((1 - S) T) %, from
`signoff sim signoff/entropy.toml stage --corner C --schematic`; doc/notes/c_stage_rev3_sizing.md
has the node delays). Duty in %, tt / ss_cold / ss_hot / ff_cold; "-" where the corner was not run.

| attempt | c_stage sizes (revision 3) | rf ps, tt / ss_cold / ss_hot / ff_cold | predicted fast duty |
|---|---|---|---|
| 6 | narrow stacks: pfet 1.5/0.84, nfet 0.6/0.42; output 0.84/0.6; reverse nfets L 0.5 and 0.6 | -2.9 / -25.9 / +23.1 / +1.7 | 58.4 / 89.0 / 34.8 / 40.5 |
| 7 | wide stacks: pfet 3/1.68, nfet 1.2/0.84; output 0.84/0.42 | - / +10.0 / -23.1 / - | - / 27.2 / 81.8 / - |
| 8 (kept) | stacks pfet 2.2/1.2, nfet 0.9/0.6; output 0.84/0.47; reverse nfets L 0.7; capacitors 1.1 (X) and 1.25 (QB) | +8.2 / -12.2 / -6.0 / +13.1 | 40.2 / 64.1 / 59.8 / 14.2 |

Attempt 8 takes the drift with temperature from 49 ps (attempt 6) to 6 ps (ss_cold to ss_hot);
what is left is the ss-to-ff spread (25 ps), which the factor 1/((1 - S) T) makes largest at
ff_cold (T 1,133 ps). The output nfet moves every corner together, so it cannot close that spread.
The ring's own figures for attempt 8 on the drawn ring are in the README (whole run).

### On the drawn ring (the committed revision-3 stage, 3cf254c)

Ring bench, extracted ring, nominal devices, from the whole CI run named in the README: fast
43.4% (tt), 41.8% (ss_cold), 51.9% (ss_hot), 31.9% (ff_cold); slow 30.0%, 44.8%, 38.0%, 16.7%.
Attempts on the drawn stage before it (same bench, `signoff sim ... ring --corner C --samples 0`):

| attempt | change | fast duty tt / ss_cold / ss_hot / ff_cold | slow duty tt / ss_cold / ss_hot / ff_cold |
|---|---|---|---|
| 9 | the sizes of attempt 8 drawn (405 MHz at tt) | 36.5 / - / - / - | 53.4 / - / - / - |
| 10 | widths x1.5-1.6, reverse nfets L 0.55, capacitors 1.8 (X) / 1.6 (QB), MNO 0.68 | 41.3 / 40.5 / 49.8 / 30.6 | 77.3 / 95.3 / 91.2 / 63.5 |
| 11 | capacitors 1.4 / 2.0, the flop of revision 3 | 39.5 / 38.4 / 48.4 / 28.2 | 42.9 / 61.6 / 61.7 / 20.3 |
| 12 | 11 with MNO 0.66 (tt and ss_cold only) | 44.0 / 43.1 / - / - | 47.6 / 66.5 / - / - |
| 13 (kept) | 12 with capacitor switches 0.84 um (slow slope under 0.6) | 43.4 / 41.8 / 51.9 / 31.9 | 30.0 / 44.8 / 38.0 / 16.7 |

The fast range misses at ff_cold only; the slow range's duty is set by the capacitors' split and
switches, and the one that holds the slow slope row and the slow spread (at most 5.7% over 40
mismatch samples) leaves it at 16.7-44.8%. Not yet tried: the split and the switches together on
the ring at all four corners (each a ring run a corner), and a slow-range trim device apart from
the capacitors.
