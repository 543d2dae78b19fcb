# Model: one rise/fall offset misses the slow ring at ss_hot by 6%

**Failure.** On the drawn ring the model's slow period at ss_hot was 3,591 ps against the extracted
ring's 3,826 ps (6.15%; model_slow fails), while the other corners were within 1.9%. Model bench,
`signoff sim signoff/entropy.toml model --corner ss_hot --samples 0` at 958ce65 and again at
26483c0 (extracted c_stage and str_ring).

**Cause.** The model carried the stage's rise/fall as one offset, the difference of the rising and
falling fits' Dmean, and gave both polarities the same smean. At ss_hot the slow chain's cadence
fits (benches/model_stage.sp, its data of that run) have nearly equal Dmean (799.1 and 797.3 ps)
but vertices 98 ps apart in u (smean 241.2 ps rising, 339.4 ps falling): the slowed reverse path
delays a falling Q less than a rising one. At the slow ring's operating point (u of about 368 ps) a
rising Q comes about 88 ps after a falling one; the model, seeing +1.8 ps, ran almost evenly
(high - low -7.9 ps against the ring's -276 ps), and an alternating ring is slower than an even
one. At the other corners the two smeans differ too, but the Dmean offset happened to carry most of
the effect.

**Fix.** `str_ring_model` takes the reverse rise/fall as well (RISEFALL_REV_PS, Drr of a rising Q
less a falling Q's, as `measure/stage.tcl` fits it) and fires each polarity with its own smean. The
slow error at ss_hot falls to 1.99% and no corner is worse than 1.99% (doc/attempts/model_slow.md,
attempt 3; doc/benches/model.md). tcltest cases check the event form against the period equation
with no offsets and the symmetry of a reverse rise/fall of either sign (measure/tests/model.test).
