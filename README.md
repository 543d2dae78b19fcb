# temporing-entropy

Transistor-level entropy source for the hardware security module of an automotive gateway
chip, on SKY130 (1.8 V devices only). A 13-stage self-timed ring of Muller C-elements runs in
the Charlie effect's evenly spaced mode; RANGE loads 6 tokens (fast) or 4 (slow) at reset, and in
the slow range SLOW switches MOS capacitors onto each stage's reverse path so that both ranges sit
near the top of their Charlie curves.
Thirteen transmission-gate flip-flops sample its phases at 100 MHz, a dual-rail
transmission-gate XOR tree folds them into one raw bit, and a tapered buffer drives it into
2 pF. Limits: the specification's, locked in `signoff/entropy.limits.toml`.

```
 RANGE RST                    CLK (100 MHz)
   |    |                      |
 +-v----v-------+  P[12:0]  +--v--------------+ Q,QB[12:0] +-----------+  X  +------------+
 | str_ring     |---------->| sampler         |----------->| xor_tree  |---->| out_buffer |--> OUT
 | RANGE latch  |           | clock buffer +  |            | 12 tg_xor |     | x4 taper   |   (2 pF)
 | preset decode|           | 13 x tg_dff     |            | 4 levels  |     +------------+    |
 | SLOW buffer  |           | (low-Vt master) |            +-----------+                       |
 | 13 x c_stage |           +-----------------+                                      raw bit    v
 +--------------+                                                     +--------------------------+
                                                                      | health_test (RTL)        |
 model/str_model.sv: event form (Dff, Drr, Dch, rise/fall, delta      | RCT + APT, one bit in K  |--> FAIL, DONE
 from one stage at each corner) and decimated phase form ------------>| (its bench runs on the   |
                                                                      |  decimated model)        |
                                                                      +--------------------------+
```

Pins of `trng_top`: VDD, VSS (1.62-1.98 V, -40 to 125 C); RST (active high, asynchronous, at
least 5 ns; needed after power-up); RANGE (1 fast, 0 slow; held in a latch that is transparent while RST is high, so it must be
stable from RST rising to 2 ns after RST falls, and is ignored while RST is low); CLK (100 MHz); OUT (parity of the 13 phases sampled at the last CLK rising edge,
valid 3 ns after it, into 2 pF).

## Results

Figures from one whole CI run ("run M": `HOME=$(mktemp -d) CI=true bash .ci/run` on a clean
clone at be5f739, with ../shared beside it, on a machine of 8 cores): exit 0, CI wall time 3,905
s (both configurations side by side); `signoff/str_ring.toml` SIGNOFF PASS (DRC, LVS, extraction,
spread_fast at every corner, the layout fault); `signoff/entropy.toml` SIGNOFF OPEN (spec: 29 of
40 items passed in 3,617 s, every miss on signoff/pending; faults: 3 of 3 caught in 283 s;
tcltest 287 passed). The locked limits now stand longest bench first and hold the lock rows in a
bench of their own (`lock`, measure/lock.tcl): the ring bench's deck at the 20 mismatch samples of
each slow corner, on the **schematic** ring, as the specification names it (doc/benches/lock.md).
Every other row repeats run L (the whole run at 6ef44f3) figure for figure; the CPU-s per bench
and the order of the runs are in doc/notes/ci_time.md.
`signoff/entropy.toml` judges every other row on the **drawn ring**:
c_stage and str_ring carry their layout keys, so every deck bench simulates their capacitance-only
extraction, with the schematics of the blocks not drawn (tg_dff, tg_xor, out_buffer; signoff
labels such mixed rows "schematic"). `signoff/str_ring.toml` judges the drawn ring alone. "worst"
is the worst of the four corners tt, ss_cold (ss, 1.62 V, -40 C), ss_hot (ss, 1.62 V, 125 C) and
ff_cold (ff, 1.98 V, -40 C); lock rows are the worst of 20 mismatch samples at each slow corner.
The stage is revision 3 (2-high stacks, low-Vt pfets, force devices for SET and CLR on N), sized
on its extracted layout (doc/notes/c_stage_rev3_sizing.md).

| row | limit | worst (corner) | range over corners | source | status |
|---|---|---|---|---|---|
| spread_fast (ring) | <= 10% | 3.07% (ff_cold) | 0.27% (ss_hot) to 3.07%; 1.24% at tt; on the schematic ring 7.39% at most over the lock bench's 40 samples | extracted ring | met |
| spread_slow (ring) | <= 10% | 5.34% (ff_cold) | 1.11% (ss_cold) to 5.34%; 3.42% at tt; on the schematic ring 5.10% at most over the lock bench's 40 samples | extracted ring | met |
| freq_fast (ring) | >= 300 MHz | 350 MHz (ss_hot) | 350 to 816 MHz; 548 MHz at tt | extracted ring | met |
| period_ratio (ring) | >= 1.2 | 1.765 (ss_hot) | 1.765 to 1.849; 1.821 at tt | extracted ring | met |
| lock_fast (lock, 20 samples) | <= 30 ns | 0 ns | 40 of 40 samples at 0 ns | schematic ring | met; margin open (lock_fast_margin) |
| lock_slow (lock, 20 samples) | <= 30 ns | 15.7 ns (ss_hot sample 8) | the specification runs this row on the schematic; there this bench's 40 samples lock (worst slow spread 5.10%), but other draws of the same schematic held rings that never locked in the slow range, and the margin row misses | schematic ring | **open** (lock_slow_margin) |
| lock_slow_margin, lock_fast_margin (lock, own rows) | sigma of (high - low) / period over 20 samples <= 1.67% | 2.46% slow, 2.29% fast (ss_cold) | 1.97% slow, 1.92% fast at ss_hot: a ring that never locks is 3.9 sigma away in the slow range at ss_cold; the tail is longer than a normal one's, so this is no failure rate (doc/notes/lock_margin.md; attempts 7-10 in doc/attempts/lock_slow.md) | schematic ring | **open** |
| settle (top) | <= 10% | 0.0092% (ff_cold) | 0.0047% to 0.0092% | extracted ring | met |
| power_fast (top) | <= 3 mW | 2.85 mW (tt, ring at 548 MHz) | the architecture's budget of 2.7 mW is missed by 0.15 mW | extracted ring | met |
| function_tt, function_all (top) | 0 | 0 | 0 at every corner | extracted ring | met |
| settle_slow (top_slow, own row) | <= 10% | 0.0097% (ff_cold) | 0.0047% to 0.0097% | extracted ring | met |
| function_slow (top_slow, own row) | 0 | 0 | 0 at every corner | extracted ring | met |
| out_duty_fast (top, own rows) | 35-65%, 40-60% at tt | 73% (ss_hot) | 51.5% (ff_cold) to 73%; 58% at tt | extracted ring | **open** (ss_hot; met at tt) |
| out_duty_slow (top_slow, own rows) | 35-65%, 40-60% at tt | 25% (ff_cold) | 25% to 52.5%; 39.5% at tt | extracted ring | **open** (ff_cold and tt) |
| parity_duty_fast (ring, own row) | 40-60% | 31.9% (ff_cold) | 31.9% to 51.9%; 43.4% at tt | extracted ring | **open** (ff_cold) |
| parity_duty_slow (ring, own row) | 40-60% | 16.7% (ff_cold) | 16.7% to 44.8%; 30.0% at tt | extracted ring | **open** |
| preset_from_any_state (preset, own row) | 0 errors at ss_cold | 0 | 39 of 39 nodes started opposite their presets; 4 tokens and the reference ring's period | extracted ring | met |
| stage_slope_fast, stage_slope_slow (stage, own rows) | 0.1-0.6 | 0.231 fast (ss_cold), 0.311 slow (ss_cold) | fast 0.231-0.315, slow 0.243-0.311 | extracted stage | met |
| sampler_tau (sampler, own row) | <= 100 ps | 61.6 ps (ss_hot) | 21.1 to 61.6 ps | extracted stage, flop schematic | met |
| sampler_delta (sampler, own rows a corner) | +-4 ff_cold, +-5.4 tt, +-9 ss | -47.9 ps (ss_hot) | worst pairing over the level held: -31.5 (tt), -41.7 (ss_cold), -47.9 (ss_hot), -22.6 (ff_cold); with the old level held on both edges -4.49, +2.39, +1.38, -3.84 | extracted stage, flop schematic | **open** (every corner) |
| spread_fast (str_ring.toml, drawn ring alone) | <= 10% | 3.04% (ff_cold) | 0.26% (ss_hot) to 3.04%; the fast ring alone (benches/ring_fast.sp, release + 70 ns) | extracted ring | met |
| DRC, LVS, extraction (c_stage, str_ring) | zero errors, match | 0 errors, match | c_stage 158.6 um2, str_ring 2,886.3 um2 | drawn layout | met |
| model_fast, model_slow, model_fast_tt (model) | <= 5% | 0.85% fast (ss_hot), 3.25% slow (ss_cold) | fast 0.04-0.85% (0.56% at tt), slow 0.59-3.25%; the stage fit at the ring's cadence with each polarity's Charlie parameter held at the static fit's (doc/notes/model_cadence_rev3.md) | model against the extracted ring | met |
| health_bench, health_reset (health) | 0 | 0 failed checks, 0 unknowns | with the revision-2 ring's K and cutoffs: the revision-3 claim (0.0221 bits at K = 2,000) puts the APT cutoff at its window and the bench counts 2 failed checks with it (doc/notes/health_claim.md, section 4; pending) | model, Icarus | met (claim open) |
| flow_violations, slack_slow, slack_fast (flow) | 0, >= 0 ns | 0; 0.310 ns slow, 0.149 ns fast | | flow's routed layout | met |
| jitter_stage, min_entropy (stretch, estimate) | | 54-184 fs a stage; 0.00097 bits a raw bit (slow range, ss_cold) | min_entropy 0.00097-0.0012 (the least range at each corner) | model, extracted stage | printed only |
| ripple (stretch) | <= 1 | 0.848 (ss_hot) | 0.551 to 0.848; 0.677 at tt | extracted ring | printed only |
| ring_area (stretch) | <= 2,500 um2 | 2,886 um2 | | drawn layout | printed only |

Other figures of the same run: the top bench prints the ring frequency beside the power (fast:
548 MHz and 2.85 mW at tt, which meets the 3 mW row but not the architecture's budget of 2.7 mW;
the stage bench's energy, 0.284 pJ a stage and a period, gives 1.99 mW for the ring alone) and the
closest approach of a phase edge to the flops' clock over the 200 cycles (0.05 to 0.70 ps). The
stage bench's period equation (extracted stage, drawn-wire estimates) gives 1,859 ps at tt against
the ring's 1,824 ps. The preset bench at ss_cold: reset current 747 uA for the ring while RST holds,
127 uA for a SET fight (nfet against the low-Vt pfet stack) and 244 uA for a CLR fight. The drawn
stage is 26% slower than its schematic (doc/notes/c_stage_rev3_sizing.md), so it was sized on its
extraction. Planted faults, all four caught in run M: stage 3's reverse wire on the wrong
neighbour in the layout (LVS, str_ring.toml); the health test's RCT compare off by two samples
(health_bench 6); stage 6's SLOW tied on (model_fast_tt 31.3%: the drawn ring with one slow stage
runs at 2,671 ps at tt, the model of one healthy stage at 1,834 ps; run K gave model_fast
27.7-33.4% at all four corners); stage 7's decoded preset lines swapped (the preset bench counts
6 tokens in the slow range at ss_cold: preset_errors 4).

## Use

Two commands do all the set-up and work, from the project's root:

    make run     # the main job: the whole circuit (top bench) at typical on the drawn ring,
                 # with its figures; it builds the netlists and the layout first, and the
                 # simulation takes about 40 minutes (37 on a fresh clone with an empty
                 # HOME on the machine of run K, ngspice 2,227 CPU-s)
    make test    # builds everything from source, runs the measurement tests and signoff run
                 # on each configuration in signoff/ (side by side); fails on any failure
                 # (65 minutes on the 8 cores of run M)

The project needs `signoff`, its sign-off tool, and ngspice, xschem, Magic, Netgen, KLayout,
Icarus Verilog, Yosys, OpenROAD with its flow scripts, tclsh and make, and gnuplot for the
plots (CI:
`.ci/run` installs what it uses). The last line of a `signoff run` is its verdict: only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list `signoff/pending`, which `make test` prints; no release is cut while a row stands there.

## Files

| path | what |
|---|---|
| `cells/*.sch`, `*.sym` | leaf cells in xschem: `c_stage`, `tg_dff`, `tg_xor`, `out_buffer`, `ref_iro5` (bench only); the Makefile netlists them into `build/xschem/` |
| `spice/` | levels above: `str_ring`, `sampler`, `xor_tree`, `trng_top` |
| `benches/` | ngspice decks: `ring`, `top` and `top_slow` (one body, `top_body.inc`), `stage`, `preset`, `sampler`, `ripple`, and the model bench's `model_stage`, `model_ring`, `model_noise`; `stage_chain.sp` (the stage under test and its neighbours, shared by `stage` and `model_stage`) and `wires.sp` (the drawn stage-to-stage wire loads); definitions in `doc/benches/` |
| `layout/` | `str_ring.tcl` (Magic Tcl, the kit's device generators): `make layout` draws `c_stage` and `str_ring` into `build/layout/`; `make layout-png` draws `doc/layout.png` |
| `crossings/` | the crossings of the ranges, run once outside CI by `make crossings` (doc/crossings.md) |
| `measure/` | Tcl measurements (period, intervals, spread, lock, settle, parity, the stage fit), the command benches (`model.tcl`, `lock.tcl`: the ring deck on the schematic ring at the mismatch samples, `health.tcl`) and their tcltest cases |
| `signoff/` | `entropy.toml` (kind models, the whole IP), `str_ring.toml` (kind analog, the drawn ring), the locked limits, `pending` |
| `model/` | `str_model.sv`: the ring's real-number model (event form and decimated phase form), and its Icarus bench `model_tb.sv` |
| `rtl/`, `tb/` | `health_test.sv` (the start-up health test) and `health_params.svh` (K and cutoffs, written by `measure/claim.tcl`); its self-checking bench and reset test |
| `flow/` | the kit's stock OpenROAD flow of the health test (`config.mk`, `constraint.sdc`, `run.sh`) |
| `plots/` | gnuplot scripts of the datasheet's plots (`make plots` from a whole run) |
| `tests/faults/` | planted faults, each a patch that signoff applies to a copy |
| `tests/cases/` | inputs written for the tests |
| `doc/` | `datasheet.md`, `design_review.rst`, `blocks.md` (levels and ports), `layout.md`, `crossings.md`, bench definitions (`benches/`), design notes (`notes/`), records of attempts (`attempts/`) |
