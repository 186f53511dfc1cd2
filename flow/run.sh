#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh -- sequencer through the stock OpenROAD flow
# ---------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

for tool in yosys openroad make; do
    command -v "$tool" >/dev/null || { echo "error: $tool is not installed" >&2; exit 1; }
done
: "${FLOW_HOME:?error: FLOW_HOME must name the OpenROAD flow scripts}"
: "${PDK_ROOT:?error: PDK_ROOT must name the PDK}"

# Yosys's ABC hangs with a long TMPDIR
export TMPDIR=/tmp
work=$root/build/flow
results=$work/results/sky130hd/refbuf_ctrl/base
reports=$work/reports/sky130hd/refbuf_ctrl/base
logs=$work/logs/sky130hd/refbuf_ctrl/base

# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish > "$work/flow.log" 2>&1 || {
    tail -40 "$work/flow.log" >&2
    echo "error: the flow failed, see build/flow/flow.log" >&2
    exit 1
}
echo "flow took $(( $(date +%s) - start )) s" >&2

# ---------------------------------------------------------------------------
# Routing DRC and antenna violations
# ---------------------------------------------------------------------------
# The last count in the detailed-route log is the one after the final
# antenna repair.
route_log=$logs/5_2_route.log
[ -f "$reports/5_route_drc.rpt" ] || { echo "error: no routing DRC report" >&2; exit 1; }
drc=$(sed -n 's/.*DRT-0199\].*Number of violations = \([0-9][0-9]*\)\..*/\1/p' "$route_log" | tail -1)
antenna=$(sed -n 's/.*ANT-0002\].*Found \([0-9][0-9]*\) net violations\..*/\1/p' "$route_log" | tail -1)
[ -n "$drc" ] || { echo "error: no violation count in $route_log" >&2; exit 1; }
[ -n "$antenna" ] || { echo "error: no antenna count in $route_log" >&2; exit 1; }
echo "routing DRC violations $drc, antenna nets $antenna" >&2
echo "violations = $((drc + antenna))"

# ---------------------------------------------------------------------------
# Slack, worst of the slow and fast corners
# ---------------------------------------------------------------------------
for name in SLOW_LIB_FILES FAST_LIB_FILES; do
    value=$(make -s -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        "print-$name" | sed -n "s/^$name: //p")
    [ -n "$value" ] || { echo "error: $name is not set by flow/config.mk" >&2; exit 1; }
    export "$name=$value"
done
FLOW_RESULTS=$results openroad -no_init -no_splash -exit flow/slack.tcl > "$work/slack.log" 2>&1 || {
    cat "$work/slack.log" >&2
    echo "error: the timing run failed" >&2
    exit 1
}
grep '^corner ' "$work/slack.log" >&2 || true
python3 - "$work/slack.log" <<'PARSE'
import re
import sys

slack = {}
with open(sys.argv[1]) as log:
    for line in log:
        found = re.fullmatch(r"corner (slow|fast) setup (-?[0-9.]+) hold (-?[0-9.]+)\s*", line)
        if found:
            slack[found.group(1)] = (float(found.group(2)), float(found.group(3)))
if sorted(slack) != ["fast", "slow"]:
    sys.exit("error: slack of both corners not found in the timing run")
print(f"setup_slack_ns = {min(setup for setup, _ in slack.values()):.4f}")
print(f"hold_slack_ns = {min(hold for _, hold in slack.values()):.4f}")
PARSE
