#!/bin/bash
# Runs the stock ORFS flow on the health test inside $SIGNOFF_DIR and prints the flow's figures.
# Settings and the source of each figure: doc/benches/flow.md.
set -euo pipefail

root=$(pwd)
[ -n "${SIGNOFF_DIR:-}" ] && [ -d "$SIGNOFF_DIR" ] || { echo "flow/run.sh: SIGNOFF_DIR is not a folder" >&2; exit 1; }
[ -f "$root/flow/config.mk" ] || { echo "flow/run.sh: start in the project's root" >&2; exit 1; }

# Two threads on the shared machine; FLOW_NUM_CORES=$(nproc) where the machine is the run's own.
cores=${FLOW_NUM_CORES:-2}
work=$(cd "$SIGNOFF_DIR" && pwd)/orfs
base=$work/results/sky130hd/health_test/base

# The flow's own make, clear of any make that called signoff: an inherited MAKEFLAGS (a caller's
# -j and job server) runs the flow's steps in parallel, which its Makefile does not allow.
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES
flow() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES="$cores" "$@"
}

cd "$SIGNOFF_DIR"
rm -rf "$work"
start=$(date +%s)

# The whole flow, both corners loaded: synthesis to the final report and GDS.
if ! flow finish > flow.log 2>&1; then
    tail -n 40 flow.log >&2
    echo "flow/run.sh: the ORFS flow failed (flow.log)" >&2
    exit 1
fi

# The flow's final report step again on the filled layout, one corner alone loaded each time:
# its metrics then carry that corner's worst setup and hold slack.
for corner in slow fast; do
    mkdir -p "$work/results/sky130hd/health_test/$corner"
    cp "$base/6_1_fill.odb" "$base/6_1_fill.sdc" "$work/results/sky130hd/health_test/$corner/"
    if ! flow FLOW_VARIANT="$corner" CORNERS="$corner" do-6_report > "report_$corner.log" 2>&1; then
        tail -n 40 "report_$corner.log" >&2
        echo "flow/run.sh: the final report at the $corner corner failed (report_$corner.log)" >&2
        exit 1
    fi
    libs=$(grep '^read_liberty -corner' "$work/logs/sky130hd/health_test/$corner/6_report.log" || true)
    if [ "$(echo "$libs" | grep -c .)" != 1 ] || [[ "$libs" != "read_liberty -corner $corner "* ]]; then
        echo "flow/run.sh: the $corner report did not load the $corner Liberty alone" >&2
        exit 1
    fi
done

logs=$work/logs/sky130hd/health_test
tclsh "$root/flow/figures.tcl" \
    "$logs/base/5_2_route.json" "$work/reports/sky130hd/health_test/base/5_route_drc.rpt" \
    "$logs/slow/6_report.json" "$logs/fast/6_report.json" "$logs/base/6_report.json"
echo "runtime_s = $(( $(date +%s) - start ))"
