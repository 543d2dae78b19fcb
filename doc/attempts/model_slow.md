# model_slow on the drawn ring: attempts

Row: model.error_slow_pct <= 5 at every corner: |model period - ring period| / ring period in the
slow range, the ring being the extracted str_ring (`signoff/entropy.toml` with the layout keys of
c_stage and str_ring). Runs: `signoff sim signoff/entropy.toml model --corner C --samples 0` at
bd94278 (sizes of that commit). "static" is the stage bench's fit (each input edge 2-4 ns after
the last); "cadence" the fit at the ring's own rhythm, which the model takes (doc/benches/model.md).

| attempt | stage loads in the model's stage decks | error_slow tt / ss_cold / ss_hot / ff_cold | static fit's error, same run |
|---|---|---|---|
| 1 | the schematic's estimates: 3 fF on P, 1.5 fF on QB | 1.38 / 1.43 / **7.36** / 0.57% | 4.28 / 0.59 / 2.52 / 3.82% |
| 2 | the drawn ring's stage-to-stage wires: 3 fF on P, 2.9 fF on QB (doc/benches/stage.md) | 0.35 / 1.34 / **6.15** / 1.85% | 6.80 / 2.85 / 0.60 / 6.18% |

Attempt 2 brings the fast range within 0.30-1.22% (was 3.10-3.80%) and the stage equation's
period within 0.1-2.1% of the ring's at every corner (stage bench). At ss_hot the slow range stays
6.15% short (model 3,591 ps, ring 3,826 ps): the cadence fit gives the slow range a rise/fall of
+1.8 ps there (rms residual of the slow fit 12-13 ps, the worst of any corner), while the ring's
high and low intervals differ by -276 ps; the model, fed that rise/fall, runs almost without the
alternation (-7.9 ps), and an alternating ring is slower than an even one. The static fit finds
the ss_hot alternation better (0.60%) but misses tt and ff_cold by 6-7%, the failure that made the
model take the cadence fit (doc/notes/model_static_fit.md). Not met: a fit that follows the
slowed reverse path's rise/fall at ss_hot at the ring's cadence is still to be found.

## Attempt 3: each polarity fires with its own smean (met)

The residuals of attempt 2's slow fit at ss_hot (the cadence deck, `model_stage_slow.dat` of the
run above, first 3 events of each polarity left out) show why one rise/fall offset cannot carry the
slow range there: the rising and falling fits have nearly the same Dmean (799.1 and 797.3 ps) but
their vertices lie 98 ps apart in u (smean 241.2 and 339.4 ps; Dch 97.7 and 68.4 ps). Near the
slow ring's operating point (u = T (NB - NT) / (4 L) = 368 ps at T = 3,826 ps) a rising Q then
comes about 88 ps after a falling one, while the model, given only the difference of the Dmeans
(+1.8 ps) and the mean smean, saw none of it. The reverse delay of each polarity, Drr = Dmean +
smean, differs by -96.5 ps (the stage bench's reverse rise/fall).

Change: `str_ring_model` takes RISEFALL_REV_PS (Drr of a rising Q less a falling Q's, `rfrev` of
`measure/stage.tcl`'s figures) and fires each polarity with its own smean, (Drr - Dff)/2 plus or
less (RISEFALL_REV - RISEFALL)/2 (doc/benches/model.md). The model bench passes the cadence fit's
`rfrev` of each range (printed as `risefall_rev_fast_ps`, `risefall_rev_slow_ps`). Nothing of the
ring enters the model.

Runs: `signoff sim signoff/entropy.toml model --corner C --samples 0` on the tree of 62f6a2c
before its wire loads moved into benches/wires.sp (the same values; the stage and sampler benches
print the same figures either way at tt); extracted c_stage and str_ring, tg_dff and tg_xor
schematic. The whole run of the project repeats them (README).

| corner | error_fast | error_slow | high - low slow, ring / model (ps) | risefall / risefall_rev slow (ps) |
|---|---|---|---|---|
| tt | 0.25% | 0.03% | +88.6 / +85.4 | -42.2 / -113.7 |
| ss_cold | 0.67% | 1.48% | +340.4 / +250.6 | -115.6 / -192.6 |
| ss_hot | 0.04% | **1.99%** (was 6.15%) | -275.6 / -207.1 | +1.8 / -96.5 |
| ff_cold | 0.26% | 0.00% | +123.1 / +122.2 | -61.7 / -119.2 |

model_slow is met at every corner (worst 1.99% at ss_hot against 5%), and model_fast too (worst
0.67% at ss_cold).
