# Crossings of the specification's ranges (run once, outside CI)

The stage, sampler and ring benches, each at the four crossings of `crossings/crossings.toml`:

| crossing | process | VDD | temperature | res, cap |
|---|---|---|---|---|
| ff_lowv_hot | ff | 1.62 V | 125 C | low |
| ss_highv_cold | ss | 1.98 V | -40 C | high |
| ss_cold_rclow | ss | 1.62 V | -40 C | low (passives against transistors) |
| ff_cold_rchigh | ff | 1.98 V | -40 C | high (passives against transistors) |

Command: `make crossings` (for each crossing C and bench B: `signoff sim crossings/crossings.toml B
--corner C`), one run after another, on commit 3396b97 (the design of revision 2), **schematic**
(kit devices, junction areas, estimated wire loads). Logs in build/crossings/. No block stopped
working at any crossing.

## Stage bench (ps unless named)

| crossing | Dff | Drr fast | Drr slow | Dch fast / slow | rise/fall stage | rise/fall reverse fast / slow | slope fast | slope slow |
|---|---|---|---|---|---|---|---|---|
| ff_lowv_hot | 248.4 | 304.3 | 719.6 | 22.9 / 53.6 | +26.8 | +0.7 / +29.7 | 0.396 | 0.267 |
| ss_highv_cold | 227.7 | 285.0 | 644.4 | 10.7 / 37.9 | -5.0 | +2.0 / +8.2 | 0.204 | 0.226 |
| ss_cold_rclow | 375.2 | 472.0 | 1013.8 | 15.1 / 56.4 | -55.7 | -45.9 / +14.2 | 0.157 | 0.265 |
| ff_cold_rchigh | 165.0 | 200.1 | 490.1 | 11.3 / 30.6 | -10.6 | -7.1 / -3.9 | 0.387 | 0.198 |

Both slopes stay in 0.1-0.6 (the stage rows' window) at every crossing.

## Sampler bench

| crossing | delta (ps) | tau (ps) | window (fs) | late odds a sample, 1 GHz ring | clock-to-Q (ps) |
|---|---|---|---|---|---|
| ff_lowv_hot | +8.92 | 39.9 | 1.0e-8 | 2.7e-13 | 320 |
| ss_highv_cold | -3.79 | 33.3 | 1.1e-10 | 2.9e-15 | 330 |
| ss_cold_rclow | +6.62 | 51.9 | 4.5e-4 | 1.2e-8 | 503 |
| ff_cold_rchigh | -1.29 | 21.1 | 2.5e-21 | 6.6e-26 | 231 |

tau is within its 100 ps row at every crossing. At ff_lowv_hot the fit of the rising edge has an
rms of 16 ps (clock-to-Q stops growing near the balance point; doc/benches/sampler.md), so tau
there comes from the falling edge. delta at ff_lowv_hot (+8.9 ps) lies outside the 0.07 T/13 budget
of that crossing's period (1,209 ps: 6.5 ps); no row holds the crossings, so this is listed here
and on signoff/pending.

## Ring bench

| crossing | fast freq (MHz) | period ratio | spread fast / slow (%) | lock fast / slow (ns) | high - low fast / slow (ps) | parity duty fast / slow (%) |
|---|---|---|---|---|---|---|
| ff_lowv_hot | 826.9 | 1.668 | 4.56 / 0.63 | 0 / 0 | -54.3 / -12.3 | 20.8 / 46.1 |
| ss_highv_cold | 940.2 | 1.674 | 1.37 / 5.62 | 0 / 0 | -14.2 / +100.0 | 41.3 / 86.5 |
| ss_cold_rclow | 559.9 | 1.601 | 2.99 / 7.96 | 2.25 / 6.14 | +52.2 / +219.6 | 69.0 / 99.9 |
| ff_cold_rchigh | 1304.7 | 1.774 | 0.53 / 4.86 | 0 / 0 | +3.9 / +66.0 | 53.3 / 81.6 |

Every locked ring row (spread, frequency, period ratio, lock of the nominal run) holds at every
crossing. The parity duty rows miss at the crossings as they do at the nominal corners (the
stage's rise/fall drifts with temperature; doc/attempts/parity_duty.md); they stay on
signoff/pending.

The res/cap crossings give the same figures as ss_cold and ff_cold: no bench here holds a kit
resistor or capacitor, only MOS devices and estimated wire capacitors, so res and cap move
nothing. The drawn ring's extraction (signoff/str_ring.toml) is judged at the locked corners only.
