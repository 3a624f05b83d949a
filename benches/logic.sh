#!/usr/bin/env bash
set -euo pipefail

ROOT="${ROOT:-$(cd "$(dirname "$0")/.." && pwd)}"
PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT

# RTL, or a routed netlist given as the argument with the kit's cell models
if [ $# -eq 0 ]; then
    design=("$ROOT/rtl/bandtrim_cal.sv")
else
    models="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    design=(-DNETLIST -DFUNCTIONAL -DUNIT_DELAY=#0.1 "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$1")
fi

iverilog -g2012 -o "$work/bandtrim_cal_tb.vvp" -s bandtrim_cal_tb "$ROOT/tb/bandtrim_cal_tb.sv" "${design[@]}"
vvp -n "$work/bandtrim_cal_tb.vvp" | tee "$work/run.log"

# A run that ends without its count has crashed
tail -n 1 "$work/run.log" | grep -Eq '^failures = [0-9]+$'
