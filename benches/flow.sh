#!/usr/bin/env bash
set -euo pipefail

ROOT="${ROOT:-$(cd "$(dirname "$0")/.." && pwd)}"
export ROOT PDK_ROOT="${PDK_ROOT:-/opt/pdk}" TMPDIR=/tmp
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts}"
work="$ROOT/build/flow"
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$work" NUM_CORES=4)

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# RTL TO ROUTED LAYOUT
if ! "${flow[@]}" finish > flow.log 2>&1; then
    tail -n 40 flow.log >&2
    exit 1
fi

# SLACK AND VIOLATIONS
"${flow[@]}" run RUN_SCRIPT="$ROOT/flow/report.tcl" RUN_LOG_NAME_STEM=7_signoff_report > report.log 2>&1
grep -E '^(routing markers|slow|fast) ' report.log
grep -E '^(setup_slack_ns|hold_slack_ns|violations) = ' report.log

# A report without its three figures has failed
test "$(grep -cE '^(setup_slack_ns|hold_slack_ns|violations) = -?[0-9.]+$' report.log)" -eq 3
