# Model bench (`measure/model.tcl`, command; `model/str_model.sv`)

Run: `signoff sim signoff/entropy.toml model --corner C --samples 0` (rows `model_fast`,
`model_slow`, `jitter_stage`, `min_entropy` and the bench's own rows in `signoff/entropy.toml`).
The command lists `c_stage`, `tg_dff` and `tg_xor` as its cells and simulates them through
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` (schematic or extracted, as the configuration says);
`spice/str_ring.sp` and `spice/sampler.sp` are included from the project's root. Every deck runs
in `$SIGNOFF_DIR` with `num_threads=1`; the ring deck (step c), the longest, and the sampler deck
(step b) start first, each in an ngspice process of its own, and run beside step a, which depends
on neither, so a corner takes up to three cores (a stage fit that fails stops the others).

## Steps

| step | deck | what is taken |
|---|---|---|
| a1. static stage fit | `benches/stage.sp` (the stage bench's deck, unchanged) | `measure/stage.tcl`'s fits of both chains: Dff, Drr, Dch, rise/fall with each input edge 2-4 ns after the stage's last event |
| a2. stage fit at the ring's cadence | `benches/model_stage.sp` | the same two chains (`stage_chain` of `benches/stage_chain.sp`), but every source toggles each T/2, T from the period equation of the static fit (a1); the half-separation u walks up by a few ps a cycle (a vernier: the reverse source's period is shorter than the forward one's) over smean -/+ (max(5 Dch, 60 ps) + 80 ps), both ends cut where an input edge would come before the stage's previous event; it starts at the bottom, so the first 3 events of each polarity (start-up), which are left out, come from the end that has room; each polarity's Charlie parameter is held at a1's and only Dmean and smean are fitted (`stage::fit_dch`), decided when the events reach beyond smean -/+ 2 Dch; figures by `measure/stage.tcl`'s procs. **The model takes these parameters.** |
| b. capture offset | `benches/sampler.sp` (the sampler bench's deck, unchanged) | delta = balance(fall) - balance(rise) from `measure/sampler.tcl`, with the old level held on both edges (the sampler bench's `delta_same_ps`; the held-level pairings, which the sampler rows now judge, are not yet in the model: doc/notes/out_duty_sampling.md) |
| c. the ring | `benches/model_ring.sp` | two `str_ring`, RANGE 1 and 0 held static, each loaded by its `sampler` bank (5 fF on each flop output), CLK 100 MHz; RST falls at 5 ns; run to 95 ns, as the ring bench, so that a ring of 167 MHz or faster gives 20 intervals of P12 from release + 30 ns (the slowest, the slow range at ss_hot, runs near 197 MHz); `measure/ring.tcl`'s measurement: period = 2 x mean interval, high and low times, parity duty |
| d. the model's period | `model/model_tb.sv` in Icarus, event form, no jitter | P12's events from release + 30 ns (release at 5 ns, as in c), 200 ring periods; T_model = 2 x mean interval; error = \|T_model - T_ring\| / T_ring |
| e. the two forms (DR9) | the same bench, 10^4 clocks each | event form with a per-firing jitter sigma_s (step f), then the decimated form (`str_phase_model`, K = 1) with SIGMA_CLK_FS = the event form's own walk and DUTY = the noiseless event form's parity duty as the flops see it (d, every phase's events); duty and walk compared |
| f. jitter estimate (DR10) | `benches/model_noise.sp` | one stage at its switching threshold, keeper loop opened, output noise at Q; slew from a1's data |

### Why a2

The stage bench's sweep (a1) leaves 2 to 4 ns between a stage's events; in the ring each node
switches every T/2 (about 0.55 ns fast, 0.95 ns slow at tt), and the stage is then faster, most of
all on the slowed reverse path, whose MOS capacitors behind their transmission gates have not
settled from the previous edge. Measured inside the ring (`benches/model_ring.sp`, tt, schematic):
the slow range's rising events sit at u = 167 ps with y = 457.8 ps, where the static fit gives
549.7 ps; one stage driven at the ring's cadence (T/2 = 946 ps) gives 457.7 ps at u = 159 ps. With
the static fit the model's slow period is 2063 ps against the ring's 1893 ps (9.0%); with a2's fit
it is within 2% (doc/notes/model_static_fit.md). The cadence comes from the static fit's own
period equation, not from the ring, so the model's parameters still come from the stage alone.

On the revision-3 stage the slow chain's falling events at the cadence no longer follow one
hyperbola: the curve is wider on the high-u side, and a free fit's Charlie parameter grows with the
span of the sweep (165.7 against 149 ps static at tt, 233 against 180 ps at ss_cold), so no sweep
that the cadence allows decides it. The Charlie parameter is therefore taken from the static fit
(a1), as the specification names it, and the cadence gives the delays Dmean and smean of each
polarity (doc/notes/model_cadence_rev3.md).

## The model (`model/str_model.sv`, `timescale 1ps/1fs`)

Event form, `str_ring_model`: stage i fires when F != Q(i) and Q(i+1) == Q(i), at
t = (tF + tR)/2 + Dmean + sqrt(Dch^2 + ((tF - tR)/2 - smean)^2), tF and tR the last changes of
Q(i-1) and Q(i+1), plus RISEFALL/2 for a rising Q and less RISEFALL/2 for a falling one (the stage
bench's rise/fall: Dmean(rising Q) - Dmean(falling Q)), plus a seeded Gaussian of SIGMA_S_FS.
Each polarity has its own smean: the reverse delay Drr = Dmean + smean of a rising Q exceeds a
falling Q's by RISEFALL_REV (the stage bench's reverse rise/fall, `rfrev`), so smean is
(Drr - Dff)/2 + (RISEFALL_REV - RISEFALL)/2 for a rising Q and less that half for a falling one.
Without it the model missed the slow ring at ss_hot by 6.15%: there the slowed reverse path's
rising and falling fits have their vertices 98 ps apart in u (doc/attempts/model_slow.md).
Presets by RANGE as `spice/str_ring.sp` (fast 1100110011000, slow 1110001110000, Q of stages
0..12). Each phase reaches its flop DELTA_PS later when rising than when falling; at each rising
clk edge `raw` takes the parity of the 13 phases as the flops see them. `t_p12` and `n_p12` give
the last event of P12 and the count since release.

Decimated form, `str_phase_model` (interface fixed for the health bench): after release, every
K-th rising clk edge the common phase steps by K Tclk plus a Gaussian of SIGMA_CLK_FS sqrt(K)
(fs), wrapped to one period; raw is 1 in the first DUTY of each T/13 pair of slots.

`model/model_tb.sv` runs either form (`-D` macros; `-DPHASE` for the decimated one) and writes
`events.txt` (`t_ps level`, each event of P12) and `event_bits.txt` (`raw`), or
`phase_bits.txt` (`raw phase_ps`), one line a clock after release; with `-DPHASES` (the
noiseless runs) also `phases.txt` (`t_ps stage level`, every event of every phase).

### The duty given to the decimated form

The bias budget's first-order form, 0.5 - (13 delta - 6.5 (hi - lo))/T (its sign:
doc/notes/duty_sign.md), holds while the offsets are small against a slot (T/26). At ss_hot the
fast range's offsets exceed a slot (hi - lo = -129 ps and delta = 14 ps on T = 1762 ps in the
model), the equation gives -7.8% and the event form samples 7.7%. The decimated form therefore
takes DUTY from the noiseless event form itself: the share of time from release + 30 ns to its
last event in which the parity of the 13 phases, each rising edge delta later than a falling one,
is 1 (`duty_model_R_pct`); the equation is printed beside it (`duty_model_eq_R_pct`). The health
bench's DUTY needs the same care at that corner.

## Jitter estimate (step f)

`c_stage_nk` is the netlist's own `c_stage` with its keeper's gates moved to a port KG (every
MOSFET in the cell whose gate is Q: the keeper is all that Q drives inside the cell; an error if no
pfet and nfet are found), written by `measure/model.tcl` from `$SIGNOFF_NETLIST`. Bench parts
that are not the IP: KG is held at vdd/2 by an ideal source (the level Q has at the bias point), so
the keeper loop is open at DC and at every frequency while the keeper's two devices make their
noise; F and RB are tied together to one DC source through 50 ohm, whose level the control block
bisects (30 operating points) until Q sits at vdd/2. Loads as in the ring: the next stage's F and a
tg_dff's D on Q, the previous stage's RB on QB, 3 fF and 2.9 fF of wire between stages as drawn
(benches/wires.sp, doc/benches/stage.md). `.option sparse`.

The .noise run (1 kHz to 1 THz, 20 points a decade, one summary point a frequency so that each
device's generators are kept apart) gives the output density at Q, the input-referred density and
each 1/f generator; the gain is the ratio of the first two. Flicker is taken out (the total's
square less the sum of the 1/f generators' squares), reported (`noise_flicker_uv`) and not
credited. Two forms of "noise integrated to its bandwidth, divided by its slew rate":

- `sigma_stage_fs` (used by the model): the thermal density referred to the stage's input,
  integrated from 1 kHz to the stage's unity-gain frequency fu (`noise_fu_ghz`), over the mean
  |dV/dt| of Q at its 50% crossings in a1's fast chain (the slew of the edge that the stage
  receives from the stage before it and passes on). This is the jitter a stage adds to the edge
  it passes on, in small-signal terms: noise and slew are taken at the same node.
- `sigma_stage_out_fs` (for comparison): the thermal output density at Q integrated to the
  stage's -3 dB bandwidth (`noise_bw_mhz`), over the same slew. Biased at its threshold with the
  keeper open, the stage has its full small-signal gain (`noise_gain`, about 400 at tt) and a
  narrow bandwidth; the output noise counts that gain, while the slew of a real edge does not
  grow with it. This form comes out about 30 times larger (2.5 ps at tt against 86 fs) and would
  over-credit entropy, so the model does not use it.

Both are estimates: ngspice's devices are silent in transient, and a real transition passes the
threshold region in some tens of ps.

min_entropy: `::entropy::hmin sigma period duty` (measure/entropy.tcl) with sigma = sigma_acc of the
range (the event form's walk per clock, step e), the ring's period, and the raw bit's duty taken as
the ring's own parity duty (c, `parity_ring_R_pct`) less the capture offset's share 13 delta/T,
kept within 1..99% (`duty_ring_R_pct`; the bench measures it, so 0.5 is not assumed);
`min_entropy_bits` is the smaller of the two ranges. Until measure/entropy.tcl is in the project,
a copy of the formula under build/entropy/ serves (never committed).

## Results (extracted c_stage and str_ring)

Each column from run K, the whole CI run at 14640fd (README): `signoff run
signoff/entropy.toml`'s model bench at each corner, c_stage and str_ring extracted (capacitance
only, their layout keys), tg_dff and tg_xor on their schematics; the revision-3 stage. The same
figures came from `signoff sim signoff/entropy.toml model --corner tt,ss_cold,ss_hot,ff_cold
--samples 0` on that tree. The model's figures come from Icarus with the parameters of step a2;
sigma and H are estimates.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| error, fast (%) | 0.5785 | 0.05086 | 0.8521 | 0.843 |
| error, slow (%) | 1.257 | 3.219 | 1.648 | 0.5092 |
| ring period, fast (ps) | 1823.5 | 2286.4 | 2855.5 | 1226.2 |
| model period, fast (ps) | 1834.0 | 2287.5 | 2879.9 | 1236.5 |
| ring period, slow (ps) | 3317.2 | 4118.2 | 5038.2 | 2265.1 |
| model period, slow (ps) | 3275.5 | 3985.6 | 4955.2 | 2253.5 |
| error with the static fit, fast (%) | 1.933 | 0.8581 | 2.058 | 2.198 |
| error with the static fit, slow (%) | 7.332 | 3.96 | 6.314 | 7.688 |
| high - low, fast: ring (ps) | -22.54 | -38.62 | 5.037 | -37.16 |
| high - low, fast: model (ps) | -0.2008 | -11.35 | 28.62 | -17.09 |
| high - low, slow: ring (ps) | -110.2 | -45.81 | -106.9 | -120.9 |
| high - low, slow: model (ps) | -277.6 | -322.8 | -395.3 | -193.4 |
| Dff fast / slow (ps) | 356.1 / 375.4 | 451.7 / 484.1 | 550.2 / 603 | 237.7 / 249.5 |
| Drr fast / slow (ps) | 470.5 / 1044 | 599 / 1261 | 735 / 1576 | 316.4 / 725.9 |
| Dch fast / slow (ps, static fit, held) | 39.09 / 107.4 | 33.5 / 123.4 | 67.92 / 149 | 27.23 / 72.59 |
| rise/fall, fast / slow (ps) | -6.458 / 139.1 | -15.38 / 162.1 | -15.51 / 197.5 | 1.021 / 96.5 |
| reverse rise/fall, fast / slow (ps) | 7.157 / 276.1 | 23.32 / 308.1 | -27.3 / 397.6 | 25.07 / 193.8 |
| fit rms, fast / slow (ps) | 7.427 / 11.32 | 8.298 / 17.65 | 11.83 / 19.88 | 4.065 / 6.246 |
| delta (ps) | -4.486 | 2.393 | 1.377 | -3.84 |
| sigma_stage (fs, estimate) | 95.43 | 108.5 | 183.8 | 53.82 |
| output form (fs, estimate) | 3683 | 6645 | 1.042e+04 | 1770 |
| bias: F = RB (V) | 0.9471 | 0.869 | 0.8978 | 0.9973 |
| gain at the bias point | 452.2 | 1033 | 475.9 | 341.1 |
| sigma_acc fast (fs/clock, estimate) | 165.9 | 169.1 | 239.8 | 116.5 |
| sigma_acc slow (fs/clock, estimate) | 119.8 | 133.9 | 207.7 | 77.24 |
| sigma_s sqrt(Tclk/(NT Dff)), fast (fs) | 206.5 | 208.5 | 319.9 | 142.5 |
| the same, slow (fs) | 246.3 | 246.7 | 374.2 | 170.4 |
| model duty, fast (%) | 53.1 | 45.42 | 55.83 | 45.04 |
| model duty, slow (%) | 3.315 | 3.428 | 2.228 | 3.556 |
| forms' duty difference, fast (points) | 0.07 | 0 | 0.12 | 0.06 |
| forms' duty difference, slow (points) | 0.04 | 0.03 | 0.03 | 0.89 |
| forms' rms step ratio, fast / slow | 0.9975 / 0.9975 | 0.9975 / 0.9975 | 0.9975 / 0.9975 | 0.9975 / 0.9975 |
| ring parity duty, fast / slow (%) | 43.36 / 30.02 | 41.72 / 44.81 | 51.92 / 38.09 | 31.9 / 16.7 |
| raw-bit duty for H, fast (%) | 46.56 | 40.36 | 51.29 | 35.97 |
| raw-bit duty for H, slow (%) | 31.78 | 44.06 | 37.74 | 18.9 |
| H fast (bits, estimate) | 0.002725 | 0.002215 | 0.002516 | 0.002846 |
| H slow (bits, estimate) | 0.001082 | 0.0009733 | 0.001234 | 0.001021 |

Rows: model_fast and model_slow met at all four corners (worst 0.85% fast at ss_hot, 3.22% slow
at ss_cold); the bench's own forms rows met (duty within 0.89 points, step rms ratio 0.9975). The
static fit alone misses the slow range by 3.96-7.69%. The model's slow range alternates more than
the ring's (high - low -193 to -395 ps against -46 to -121 ps), so its own slow duty (2.2-3.6%)
is not the ring's; H takes the ring's parity duty less 13 delta / T (doc/notes/model_cadence_rev3.md).

Time a corner in run K (steps' wall times, the ring deck beside the others): 1,680 s (tt), 1,774 s
(ss_cold), 1,943 s (ss_hot), 1,679 s (ff_cold) of steps, of which the ring deck 811-960 s and the
static, cadence and sampler decks together 806-954 s, on a loaded machine of 8 cores; under the
planted fault, on a lightly loaded one, 882-1,115 s. A corner thus took about half its steps'
time in wall time; with the sampler deck in a third process and the ring deck to 95 ns (after run
K) the ring and sampler decks at tt ran 543 and 539 s beside stage and cadence decks of 244 and 291
s on a machine loaded with other runs (`signoff sim signoff/entropy.toml model --corner tt`).

The planted fault `tests/faults/slow_on_stage6.patch` (stage 6's SLOW tied to VDD) in run K's
fault phase: model_fast 31.3% (tt), 32.3% (ss_cold), 27.7% (ss_hot), 33.4% (ff_cold): the drawn ring
with one slow stage runs at 2,668.5, 3,379.1, 3,984.3 and 1,856.0 ps against the model's 1,834.0,
2,287.5, 2,879.9 and 1,236.5 ps. After run K the fault is aimed at model_fast_tt, the same figure
at typical alone (a project row), so that its rerun is one model run rather than four.

On the revision-2 stage (extracted, `signoff sim` at 62f6a2c) the same bench gave model_fast 0.04-0.67% and
model_slow 0.00-1.99%; on the schematic ring (commit ccc1337) model_fast 0.19-1.41% and
model_slow 0.87-3.33%.

## Figures

| figure | meaning |
|---|---|
| `error_fast_pct`, `error_slow_pct` | \|T_model - T_ring\| / T_ring x 100 (rows model_fast, model_slow) |
| `dff_ps`, `drr_fast_ps`, `drr_slow_ps`, `dff_slow_ps`, `charlie_ps`, `charlie_slow_ps`, `risefall_ps`, `risefall_slow_ps`, `risefall_rev_fast_ps`, `risefall_rev_slow_ps` | the model's parameters: a2's fits (fast chain: dff, drr_fast, charlie, risefall, risefall_rev_fast; slow chain: the rest) |
| `dff_static_R_ps`, `drr_static_R_ps`, `charlie_static_R_ps`, `period_static_R_ps`, `error_static_R_pct` | a1's fits, their period equation and its error against the ring (R = fast, slow) |
| `cadence_R_ps` | the period at which a2 drives each chain |
| `fit_rms_R_ps` | the larger rms residual of a2's two fits |
| `delta_ps` | capture offset (b) |
| `period_R_ps`, `period_model_R_ps` | the ring's period (c) and the model's (d) |
| `hilo_R_ps`, `hilo_model_R_ps` | high less low interval of P12, ring and model |
| `sigma_acc_R_fs` | the walk of the event form's common phase per clock (e), from P12's event spans over about 1 and 10 clocks (their variance difference, which cancels the events' own jitter) |
| `sigma_acc_eq_R_fs` | sigma_s sqrt(Tclk / (NT Dff)), architecture "Entropy", for comparison |
| `duty_event_R_pct`, `duty_phase_R_pct`, `forms_duty_R_pct` | the sampled duty of each form over 10^4 clocks, and the size of their difference |
| `forms_sigma_R` | the decimated form's rms step (less Tclk, wrapped) over the event form's walk |
| `duty_model_R_pct`, `duty_model_eq_R_pct` | the noiseless event form's parity duty as sampled (the decimated form's DUTY), and the bias budget's first-order form of it |
| `parity_ring_R_pct`, `duty_ring_R_pct` | the ring's own parity duty (c), and less 13 delta/T (the duty used for min_entropy) |
| `min_entropy_R_bits`, `min_entropy_bits` | H per raw bit in each range, and the smaller (an estimate) |
| `sigma_stage_fs` | per-stage jitter (an estimate) |
| `noise_vin_v`, `noise_q_v`, `noise_qb_v` | the bias point: F = RB, Q, QB |
| `sigma_stage_out_fs` | the output form of the jitter estimate, for comparison (an estimate) |
| `noise_vin_uv`, `noise_fu_ghz` | thermal rms referred to the input, 1 kHz to fu, and fu |
| `noise_vout_uv`, `noise_flicker_uv`, `noise_bw_mhz` | thermal and 1/f rms at Q from 1 kHz to the -3 dB bandwidth, and that bandwidth |
| `noise_gain`, `slew_v_per_ns` | low-frequency gain F to Q at the bias point, mean slew of Q at 50% |

Estimates: `sigma_stage_fs`, `sigma_stage_out_fs`, `sigma_acc_*`, `sigma_acc_eq_*`, `min_entropy_*` (ngspice devices are
silent in transient; see step f). Everything else is simulated: the stage, sampler and ring figures
on the netlists the configuration gives (schematic while `entropy.toml` has no layout keys for
c_stage and str_ring), the model's figures in Icarus.

Errors (exit 1): any ngspice or Icarus failure or error line, a missing or garbled data file, fewer
than 20 intervals, a stage fit undecided or with too few events, a noise spectrum whose gain never
falls 3 dB, no keeper pair in the netlist's c_stage, no walk of the phase, a missing
`::entropy::hmin`.

Tests: `measure/tests/model.test`.
