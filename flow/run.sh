#!/usr/bin/env bash
# Stock flow of the control logic, then its slack and routing figures
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
work=$root/build/flow
results=$work/results/sky130hd/bourx_ctrl/base
logs=$work/logs/sky130hd/bourx_ctrl/base

# run the flow from a clean folder
echo "flow: OpenROAD flow on sky130hd, logs in $work"
rm -rf "$work"
mkdir -p "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" BOURX_ROOT="$root" NUM_CORES=2 TMPDIR=/tmp \
    > "$work/flow.log" 2>&1 || { tail -20 "$work/flow.log"; echo "flow: the OpenROAD flow failed"; exit 1; }

# time the routed block at both corners
cd "$work"
FLOW_RESULTS=$results SLOW_LIB=$libs/sky130_fd_sc_hd__ss_100C_1v60.lib FAST_LIB=$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib \
    openroad -no_init -exit "$root/flow/slack.tcl" > "$work/slack.log" 2>&1 || { cat "$work/slack.log"; exit 1; }
grep -E '^(flow:|setup_slack_ns|hold_slack_ns)' "$work/slack.log"

# count what the detailed router left
python3 - "$logs/5_2_route.json" <<'PYTHON'
import json, sys
metrics = json.load(open(sys.argv[1]))
key = "detailedroute__route__drc_errors"
if key not in metrics:
    sys.exit(f"flow: {sys.argv[1]} has no {key}")
print(f"flow: violations from the detailed router on sky130hd, {sys.argv[1].split('/')[-1]}")
print(f"violations = {metrics[key]}")
PYTHON
