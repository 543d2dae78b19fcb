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

RESULTS_TABLE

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
