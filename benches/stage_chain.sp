* one c_stage (xd) between the stages that drive its F and RB, loaded as in the ring
* Shared by the stage bench and the model bench's stage deck (doc/benches/stage.md); the deck
* includes benches/wires.sp for cwire_p and cwire_qb. Ports: the forward and reverse sources, SLOW,
* the nodes F, R (RB's driver's Q) and Q that the decks record, and VDD.
* vxd (0 V) carries xd's own supply current, i(v.XCHAIN.vxd) in a deck: the stage bench integrates
* it for the energy of one stage (its Q and QB loads, the neighbours' gates and wires included).
.subckt stage_chain fs rs sl f r q vdd
* xa follows the forward source (both inputs tied to it) and drives F; xb follows the reverse
* source and drives RB from its QB, so that F and RB have a stage's own edges
xa fs fs 0 0 sl f fab vdd 0 c_stage
xb rs rs 0 0 sl r rb vdd 0 c_stage
vxd vdd vddd 0
xd f rb 0 0 sl q qb vddd 0 c_stage
* the ring's loads: the next stage's F and a flop's D on Q, the previous stage's RB on QB, and the
* same on F and R, so that the driving edges are the ring's too
xlq q fs 0 0 sl lq lqb vdd 0 c_stage
xlqb rs qb 0 0 sl lb lbb vdd 0 c_stage
xlr r fs 0 0 sl lr lrb vdd 0 c_stage
xffq q 0 ffq ffqb vdd 0 tg_dff
xfff f 0 fff fffb vdd 0 tg_dff
xffr r 0 ffr ffrb vdd 0 tg_dff
cwq q 0 {cwire_p}
cwqb qb 0 {cwire_qb}
cwf f 0 {cwire_p}
cwrb rb 0 {cwire_qb}
cwr r 0 {cwire_p}
.ends
