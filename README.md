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
stable from 2 ns before to 2 ns after RST falls, and is ignored while RST is low); CLK (100 MHz); OUT (parity of the 13 phases sampled at the last CLK rising edge,
valid 3 ns after it, into 2 pF).

## Results

Figures from one whole CI run (`HOME=$(mktemp -d) CI=true bash .ci/run`, "run E") on a clean
clone at af26277: exit 0, CI wall time 6,383 s (both configurations side by side); `signoff/entropy.toml`
SIGNOFF OPEN (spec 28 of 36 in 4,900 s, every miss on the pending list; faults 3 of 3 in 1,373 s),
`signoff/str_ring.toml` SIGNOFF PASS (DRC, LVS, extraction, spread_fast at every corner, the layout
fault); tcltest 231 passed. Every ring, top, stage, sampler and ripple figure equals the run at
958ce65. The later commit 7466369 writes the health test's K and cutoffs from the drawn ring
(health and flow rows below from `signoff sim signoff/entropy.toml health` and `... flow` on it);
later commits change documents only. `signoff/entropy.toml` judges
every row on the **drawn ring**: c_stage and str_ring carry their layout keys, so every bench
simulates their capacitance-only extraction, with the schematics of the blocks not drawn yet
(tg_dff, tg_xor, out_buffer; signoff labels such mixed rows "schematic"). `signoff/str_ring.toml`
judges the drawn ring alone. "worst" is the worst of the four corners tt, ss_cold (ss, 1.62 V,
-40 C), ss_hot (ss, 1.62 V, 125 C) and ff_cold (ff, 1.98 V, -40 C); lock rows are worst of 20
mismatch samples at each slow corner.

| row | limit | worst (corner) | range over corners | source | status |
|---|---|---|---|---|---|
| spread_fast (ring) | <= 10% | 4.77% (ss_hot) | 0.90% (ff_cold) to 4.77%; 2.17% at tt | extracted ring | met |
| spread_slow (ring) | <= 10% | 8.60% (ss_cold) | 3.46% (tt) to 8.60% | extracted ring | met |
| freq_fast (ring) | >= 300 MHz | 378 MHz (ss_cold) | 378 to 861 MHz; 605 MHz at tt | extracted ring | met |
| period_ratio (ring) | >= 1.2 | 1.497 (ss_cold) | 1.497 to 1.602; 1.551 at tt | extracted ring | met |
| lock_fast (ring, 20 samples) | <= 30 ns | 9.02 ns (ss_cold sample 14) | 40 of 40 samples within 9.02 ns | extracted ring | met |
| lock_slow (ring, 20 samples) | <= 30 ns | 89.7 ns (ss_hot sample 20) | 34 of 40 within 18.8 ns; ss_cold 2, 3, 5, 17, 18 and ss_hot 20 never lock | extracted ring | **open** |
| settle (top) | <= 10% | 0.0084% (ff_cold) | 0.0035% to 0.0084% | extracted ring | met |
| power_fast (top) | <= 3 mW | 2.45 mW (tt, ring at 604 MHz) | | extracted ring | met |
| function_tt, function_all (top) | 0 | 0 | 0 at every corner | extracted ring | met |
| settle_slow (top_slow, own row) | <= 10% | 0.0059% (ff_cold) | 0.0050% to 0.0059% | extracted ring | met |
| function_slow (top_slow, own row) | 0 | 0 | 0 at every corner | extracted ring | met |
| out_duty_fast (top, own rows) | 35-65%, 40-60% at tt | 14% (ss_hot) | 14% to 68%; 43.5% at tt | extracted ring | **open** (met at tt) |
| out_duty_slow (top_slow, own rows) | 35-65%, 40-60% at tt | 6.5% (ss_hot), 95% (ff_cold) | 6.5% to 95%; 91.5% at tt | extracted ring | **open** |
| parity_duty_fast (ring, own row) | 40-60% | 17.8% (ss_hot) | 17.8% to 60.6%; 36.6% at tt | extracted ring | **open** |
| parity_duty_slow (ring, own row) | 40-60% | 3.7% (ss_hot) | 3.7% to 94.6%; 72.9% at tt | extracted ring | **open** |
| stage_slope_fast, stage_slope_slow (stage, own rows) | 0.1-0.6 | 0.103 fast (ss_cold), 0.492 slow (ss_hot) | fast 0.103-0.226, slow 0.253-0.492 | extracted stage | met |
| sampler_tau (sampler, own row) | <= 100 ps | 61.6 ps (ss_hot) | 21.1 to 61.6 ps | extracted stage, flop schematic | met |
| sampler_delta (sampler, own rows a corner) | +-4 ff_cold, +-5.4 tt, +-9 ss | +19.0 ps (ss_hot) | -4.49 (ff_cold), -0.51 (tt), +8.25 (ss_cold), +19.0 (ss_hot) | extracted stage, flop schematic | **open** at ss_hot and ff_cold |
| spread_fast (str_ring.toml, drawn ring alone) | <= 10% | 4.77% (ss_hot) | 0.90% to 4.77%, as in entropy.toml | extracted ring | met |
| DRC, LVS, extraction (c_stage, str_ring) | zero errors, match | 0 errors, match | c_stage 144.5 um2, str_ring 2,699 um2 | drawn layout | met |
| model_fast (model) | <= 5% | 0.67% (ss_cold) | 0.04% (ss_hot) to 0.67% | model against the extracted ring | met |
| model_slow (model) | <= 5% | 1.99% (ss_hot) | 0.00% (ff_cold) to 1.99% | model against the extracted ring | met (6.15% at ss_hot before the model took the reverse rise/fall) |
| health_bench, health_reset (health) | 0 | 0 failed checks, 0 unknowns | | model, Icarus | met |
| flow_violations, slack_slow, slack_fast (flow) | 0, >= 0 ns | 0; 0.310 ns slow, 0.149 ns fast (7466369; 0.288 and 0.129 ns in run E, RCT cutoff 406) | | flow's routed layout | met |
| jitter_stage (stretch, estimate) | | 163 fs (ss_hot) | 59 to 163 fs | .noise, extracted stage | printed only |
| min_entropy (stretch, estimate) | | 0.0015 bits (ss_cold) | 0.0015 to 0.0030 bits per raw bit | model | printed only |
| ripple (stretch) | <= 1 | 1.018 (ss_hot) | 0.858 to 1.018 | extracted ring | printed only |
| ring_area (stretch) | <= 2,500 um2 | 2,699 um2 | | drawn layout | printed only |

Other figures of the same run: the whole-circuit benches print the ring frequency beside the power
(fast: 604 MHz and 2.45 mW at tt) and the closest approach of a phase edge to the flops' clock over
the 200 cycles (0.02 to 10.9 ps: a noiseless run passes settle on this walk, with tau at most
61.6 ps). The stage bench with the drawn stage-to-stage wires: Dff 333.5 ps, Drr 436.0 ps (fast)
and 909.8 ps (slow) at tt; its period equation lands within 0.1-2.1% of the drawn ring's period at
every corner. The sampled duty follows the ring's own parity duty, whose high/low alternation
drifts with temperature (doc/attempts/parity_duty.md). The drawn ring runs at 67% of its
schematic's speed at tt (900 MHz on the schematic, run at a102a13), and c_stage's reverse path was
resized for its drawn wires (doc/notes/drawn_reverse_path.md). The health test's K and cutoffs
come from the drawn ring with 20 mismatch samples of the model bench at tt: claim 0.0290 bits a
test sample at K = 2,000, RCT 690, APT 1,022 of 1,024 (doc/benches/health.md). Crossings of the
ranges (run once outside CI, on the extracted ring and stage): doc/crossings.md. Planted faults: stage 7's decoded preset
lines swapped (caught by spread_slow), stage 3's reverse wire landed on the wrong neighbour in
the layout (caught by LVS), stage 6's SLOW tied to VDD (caught by model_fast) and the health
test's RCT compare off by two samples (caught by health_bench); the two ring faults are patches
of spice/str_ring.sp from which the layout is rebuilt.

## Use

Two commands do all the set-up and work, from the project's root:

    make run     # the main job: the whole circuit (top bench) at typical on the drawn ring,
                 # with its figures; it builds the netlists and the layout first, and the
                 # simulation takes about 20-30 minutes
    make test    # builds everything from source, runs the measurement tests and signoff run
                 # on each configuration in signoff/ (side by side); fails on any failure
                 # (about 100 minutes on 8 cores)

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
| `measure/` | Tcl measurements (period, intervals, spread, lock, settle, parity, the stage fit) and their tcltest cases |
| `signoff/` | `entropy.toml` (kind models, the whole IP), `str_ring.toml` (kind analog, the drawn ring), the locked limits, `pending` |
| `model/` | `str_model.sv`: the ring's real-number model (event form and decimated phase form), and its Icarus bench `model_tb.sv` |
| `rtl/`, `tb/` | `health_test.sv` (the start-up health test) and `health_params.svh` (K and cutoffs, written by `measure/claim.tcl`); its self-checking bench and reset test |
| `flow/` | the kit's stock OpenROAD flow of the health test (`config.mk`, `constraint.sdc`, `run.sh`) |
| `plots/` | gnuplot scripts of the datasheet's plots (`make plots` from a whole run) |
| `tests/faults/` | planted faults, each a patch that signoff applies to a copy |
| `tests/cases/` | inputs written for the tests |
| `doc/` | `datasheet.md`, `design_review.rst`, `blocks.md` (levels and ports), `layout.md`, `crossings.md`, bench definitions (`benches/`), design notes (`notes/`), records of attempts (`attempts/`) |
