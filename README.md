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

Figures from one whole CI run (`HOME=$(mktemp -d) CI=true bash .ci/run`) on a clean clone at
db2ab5c: exit 0, CI wall time 4,697 s, SIGNOFF OPEN for both configurations. Every ring, top,
stage, sampler and ripple figure equals that of the earlier whole run at a102a13. Later commits
change documents only. `signoff/entropy.toml`
judges every row on the **schematic** (kit devices, junction areas, estimated wire loads);
`signoff/str_ring.toml` judges the **extracted layout** (capacitance only). "worst" is the
worst of the four corners tt, ss_cold (ss, 1.62 V, -40 C), ss_hot (ss, 1.62 V, 125 C) and
ff_cold (ff, 1.98 V, -40 C); lock rows are worst of 20 mismatch samples at each slow corner.

| row | limit | worst (corner) | range over corners | source | status |
|---|---|---|---|---|---|
| spread_fast (ring) | <= 10% | 5.86% (ss_hot) | 0.53% (ff_cold) to 5.86%; 2.10% at tt | schematic | met |
| spread_slow (ring) | <= 10% | 7.96% (ss_cold) | 3.35% (tt) to 7.96% | schematic | met |
| freq_fast (ring) | >= 300 MHz | 560 MHz (ss_cold) | 560 to 1,305 MHz; 900 MHz at tt | schematic | met |
| period_ratio (ring) | >= 1.2 | 1.601 (ss_cold) | 1.601 to 1.774; 1.703 at tt | schematic | met |
| lock_fast (ring, 20 samples) | <= 30 ns | 5.86 ns (ss_cold sample 7) | 0 to 5.86 ns | schematic | met |
| lock_slow (ring, 20 samples) | <= 30 ns | 69.1 ns (ss_hot sample 3) | 37 of 40 samples within 6.3 ns; ss_cold 9, 17 and ss_hot 3 never lock | schematic | **open** |
| settle (top) | <= 10% | 0.0062% (ss_hot) | 0.0043% to 0.0062% | schematic | met |
| power_fast (top) | <= 3 mW | 2.59 mW (tt, ring at 899 MHz) | | schematic | met |
| function_tt, function_all (top) | 0 | 0 | 0 at every corner | schematic | met |
| settle_slow (top_slow, own row) | <= 10% | 0.0092% (tt) | 0.0057% to 0.0092% | schematic | met |
| function_slow (top_slow, own row) | 0 | 0 | 0 at every corner | schematic | met |
| out_duty_fast (top, own rows) | 35-65%, 40-60% at tt | 15.5% (ss_hot) | 15.5% to 80.5%; 56% at tt | schematic | **open** (met at tt) |
| out_duty_slow (top_slow, own rows) | 35-65%, 40-60% at tt | 89.5% (ss_cold) | 15.5% to 89.5%; 77% at tt | schematic | **open** |
| parity_duty_fast (ring, own row) | 40-60% | 12.7% (ss_hot) | 12.7% to 69.0%; 36.6% at tt | schematic | **open** |
| parity_duty_slow (ring, own row) | 40-60% | 99.9% (ss_cold) | 12.4% to 99.9%; 71.2% at tt | schematic | **open** |
| stage_slope_fast, stage_slope_slow (stage, own rows) | 0.1-0.6 | 0.157 fast (ss_cold), 0.401 slow (ss_hot) | fast 0.157-0.387, slow 0.198-0.401 | schematic | met |
| sampler_tau (sampler, own row) | <= 100 ps | 61.6 ps (ss_hot) | 21.1 to 61.6 ps | schematic | met |
| sampler_delta (sampler, own rows a corner) | +-4 ff_cold, +-5.4 tt, +-9 ss | +14.0 ps (ss_hot) | -1.3 (ff_cold), +0.2 (tt), +6.6 (ss_cold), +14.0 (ss_hot) | schematic | **open** at ss_hot |
| spread_fast (str_ring.toml, drawn ring) | <= 10% | no figure at ss_cold (18-19 slow-ring intervals) | 3.48% at tt, 4.24% ss_hot, 2.38% ff_cold | extracted layout | **open** |
| DRC, LVS, extraction (c_stage, str_ring) | zero errors, match | | | drawn layout | met |
| model_fast (model) | <= 5% | 1.41% (tt) | 0.19% (ss_cold) to 1.41% | model against the schematic ring | met |
| model_slow (model) | <= 5% | 3.33% (ss_hot) | 0.87% (ss_cold) to 3.33% | model against the schematic ring | met |
| health_bench, health_reset (health) | 0 | 0 failed checks, 0 unknowns | | model, Icarus | met |
| flow_violations, slack_slow, slack_fast (flow) | 0, >= 0 ns | 0; 0.288 ns slow, 0.129 ns fast | | flow's routed layout | met |
| jitter_stage (stretch, estimate) | | 155 fs (ss_hot) | 55 to 155 fs | .noise, schematic | printed only |
| min_entropy (stretch, estimate) | | 0.0021 bits (tt) | 0.0021 to 0.0028 bits per raw bit | model | printed only |
| ripple (stretch) | <= 1 | 1.089 (ss_cold) | 0.896 to 1.089 | schematic | printed only |
| ring_area (stretch) | <= 2,500 um2 | 2,650 um2 | | drawn layout | printed only |

Other figures of the same run (schematic): the whole-circuit benches print the ring frequency
beside the power (fast: 899 MHz and 2.59 mW at tt, 1,299 MHz and 4.32 mW at ff_cold) and the
closest approach of a phase edge to the flops' clock over the 200 cycles (0.005 to 0.41 ps: a
noiseless run passes settle on this walk, with tau at most 61.6 ps). Stage bench at tt: Dff
235.5 ps, Drr 294.9 ps (fast) and 690.4 ps (slow), Dch 14.0 ps (fast) and 45.0 ps (slow). The
sampled duty follows the ring's own parity duty, whose high/low alternation drifts with
temperature (doc/attempts/parity_duty.md). The drawn ring, with its stage drawn as two diffusion strings
(layout/stagecell.tcl), runs at 571 MHz at tt extracted against 900 MHz on the schematic with its
estimated wire loads (doc/attempts/spread_fast_extracted.md); until it meets spread_fast at every
corner, `entropy.toml` judges the ring on its schematic. Crossings of the ranges (run once outside CI): doc/crossings.md. Planted
faults: stage 7's decoded preset lines swapped (caught by spread_slow), stage 3's reverse
wire landed on the wrong neighbour in the layout (caught by LVS), stage 6's SLOW tied on
(caught by model_fast) and the health test's RCT compare off by two samples (caught by
health_bench).

## Use

Two commands do all the set-up and work, from the project's root:

    make run     # the main job: the whole circuit (top bench) at typical, with its figures
    make test    # builds everything from source, runs the measurement tests and signoff run
                 # on each configuration in signoff/; fails on any failure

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
| `benches/` | ngspice decks: `ring`, `top` and `top_slow` (one body, `top_body.inc`), `stage`, `sampler`, `ripple`, and the model bench's `model_stage`, `model_ring`, `model_noise`; definitions in `doc/benches/` |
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
