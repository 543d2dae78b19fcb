# sampler and tg_dff: design failures met

Figures are from the schematic netlist of `tg_dff` (kit models, ngspice through `signoff sim`), with
benches that are not committed to the repository. Flop regeneration was measured by bisecting the D
arrival against the CK edge to the capture threshold, then stepping D earlier by 10 ps down to 0.1
fs and fitting clk-to-Q against ln(distance). That was done for one flop on a clock net loaded as in
the sampler.

## 1. Feedback transmission gates stall the latch loops at ss_cold

**Failure.** The first cut held both latches with an inverter and a feedback TG. At ss, 1.62 V, -40
C, with D arriving near the capture threshold, the master stayed near mid-rail for more than a
nanosecond. During that time there was 0.26 V across the feedback TG, which was nominally on.

**Cause.** At this corner the kit's thresholds are about Vtn = 0.84 V and |Vtp| = 0.87 V (W = 0.84
um, at an inverter's trip point). A TG that passes a mid-rail level then has both devices
subthreshold (its N also carries body effect), so the loop runs through a very high resistance.

**Fix.** Each latch now holds with a clocked inverter (a 2-high stack, with the enable device next
to the output). The enable devices see the full rail as gate drive, and no TG is left inside a
regenerating loop. The time constant at tt was 38 ps with the TG keepers, and is 32 ps in the final
cell. At ss_cold it did not improve: see 2.

## 2. Regeneration time constant at ss_cold is far above the settling budget's 50 ps

**Failure.** Time constant (slope of clk-to-Q against ln of the D distance from the threshold): tt
32 ps, ss_hot 51 ps, ff_cold 20 ps, ss_cold 330-350 ps. The settling budget assumes about 50 ps at
the slowest corner (late odds below e^-12 a sample with 0.6 ns of slack).

**Cause.** At ss, 1.62 V, -40 C, Vtn + |Vtp| (about 1.71 V) exceeds VDD. The balance point of any
static CMOS latch is therefore subthreshold in both devices. An N 0.84 / P 1.68 inverter at its trip
point carries 0.9 uA, with gm (N plus P) of 36 uS. Sizing helps little, because gm and capacitance
scale together. A wide N gains about 60 mV of threshold, but a wide P loses about as much. With
every master loop device at minimum (N 0.42 / P 0.84), the slope settles near 380 ps; at four times
that width (N 1.68 / P 3.36), near 260 ps. The wider loop would multiply the master's switching
power while CK is low. That was not simulated at that size. At the final sizes, the input inverters
and masters already take 0.27 mW of the 0.4 mW at tt. The final cell has N 0.84 / P 1.68 in the
master inverter and a minimum keeper.

**Consequence (estimate).** For OUT to settle, Q must cross 50% within about 1.45 ns of the CLK pin
(3 ns less 0.7 ns of XOR and 0.8 ns of buffer). At ss_cold that takes D more than about 0.07 ps from
the threshold on either side. Each phase has 0.8 edges/ns at 400 MHz, so the odds are about 1e-4 a
flop a sample, or 1.5e-3 a sample over 13 flops, against about 6e-6 in the budget. The top bench
takes 2,600 captures, so it can expect about 0.3 late captures at ss_cold. Whether one appears
depends on its deterministic phases.

**Fix (not in this cut; it changes the architecture).**
- (a) The recorded fallback: a parity register before the output buffer, which puts OUT one cycle
  later. The flops then have nearly a clock period to resolve, about e^-(8 ns / 0.35 ns). The
  register samples an X that has already settled.
- (b) A sense-amplifier master. It regenerates from precharged nodes, with its cross-coupled pair in
  strong inversion. It would sit behind the same D inverter, so the ring still sees one constant
  load. The blocks table's "TG master-slave" would change, and this was not simulated.

Sizing within the TG master-slave cannot reach 50 ps at this corner.
