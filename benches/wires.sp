* stage-to-stage wire loads of the drawn ring, for the benches that load one stage as in the ring
* Extracted str_ring (build/layout/wires.txt, capacitance only): P 2.4-4.1 fF (mean 3.1) from a
* stage's Q to the next stage's F and its flop; QB 2.5-3.2 fF (mean 2.9) back to the previous
* stage's RB (doc/benches/stage.md). Included by benches/stage.sp, model_stage.sp, sampler.sp and
* model_noise.sp; the ring benches simulate the extracted ring itself.
.param cwire_p=3f cwire_qb=2.9f
