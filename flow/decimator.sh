#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
run="${SIGNOFF_DIR:-$root/build/decimator_flow}/orfs"
cores="${NUM_CORES:-3}"

: "${FLOW_HOME:?FLOW_HOME is not set}"
for tool in openroad yosys make python3; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# the stock flow into a fresh run folder
rm -rf "$run"
mkdir -p "$run"
start=$(date +%s)
make -C "$run" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" \
    WORK_HOME="$run" NUM_CORES="$cores" finish > "$run/flow.log" 2>&1 || {
    tail -30 "$run/flow.log" >&2
    echo "decimator flow failed, log in $run/flow.log" >&2
    exit 1
}

# sign-off timing of the routed block, slow and fast, derated
results="$run/results/ihp-sg13g2/sinc3_decimator/base"
reports="$run/reports/ihp-sg13g2/sinc3_decimator/base"
RESULTS_DIR="$results" PROJECT_ROOT="$root" PLATFORM_DIR="$FLOW_HOME/platforms/ihp-sg13g2" \
    openroad -no_init -exit "$root/flow/final_timing.tcl" > "$run/final_timing.log" 2>&1 || {
    tail -30 "$run/final_timing.log" >&2
    echo "final timing failed" >&2
    exit 1
}
echo "flow and timing took $(( $(date +%s) - start )) s"

logs="$run/logs/ihp-sg13g2/sinc3_decimator/base"
cd "$root"
python3 -m ragsum.flow_reports \
    --drc "$reports/5_route_drc.rpt" \
    --antenna "$reports/drt_antennas.log" \
    --route-log "$logs/5_2_route.log" \
    --timing "$run/final_timing.log"
