# Preset bench (`benches/preset.sp`, `measure/preset.tcl`)

Run: `signoff sim signoff/entropy.toml preset --corner ss_cold --samples 0` (CI runs it at ss_cold
through the row `preset_from_any_state` in `signoff/entropy.toml`). Without `--schematic` it
simulates the extracted str_ring and c_stage (their layout keys; `make netlists layout` first).

The reset must not depend on the power-up state (architecture, Reset; design review DR19): with
no device in series in the stacks, an enabled stage's stack conducts while RST holds its preset,
and the force devices on N overpower it. This bench starts a ring with N, X and QB of every stage
opposite their presets, at the corner where the SET force is weakest against the low-Vt pfet stack
(ss_cold, 1.62 V), in the slow range, with RST at its 5 ns minimum.

## Circuit
| instance | role |
|---|---|
| `xpr` | str_ring (`spice/str_ring.sp`), RANGE low (slow range); N, X and QB of each stage start opposite their presets (`.ic`) |
| `xref` | the same ring from the operating point with RST high (no `.ic`): the reference; its supply runs through `vmr` (0 V) |
| `xsmp`, `xsmr` | a sampler bank on each ring (`spice/sampler.sp`), clocked at 100 MHz, each flop output loaded by 5 fF, as in the ring bench: the ring is loaded as in the specification's circuit |
| `xfset` | one c_stage with F = RB = 0 (its low-Vt pfet stack conducts) and SET = 1, on its own supply meter `vmset` |
| `xfclr` | one c_stage with F = RB = 1 (its nfet stack conducts) and CLR = 1, on `vmclr` |

Sources as in the ring bench: RST high from 0 and falling through 50% at 5 ns (100 ps edges,
50 ohm); RANGE low through reset and flipped at release + 10 ns (the latch must ignore it); CLK
100 MHz, first rising edge at 2 ns. The run ends at 45 ns, release + 40 ns (some fifteen slow
periods at ss_cold).

The `.ic` levels come from the slow preset (architecture, preset patterns; the decode of
`spice/str_ring.sp`): Q of stages 0..12 = 1110001110000, and in each stage N = !Q, X = Q, QB = N.
The `.ic` puts N at Q's preset level, X at its complement and QB at Q's preset level. ngspice
holds them there for the operating point, with RST high and the force devices already on, and
frees them at the start of the transient.

Nodes are named as in the schematic: `v(xpr.xs3.n)`, `v(xpr.xs3.x)` (inside the stage) and
`v(xpr.qb3)` (the ring's QB3 net). On the extracted ring, which is flat, signoff turns the first
two into `xpr.xs3_n` and `xpr.xs3_x`, the names that its LVS match gives the drawn nets, so one
deck serves both. The drawn nets carry those names only where the layout matches the schematic:
against a layout that does not, the extracted nets keep Magic's names and ngspice stops at the
`.ic` line (`.ic syntax error`), so the run gives no value and the row fails.

The deck writes (linearised, 10 ps; the charges integrated by ngspice on its own time steps):
- `preset_ic.dat`: `time vdd rst p0..p12 n0..n12 x0..x12 b0..b12` (ring `xpr`; n, x, b are N, X, QB)
- `preset_ref.dat`: `time vdd rst p0..p12` (ring `xref`)
- `reset_current.dat`: `time vdd rst qring qset qclr`, the charges drawn through `vmr`, `vmset`, `vmclr`

## Measurement (`measure/preset.tcl`)
50% is half of the `vdd` column at the same instant; release is the falling 50% crossing of `rst`.

| figure | definition |
|---|---|
| `started_opposite` | nodes of the 39 (N, X, QB of 13 stages) whose first sample (the operating point) lies within 10% of VDD of the rail opposite their preset level |
| `q_differ` | stages whose Q differs between the two rings at the last sample before release with `rst` above 90% of VDD (RST still holding) |
| `q_off_preset_ref` | stages of the reference ring whose Q there is not the slow preset (printed; not a failure of the start state) |
| `tokens_ic`, `tokens_ref` | places where Q(i) != Q(i+1), mod 13, each phase digitised at 50%, at every sample from release + 1 ns (the preset lines follow the RST pin by two gates) to the end; if the count ever changes, the count farthest from 4 |
| `period_ic_ps`, `period_ref_ps` | whole periods of `p12` from release + 20 ns: (last rising crossing - first) / their number; at least 4 |
| `period_diff_pct` | (period_ic - period_ref) / period_ref |
| `preset_errors` | 39 - started_opposite, + q_differ, + each ring whose token count is not 4, + each ring with fewer than 4 whole periods (said on stderr), + 1 if \|period_diff_pct\| > 2 |
| `reset_ring_ua` | the reference ring's supply current while RST holds: the charge through `vmr` over the last nanosecond before release, over 1 ns |
| `fight_set_ua`, `fight_clr_ua` | the supply current of `xfset` and `xfclr` over the same nanosecond: the current of one SET fight and one CLR fight |

A stage whose Q while RST holds differs between the two rings is one whose preset depends on its
power-up state, so it counts as a failure beside the three that the reset case names (start,
token count, period). The currents are printed at whatever corner the bench runs; the row judges
ss_cold only. A missing or garbled file or column, reset that never falls or crosses again, or a
meter that draws no charge before release, exits non-zero.

Tests: `measure/tests/preset.test` (synthetic rings that run evenly with 4 tokens, or 2 or 6, or
change their count, stop, or run 1.5%, 3% and 4% off the reference's period; nodes that start at
their preset; a stage that presets otherwise; currents of known value; the error exits).
