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
