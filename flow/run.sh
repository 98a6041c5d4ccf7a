#!/usr/bin/env bash
# The sequencer through the stock OpenROAD flow, and the flow bench's figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
stage_logs=$work/logs/ihp-sg13g2/wq_seq/base
stage_reports=$work/reports/ihp-sg13g2/wq_seq/base
: "${FLOW_HOME:?flow: FLOW_HOME is not set}"
: "${PDK_ROOT:?flow: PDK_ROOT is not set}"

# A fresh tree every run, so that no stage comes from an older one
rm -rf "$work"
mkdir -p "$work"

# One step at a time, two threads in OpenROAD. The -j1 holds even under a
# parent make's jobserver.
start=$(date +%s)
if ! make -j1 -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=2 finish > "$work/flow.log" 2>&1 < /dev/null; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow_seconds = $(( $(date +%s) - start ))"

# Keep the metrics and final report beside the bench's run
if [ -n "${SIGNOFF_DIR:-}" ]; then
    cp "$stage_logs/5_2_route.json" "$stage_logs/6_report.json" "$stage_reports/6_finish.rpt" "$SIGNOFF_DIR/"
fi

# Figures from the flow's own metrics. The finish slacks are the worst over
# both loaded corners.
python3 - "$stage_logs" <<'EOF'
import json
import math
import pathlib
import sys

logs = pathlib.Path(sys.argv[1])


def figure(stage, key):
    path = logs / f"{stage}.json"
    try:
        value = json.loads(path.read_text())[key]
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"flow: no {key} in {path}: {error}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        sys.exit(f"flow: {key} in {path} is not a number: {value!r}")
    return value


drc = figure("5_2_route", "detailedroute__route__drc_errors")
antenna = figure("5_2_route", "detailedroute__antenna__violating__nets")
setup = figure("6_report", "finish__timing__setup__ws")
hold = figure("6_report", "finish__timing__hold__ws")

# OpenSTA reports about 1e30 when no path is constrained at all.
for name, slack in (("setup", setup), ("hold", hold)):
    if abs(slack) > 1e6:
        sys.exit(f"flow: the {name} slack ({slack}) times no path")

print(f"route_drc_errors = {drc}")
print(f"antenna_nets = {antenna}")
print(f"violations = {drc + antenna}")
print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
EOF
