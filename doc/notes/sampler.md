# sampler and tg_dff: design failures met

Figures marked *bench* are from `benches/sampler.sp` through `signoff sim signoff/entropy.toml
sampler --corner C`, on the schematic netlist of `tg_dff` (kit models, estimated wire loads); the
bench is defined in doc/benches/sampler.md. Figures of sections 1 and 2 (first cut) came from
benches that were not committed: regeneration was measured there by bisecting the D arrival
against the CK edge to the capture threshold, then stepping D earlier by 10 ps down to 0.1 fs and
fitting clk-to-Q against ln(distance), for one flop on a clock net loaded as in the sampler.

## 1. Feedback transmission gates stall the latch loops at ss_cold

**Failure.** The first cut held both latches with an inverter and a feedback TG. At ss, 1.62 V, -40
C, with D arriving near the capture threshold, the master stayed near mid-rail for more than a
nanosecond. During that time there was 0.26 V across the feedback TG, which was nominally on.

**Cause.** At this corner the kit's thresholds are about Vtn = 0.84 V and |Vtp| = 0.87 V (W = 0.84
um, at an inverter's trip point). A TG that passes a mid-rail level then has both devices
subthreshold (its N also carries body effect), so the loop runs through a very high resistance.

**Fix.** Each latch holds with a clocked inverter (a 2-high stack, with the enable device next to
the output). The enable devices see the full rail as gate drive, and no TG is left inside a
regenerating loop.

## 2. Regeneration time constant at ss_cold far above the settling budget

**Failure.** With standard devices in the master loop the time constant was tt 32 ps, ss_hot
51 ps, ff_cold 20 ps and ss_cold 330-350 ps (first cut). The architecture's target is tau <= 100 ps
at every corner; at 330 ps about 1.5e-3 of samples would be late.

**Cause.** At ss, 1.62 V, -40 C, Vtn + |Vtp| of the standard devices (about 1.71 V) exceeds VDD, so
the balance point of any static CMOS latch built from them is subthreshold in both devices.
Sizing does not help: gm and capacitance scale together (N 0.42 / P 0.84 gave about 380 ps,
N 1.68 / P 3.36 about 260 ps).

**Fix.** The master loop (inverter MN1/MP1/MP1B and keeper data devices MN2/MP2) uses the kit's
1.8 V low-Vt devices: nfet_01v8_lvt at L = 0.15 um, pfet_01v8_lvt at L = 0.35 um (the kit has no
low-Vt P model below L = 0.35 um; at L = 0.35 um its width bins are 0.42, 0.55, 1.0, 3.0 um and
up, so MP1 is two 1.0 um fingers). An inverter of low-Vt N 0.42 / P 1.0 trips at 0.52 VDD at
ss_cold (DC sweep). A standard P with a low-Vt N was tried (candidate B in doc/attempts/sampler_delta.md): tau 200 ps at
ss_cold, as the standard P stays near threshold.

**Result (bench, final schematic).** tau 34.0 ps (tt), 52.0 ps (ss_cold), 61.6 ps (ss_hot),
21.1 ps (ff_cold). Window at 1.45 ns: 4.3e-4 fs at ss_cold, 1.1e-2 fs at ss_hot, so the late odds
at a 1 GHz ring are 1.1e-8 and 2.9e-7 a sample, against about 1.5e-3 in the first cut.

## 3. Capture offset between rising and falling phase edges

**Failure.** The sampled raw bit was 1 in 11% (tt) to 30% of samples (first cut, top bench). The
bench measures the offset delta (a rising phase edge is seen delta later than a falling one):
first cut +12.6 ps at tt, +1.6 ps at ff_cold. With the low-Vt master and a single input inverter
(commit 848b208), delta was +7.2 ps (tt), +7.8 ps (ss_cold), +38.1 ps (ss_hot). The budget is
0.07 T/13: 4 ps at ff_cold, about 5.4 ps at tt, 9 ps at ss_cold.

**Cause.** Three terms, each drifting differently over the corners:
- *The master TG closes in two steps.* MNT1 (gate CKB) turns off one inverter before MPT1 (gate
  CKP). The device that closes last passes one polarity better than the other. Widening MPT1 from
  0.42 to 0.84 um moved delta by +44 ps at ss_cold (single input inverter; scratch netlists of
  section 4, so the figure is indicative); its weight depends on
  how well the P conducts at mid-rail, which changes with temperature.
- *One input inverter is unpaired.* A rising D reached the master through an N-driven transition
  (DN falling), a falling D through a P-driven one. At ss_hot the standard N is the weaker device:
  D to DN took 106 ps falling against 83 ps rising (ss_cold: 97 and 105 ps), which alone moved
  delta by about 30 ps between ss_cold and ss_hot.
- *The low-Vt loop's trip point drifts with process.* It is 0.50 VDD at ss_cold and 0.44 VDD at
  ff_cold (low-Vt N 0.64 / P 1.0), so the node that drives the loop reaches it earlier on one edge
  at ff than at ss.

**Fix.** A second input inverter (MN0B/MP0B, N 0.84 / P 1.68, the same P/N ratio as the minimum
input inverter) now drives the master TG, so each D edge passes one N-driven and one P-driven
transition before the master (DN and DNN) and the standard N/P drift cancels between them. The
outputs are taken so that Q = D again (Q = not S, QB = not SB). The remaining process term is
centred with two widths: MP1 as two 1.0 um low-Vt fingers (raises the trip point, which moves
the slow corners more than the fast ones) and MPT1 1.48 um (moves the slow corners down more than
the fast ones). The ring still sees the one minimum inverter.

**Result (bench, final schematic).** delta -3.16 ps (tt), +2.27 ps (ss_cold), +7.37 ps (ss_hot),
-3.08 ps (ff_cold). Inside the budget at ff_cold, tt and ss_cold; ss_hot has no budget figure
(no fast-range period was measured there) and is the largest. The route to these widths is in
doc/attempts/sampler_delta.md.

**Cost.** Clock-to-Q from the CLK pin (phase 100 ps before the balance point) is 327 ps (tt),
503 ps (ss_cold), 487 ps (ss_hot), 231 ps (ff_cold), against 0.9 ns for clock buffer and flop in the
settling budget. The second input inverter switches at the ring's rate: about 4 fF a flop more on
switching nodes than the first cut.

## 4. A scratch deck that did not match the schematic

Hand-written candidate netlists, run in decks outside the project while sizing, left nrd, nrs,
sa, sb and sd off the devices they added, where the schematic sets them to 0. The kit's models
then apply a different length-of-diffusion stress, and the balance point of a rising D moved by
7 ps against the schematic's (tt). Only runs through the schematic netlist are quoted as results.

## The bench's start-up behind the revision-3 stage

With the drawn revision-3 stage as the phase's driver, the sampler bench stopped at ss_hot with
"the earliest fall run has no Q crossing". Cause: the bench's first CLK edge (1.0 ns) loads the
phase's starting level, and the slower driver (F at 0.4 ns, Dff some 560 ps at ss_hot) had not
settled on it, so the flop held the wrong start and the measured edge found nothing to change.
Fix: the first CLK edge at 1.25 ns (benches/sampler.sp); the measured edge stays at 2.5 ns.
