# Model: the static stage fit misses the slow ring by 9%

**Failure.** With the parameters of the stage bench's sweep (`benches/stage.sp`, each input edge
2 to 4 ns after the stage's previous event), the model's slow period at tt was 2063 ps against the
ring's 1893 ps (9.0%, model_slow fails); the fast period 1126 ps against 1110 ps (1.4%).
Model bench at tt, schematic, the ring from `benches/model_ring.sp`.

**Cause.** The stage is faster at the ring's own cadence than after a long rest. Measured inside
the ring (slow range, tt, schematic; u = (tF - tR)/2, y = tQ - (tF + tR)/2): rising events at
u = 167 ps, y = 457.8 ps, and falling ones at u = 197 ps, y = 488.7 ps, where the static fit gives
549.7 ps and 506.2 ps. One stage driven with every source toggling each 946 ps (the slow ring's
T/2) gives y = 457.7 ps at u = 159 ps and 492.3 ps at u = 207 ps: the ring's values. The slowed
reverse path (the MOS capacitors behind their transmission gates on X and QB) has not settled
from its previous edge when the next one comes, so the rising event, which waits on it, is about
90 ps early. The fast range, whose reverse path carries no capacitor, moves by 10 ps at most.
The model's firing rule has no memory of the previous edge, so the parameters must be taken where
the ring works.

**Fix.** The model bench fits the stage a second time at the cadence of the static fit's own
period equation (`benches/model_stage.sp`: every source toggles each T/2; a vernier sweep moves
the half-separation a few ps a cycle) and gives those parameters to the model. At tt the slow
error falls from 9.0% to 1.7% and the fast one stays at 1.4%; over the four corners the static
fit misses the slow ring by 4.4-9.0% and the cadence fit by 0.9-3.3% (doc/benches/model.md). The cadence comes from the
stage alone (its static fit), not from the ring.
