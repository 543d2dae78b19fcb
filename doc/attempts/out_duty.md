# out_duty_fast, out_duty_slow, out_duty_slow_tt (sampled OUT duty): attempts

Rows: top.out_duty_fast_pct and top_slow.out_duty_slow_pct within 35-65% at every corner and
40-60% at tt (the project's own rows). Figures of the whole CI run at 14640fd (run K, extracted
ring): fast 58 / 53 / 73 / 51.5%, slow 39.5 / 52.5 / 45.5 / 25% (tt / ss_cold / ss_hot / ff_cold).

OUT's duty is the ring's parity duty (parity_duty_*, doc/attempts/parity_duty.md) moved by the
flops' capture offset, 13 delta / T. The parity duty's own attempts are in that record. The
capture offset of the whole circuit was found to be the level each flop holds from the clock
before (doc/notes/out_duty_sampling.md); the attempts at it are flop variants on the sampler bench
that now holds either level.

| attempt | what | judged on | result |
|---|---|---|---|
| 1 (T1 in doc/attempts/sampler_delta.md) | slave fed through an inverter on M | sampler bench, ss_hot | worst-pairing delta -35.5 ps (committed -47.9; budget 9) |
| 2 (T2) | T1 and the master keeper's clocked devices at the rails | sampler bench, ss_hot | -51.1 ps: held level's part 12 ps, but a master offset of -34 ps |
| 3 (T3) | T2 and a CKP inverter three times as wide | sampler bench, ss_hot | -51.7 ps |
| 4 (T4-T7) | T2 with the master TG's P re-sized, 0.55-1.12 um | sampler bench, ss_hot; T5 (0.55 um) at all four | T5: -3.3 (tt), +33.9 (ss_cold), +10.0 (ss_hot), -6.3 ps (ff_cold) |

None was run in the whole circuit: each misses the capture-offset budget on the bench at one corner or more, where a
run takes minutes rather than the top bench's hour, so the rows keep run K's figures and stay in
signoff/pending. The slow range's misses (25% at ff_cold, 39.5% at tt) also need the ring's slow
parity duty (16.7% and 30.0% in run K) nearer 50%: the capture offset alone lifts it by 8-10 points.
