# temporing-entropy

Transistor-level entropy source for the hardware security module of an automotive gateway
chip, on SKY130 (1.8 V devices only). A 13-stage self-timed ring of Muller C-elements runs in
the Charlie effect's evenly spaced mode; RANGE loads 6 tokens (fast) or 4 (slow) at reset.
Thirteen transmission-gate flip-flops sample its phases at 100 MHz, a dual-rail
transmission-gate XOR tree folds them into one raw bit, and a tapered buffer drives it into
2 pF. Limits: the specification's, locked in `signoff/entropy.limits.toml`.

```
 RANGE RST                    CLK (100 MHz)
   |    |                      |
 +-v----v-------+  P[12:0]  +--v--------------+ Q,QB[12:0] +-----------+  X  +------------+
 | str_ring     |---------->| sampler         |----------->| xor_tree  |---->| out_buffer |--> OUT
 | 13 x c_stage |           | clock buffer +  |            | 12 tg_xor |     | x4 taper   |   (2 pF)
 | preset decode|           | 13 x tg_dff     |            | 4 levels  |     +------------+
 +--------------+           +-----------------+            +-----------+
```

Pins of `trng_top`: VDD, VSS (1.62-1.98 V, -40 to 125 C); RST (active high, asynchronous, at
least 5 ns; needed after power-up); RANGE (1 fast, 0 slow; stable from 2 ns before to 2 ns after
RST falls); CLK (100 MHz); OUT (parity of the 13 phases sampled at the last CLK rising edge,
valid 3 ns after it, into 2 pF).

## Results

All figures come from one whole `signoff run signoff/entropy.toml` on a clean clone at
a874fb2 (`.ci/run`, 3,791 s of wall time on 8 cores; later commits change comments,
documents and the pending list only, no device; a second whole run at 16b191f, 1,664 s, gave
the same figures to the digits printed here), from the **schematic** (kit devices,
junction areas, estimated wire loads as capacitors; no layout exists yet). "worst" is the worst
of the four corners tt, ss_cold (ss, 1.62 V, -40 C), ss_hot (ss, 1.62 V, 125 C) and ff_cold
(ff, 1.98 V, -40 C); lock rows are worst of 20 mismatch samples at each slow corner.

| row | limit | worst (corner) | range over corners | status |
|---|---|---|---|---|
| spread_fast (ring) | <= 10% | 3.45% (ss_cold) | 0.25% (tt) to 3.45% | met |
| spread_slow (ring) | <= 10% | 46.4% (ss_cold) | 39.7% to 46.4% | **open**: slow range clusters (doc/notes/charlie_parameter.md) |
| freq_fast (ring) | >= 300 MHz | 592 MHz (ss_cold) | 592 to 1,357 MHz; 962 MHz at tt | met |
| period_ratio (ring) | >= 1.2 | 1.394 (tt) | 1.394 to 1.485 | met |
| lock_fast (ring, 20 samples) | <= 30 ns | 2.19 ns (ss_cold) | 0 to 2.19 ns | met |
| lock_slow (ring, 20 samples) | <= 30 ns | 69.97 ns (ss_hot) | 68.5 to 70.0 ns (end of run) | **open** |
| settle (top) | <= 10% | 5.67% (ss_cold) | 0.002% (tt) to 5.67% | met |
| power_fast (top) | <= 3 mW | 2.44 mW (tt) | | met |
| function_tt (top) | 0 | 0 (tt) | | met |
| function_all (top) | 0 | 0 | 0 at every corner | met |
| parity_duty_fast (ring, own row) | 40-60% | 72.2% (ss_cold) | 36.3% (ss_hot) to 72.2%; 51.2% at tt | **open** |
| parity_duty_slow (ring, own row) | 40-60% | 79.0% (ss_cold) | 32.7% to 79.0% | **open** |
| model_fast, model_slow | <= 5% | | | **open**: model not built |
| health_bench, health_reset, flow_violations, slack_slow, slack_fast | | | | **open**: logic not built |
| ripple (stretch) | <= 1 | 1.037 (ss_hot) | 0.847 to 1.037 | printed only |

Other figures of the same run (schematic): sampled duty of OUT over the 200 cycles 11% (tt),
28% (ss_cold), 21% (ss_hot), 30% (ff_cold): the raw bit is biased (design review DR12, open);
top bench power 1.10 mW (ss_cold) to 3.93 mW (ff_cold, not a row). Stage bench
(`signoff sim signoff/entropy.toml stage`, schematic, run outside CI): at tt Dff 221.5 ps,
Drr 274.1 ps, Dch 11.2 ps (0.045 Dmean), rise-fall -11.1 ps; at ss_hot Dff 337.9 ps,
Drr 414.0 ps, Dch 16.6 ps (0.044 Dmean), rise-fall +17.3 ps. The planted fault (stage 7's
decoded preset lines swapped) is caught by period_ratio.

## Use

Two commands do all the set-up and work, from the project's root:

    make run     # the main job: the whole circuit (top bench) at typical, with its figures
    make test    # builds everything from source, runs the measurement tests and signoff run
                 # on each configuration in signoff/; fails on any failure

The project needs `signoff`, its sign-off tool, and ngspice, xschem, tclsh and make (CI:
`.ci/run` installs what it uses). The last line of a `signoff run` is its verdict: only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list `signoff/pending`, which `make test` prints; no release is cut while a row stands there.

## Files

| path | what |
|---|---|
| `cells/*.sch`, `*.sym` | leaf cells in xschem: `c_stage`, `tg_dff`, `tg_xor`, `out_buffer`, `ref_iro5` (bench only); the Makefile netlists them into `build/xschem/` |
| `spice/` | levels above: `str_ring`, `sampler`, `xor_tree`, `trng_top` |
| `benches/` | ngspice decks: `ring`, `top`, `ripple`, `stage` |
| `measure/` | Tcl measurements (period, intervals, spread, lock, settle, parity, the stage fit) and their tcltest cases |
| `signoff/` | `entropy.toml` (kind models), the locked limits, `pending` |
| `tests/faults/` | planted faults, each a patch that signoff applies to a copy |
| `doc/` | `design_review.rst`, design notes (`notes/`), records of attempts (`attempts/`) |
