# flow bench (rows `flow_violations`, `slack_slow`, `slack_fast`)

Command bench `bash flow/run.sh` (`no_corners`: the flow times the logic at its own standard-cell
corners); design configuration `flow/config.mk`, constraints `flow/constraint.sdc`, figures printed
by `flow/figures.tcl` (tcltest cases in `flow/tests/figures.test`, run with
`tclsh flow/tests/figures.test`).

**What runs.** The installed OpenROAD-flow-scripts (`make -f $FLOW_HOME/Makefile
DESIGN_CONFIG=flow/config.mk finish`) builds `rtl/health_test.sv`, with the values of
`rtl/health_params.svh` as committed, on sky130hd: yosys synthesis, floorplan, placement, clock
tree, global and detailed routing, fill, the final report and the merged GDS. WORK_HOME is
`$SIGNOFF_DIR/orfs`, emptied first, so the whole run stays in the bench's folder; nothing is written
into the project or into $FLOW_HOME. The stock `make lvs` is not run (it fails as installed). The
flow's final report step (`do-6_report`, scripts/final_report.tcl) is then run twice more on the
filled layout (`6_1_fill.odb`, `6_1_fill.sdc` copied into the variants `slow` and `fast`), each
with `CORNERS` set to that corner alone, because the final metrics of a run with both corners
loaded carry only the worst slack over both. Each of these steps extracts the routed layout again
with the platform's OpenRCX rules and times it with propagated clocks.

## Settings and why

| setting | value | why |
|---|---|---|
| PLATFORM | sky130hd | the chip's standard cells |
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog (`int` parameters, `logic`, `always_ff`); read_slang is built into yosys; VERILOG_INCLUDE_DIRS = rtl/ for health_params.svh |
| CORNERS | slow fast | the stock flow repairs every loaded corner together |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_n40C_1v60.lib | the ss Liberty nearest the specification's 1.62 V; at 1.60 V the ss cells are slower at -40 C than at 100 C (setup slack 2.70 against 3.05 ns on the routed layout of a first run with ss_100C_1v60, one OpenSTA session each, not a figure of the bench) |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95.lib | the ff Liberty nearest the specification's 1.98 V; it gave 7 ps less hold slack than ff_100C_1v95 on the same layout |
| derate | 5%, in the SDC | `set_timing_derate -late 1.05` and `-early 0.95` on cells and nets, clock and data; sky130hd has no platform derate.tcl, and the flow's write_sdc carries both lines into every stage's SDC, `6_1_fill.sdc` included |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns each | repair aims 100 ps past zero at both corners, so that the routed layout keeps a positive slack |
| CORE_UTILIZATION, CORE_ASPECT_RATIO, CORE_MARGIN | 60%, 1, 2 um | a small square die (62.4 um a side for the committed parameters) that routes clean with the largest parameters too; 40% gave 5,702 um2 |
| PLACE_DENSITY | 0.75 | room for the clock tree and repair buffers above the 60% of the floorplan |
| NUM_CORES | 2 (FLOW_NUM_CORES overrides it) | the machine is shared by four workers; CI keeps 2 too, as the run takes about 1.5 minutes |

## Constraints (flow/constraint.sdc)

| port | constraint | reason |
|---|---|---|
| clk | 10 ns; uncertainty 0.2 ns setup, 0.05 ns hold | 100 MHz chip clock; jitter and skew to the registers outside the block |
| all inputs | 100 ps transition | the edges of the analog benches |
| raw | input delay max 3.0 ns, min 0 ns | trng_top's OUT is valid 3 ns after each CLK edge (architecture, pins of trng_top); it may change at the edge itself, so hold is checked against zero |
| rst | input delay max 2.0 ns, min 0 ns (not a false path) | rst asserts asynchronously, but its release comes from the chip's reset synchroniser, a register on clk: 20% of the period is left for its wire, and recovery and removal at every flip-flop are timed |
| fail, done | output delay max 3.0 ns, min 0 ns; load 10 fF | the security module's registers take them on the same clock: 30% of the period is left outside, and the outside register's hold is taken as zero |

## Figures and their sources

All files are under `$SIGNOFF_DIR/orfs` (`logs/`, `reports/` then `sky130hd/health_test/VARIANT/`).

| figure | source |
|---|---|
| route_violations | `logs/.../base/5_2_route.json`: `detailedroute__route__drc_errors` (DRC markers left after detailed routing) plus `detailedroute__antenna__violating__nets` (nets left breaking the antenna rule); the count of DRC markers must agree in being zero or not with the markers listed in `reports/.../base/5_route_drc.rpt` |
| slack_slow_ns | `logs/.../slow/6_report.json`: the smaller of `finish__timing__setup__ws` and `finish__timing__hold__ws`, from the final report with the slow Liberty alone loaded (setup and recovery against hold and removal, and the port checks, with the SDC's derate) |
| slack_fast_ns | the same from `logs/.../fast/6_report.json`, the fast Liberty alone |
| cell_area_um2, cell_count, die_area_um2 | `logs/.../base/6_report.json`: `finish__design__instance__area__stdcell`, `__count__stdcell` (standard cells with tap cells, without fill), `finish__design__die__area` |
| runtime_s | wall time of flow/run.sh from the start of the flow to the figures |

A missing file, a missing key, a value that is not a number, a slack of 1e30 (OpenSTA's value
when no path is timed), a DRC count that contradicts the route report, or a per-corner report that
did not load its own Liberty alone, exits non-zero; a failing flow step exits non-zero with the tail
of its log.

## Figures as measured

`signoff sim signoff/entropy.toml flow --corner tt` on 2 threads, committed health_params.svh
(K = 100, RCT cutoff 101, APT 941 of 1024), extracted layout of the flow (OpenRCX):

| figure | value |
|---|---|
| route_violations | 0 |
| slack_slow_ns | 0.3008 (hold: removal of rst at rct_seen; setup 2.783, raw to rct_run[0]) |
| slack_fast_ns | 0.1340 (hold: removal of rst at rct_seen; setup 5.681) |
| cell_area_um2 | 2304.7 (41 flip-flops; 244 cells with 46 taps) |
| die_area_um2 | 3892.5 |
| runtime_s | 98 (flow stages 64 s of it: detailed routing 24 s, global routing 16 s) |

With the committed health_params.svh written from the model bench (K = 2000, RCT cutoff 406, APT
1014 of 1024), the whole CI run at db2ab5c gave route_violations 0, slack_slow_ns 0.2875,
slack_fast_ns 0.1285, 272 cells, 2681.3 um2 of cells on a 4519.2 um2 die, in 101 s.

The flow's own final report with both corners loaded gave a worst hold slack of 0.1296 ns, 4.3 ps
below the fast corner's alone; its worst setup slack, 2.783 ns, is the slow corner's. The merged
GDS of this run (`6_final.gds`) gave no marker in the platform's KLayout deck (sky130hd.lydrc,
run once outside the bench on one thread); that check is not part of the bench.

The largest parameters the health test takes (K = 2000, RCT cutoff 1024, APT cutoff 1024 of 1024),
built from a copy of rtl/ outside the project with the same configuration (the flow and its
per-corner final reports run by hand as flow/run.sh runs them, VERILOG_FILES and
VERILOG_INCLUDE_DIRS pointed at the copy), gave route_violations 0, slack_slow_ns 0.2890,
slack_fast_ns 0.1312, 49 flip-flops, 282 cells, 2752.6 um2 of cells on a 4616.5 um2 die.
