# Crossings of the specification's ranges (run once, outside CI)

The stage, sampler and ring benches, each at the four crossings of `crossings/crossings.toml`:

| crossing | process | VDD | temperature | res, cap |
|---|---|---|---|---|
| ff_lowv_hot | ff | 1.62 V | 125 C | low |
| ss_highv_cold | ss | 1.98 V | -40 C | high |
| ss_cold_rclow | ss | 1.62 V | -40 C | low (passives against transistors) |
| ff_cold_rchigh | ff | 1.98 V | -40 C | high (passives against transistors) |

Command: for each crossing C and bench B, `signoff sim crossings/crossings.toml B --corner C --out
build/crossings/B.C > build/crossings/B.C.log 2>&1` (the folders of `make crossings`), two runs at
a time, on commit 26483c0 with the two [[cell]] entries of `crossings/crossings.toml` (added with
this record); the last sampler run (ff_cold_rchigh) ran on 62f6a2c, whose stage and sampler decks
take the same wire capacitors (3 fF, 2.9 fF) from benches/wires.sp and which changes nothing else
these benches read. **Extracted layout**: the drawn c_stage and str_ring (`make layout`), capacitance-only
extraction, as in `signoff/entropy.toml`: the ring bench simulates the extracted ring, the stage
and sampler benches the extracted c_stage with the drawn wires between stages as bench capacitors
(each run's LVS of the drawn cell: circuits match uniquely). tg_dff and the other leaf cells are schematics (kit devices, junction
areas). Figures from each run's log (the crossings configuration holds no row, so spec/values.csv
is empty); logs and runs in build/crossings/. All twelve runs ended with exit 0 and printed every
figure; none failed. Wall time a run: stage 81-87 s, sampler 75-98 s, ring 217-265 s (the twelve
in 15 min 14 s).

Every block works at every crossing: the stage fit, the flop's capture of both edges and the ring's
two ranges all give their figures.

## Stage bench (ps unless named)

| crossing | Dff | Drr fast | Drr slow | Dch fast / slow | rise/fall stage | rise/fall reverse fast / slow | slope fast | slope slow |
|---|---|---|---|---|---|---|---|---|
| ff_lowv_hot | 344.4 | 439.8 | 920.6 | 27.2 / 69.1 | +41.8 | +8.1 / -4.0 | 0.256 | 0.364 |
| ss_highv_cold | 327.0 | 429.2 | 877.2 | 15.8 / 53.0 | +5.4 | +15.6 / -8.4 | 0.108 | 0.297 |
| ss_cold_rclow | 535.5 | 701.3 | 1356.0 | 24.7 / 73.0 | -64.8 | -51.1 / -41.5 | 0.103 | 0.373 |
| ff_cold_rchigh | 239.2 | 304.4 | 660.7 | 15.6 / 39.0 | -6.5 | -4.2 / -51.1 | 0.226 | 0.253 |

Both slopes stay in 0.1-0.6 (the stage rows' window) at every crossing, the fast range's close
to its floor at ss_highv_cold (0.108) and ss_cold_rclow (0.103). The slow chain's fit has an rms
residual above the bench's 5 ps warning at three crossings: 6.48 ps (falling, ff_lowv_hot), 8.72 ps
(rising, ss_cold_rclow), 5.07 ps (rising, ss_highv_cold); 2.48 ps at ff_cold_rchigh.

## Sampler bench

| crossing | delta (ps) | tau (ps) | window (fs) | late odds a sample, 1 GHz ring | clock-to-Q (ps) |
|---|---|---|---|---|---|
| ff_lowv_hot | +10.64 | 40.0 | 1.1e-8 | 2.7e-13 | 320 |
| ss_highv_cold | -5.09 | 33.3 | 1.1e-10 | 2.9e-15 | 330 |
| ss_cold_rclow | +8.25 | 52.0 | 4.6e-4 | 1.2e-8 | 503 |
| ff_cold_rchigh | -4.49 | 21.1 | 2.7e-21 | 7.1e-26 | 231 |

tau is within its 100 ps row at every crossing. At ff_lowv_hot the fit of the rising edge has an
rms of 16.1 ps (clock-to-Q stops growing near the balance point; doc/benches/sampler.md), so tau
there comes from the falling edge.

delta against the budget 0.07 T/13, T the crossing's fast period from its ring run below:

| crossing | T (ps) | budget (ps) | delta (ps) |
|---|---|---|---|
| ff_lowv_hot | 1,731 | 9.32 | +10.64, **outside by 1.32 ps** |
| ss_highv_cold | 1,616 | 8.70 | -5.09 |
| ss_cold_rclow | 2,645 | 14.24 | +8.25 |
| ff_cold_rchigh | 1,161 | 6.25 | -4.49 |

Only ff_lowv_hot lies outside its budget; no row holds the crossings.

## Ring bench

| crossing | fast freq (MHz) | period ratio | spread fast / slow (%) | lock fast / slow (ns) | high - low fast / slow (ps) | parity duty fast / slow (%) |
|---|---|---|---|---|---|---|
| ff_lowv_hot | 577.7 | 1.564 | 3.42 / 1.26 | 0 / 0 | -58.4 / -34.1 | 26.7 / 40.4 |
| ss_highv_cold | 618.9 | 1.533 | 2.77 / 5.37 | 0 / 0 | -35.1 / +132.9 | 37.9 / 86.3 |
| ss_cold_rclow | 378.1 | 1.497 | 1.21 / 8.60 | 3.59 / 4.94 | +27.8 / +340.4 | 60.6 / 91.6 |
| ff_cold_rchigh | 861.4 | 1.602 | 0.90 / 6.62 | 0 / 0 | -10.3 / +123.1 | 46.6 / 94.6 |

Every locked ring row (spread, frequency, period ratio, lock of the nominal run) holds at every
crossing; the nearest is spread_slow at ss_cold_rclow (8.60% against 10%). The parity duty rows
(40-60%) miss at the crossings as they do at the nominal corners: fast at ff_lowv_hot,
ss_highv_cold and ss_cold_rclow, slow at every crossing but ff_lowv_hot (the stage's rise/fall
drifts with temperature; doc/attempts/parity_duty.md); they stay on signoff/pending.

The res/cap crossings give the figures of ss_cold and ff_cold in run D (the whole CI run at
958ce65, doc/datasheet.md): 378.1 and 861.4 MHz, spreads 1.21 / 8.60% and 0.90 / 6.62%, delta
-4.49 ps at ff_cold. The extracted netlists are the same at high and low res and cap (capacitance
only, taken once from the layout), and no bench holds a kit resistor or capacitor, so res and cap
move nothing.

## Schematic run at commit 3396b97

The earlier record: `make crossings` (for each crossing C and bench B: `signoff sim
crossings/crossings.toml B --corner C`), one run after another, on commit 3396b97 (the design of
revision 2, before c_stage was resized for the drawn reverse wire at bd94278), **schematic** (kit devices,
junction areas, estimated wire loads). No block stopped working at any crossing; delta at
ff_lowv_hot (+8.9 ps) lay outside that crossing's 0.07 T/13 (T 1,209 ps: 6.5 ps).

Stage bench (ps unless named):

| crossing | Dff | Drr fast | Drr slow | Dch fast / slow | rise/fall stage | rise/fall reverse fast / slow | slope fast | slope slow |
|---|---|---|---|---|---|---|---|---|
| ff_lowv_hot | 248.4 | 304.3 | 719.6 | 22.9 / 53.6 | +26.8 | +0.7 / +29.7 | 0.396 | 0.267 |
| ss_highv_cold | 227.7 | 285.0 | 644.4 | 10.7 / 37.9 | -5.0 | +2.0 / +8.2 | 0.204 | 0.226 |
| ss_cold_rclow | 375.2 | 472.0 | 1013.8 | 15.1 / 56.4 | -55.7 | -45.9 / +14.2 | 0.157 | 0.265 |
| ff_cold_rchigh | 165.0 | 200.1 | 490.1 | 11.3 / 30.6 | -10.6 | -7.1 / -3.9 | 0.387 | 0.198 |

Sampler bench:

| crossing | delta (ps) | tau (ps) | window (fs) | late odds a sample, 1 GHz ring | clock-to-Q (ps) |
|---|---|---|---|---|---|
| ff_lowv_hot | +8.92 | 39.9 | 1.0e-8 | 2.7e-13 | 320 |
| ss_highv_cold | -3.79 | 33.3 | 1.1e-10 | 2.9e-15 | 330 |
| ss_cold_rclow | +6.62 | 51.9 | 4.5e-4 | 1.2e-8 | 503 |
| ff_cold_rchigh | -1.29 | 21.1 | 2.5e-21 | 6.6e-26 | 231 |

Ring bench:

| crossing | fast freq (MHz) | period ratio | spread fast / slow (%) | lock fast / slow (ns) | high - low fast / slow (ps) | parity duty fast / slow (%) |
|---|---|---|---|---|---|---|
| ff_lowv_hot | 826.9 | 1.668 | 4.56 / 0.63 | 0 / 0 | -54.3 / -12.3 | 20.8 / 46.1 |
| ss_highv_cold | 940.2 | 1.674 | 1.37 / 5.62 | 0 / 0 | -14.2 / +100.0 | 41.3 / 86.5 |
| ss_cold_rclow | 559.9 | 1.601 | 2.99 / 7.96 | 2.25 / 6.14 | +52.2 / +219.6 | 69.0 / 99.9 |
| ff_cold_rchigh | 1304.7 | 1.774 | 0.53 / 4.86 | 0 / 0 | +3.9 / +66.0 | 53.3 / 81.6 |
