#!/usr/bin/env bash
# Stock ORFS flow on trim_fsm into build/flow, then its slacks and route violations as figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
platform=sky130hd
design=trim_fsm

rm -rf "$work"
mkdir -p "$work"

export BAYSONDE_ROOT=$root
# two threads, as the machine is shared
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log" >&2; exit 1; }

export RESULTS_DIR=$work/results/$platform/$design/base
export REPORTS_DIR=$work/reports/$platform/$design/base
export BAYSONDE_SDC=$root/flow/trim_fsm.sdc
for corner in SLOW FAST; do
    files=$(make -s -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "print-${corner}_LIB_FILES")
    export "${corner}_LIB_FILES=${files#*: }"
done
openroad -no_init -no_splash -exit -threads 2 "$root/flow/slack.tcl" > "$work/slack.log" 2>&1 \
    || { tail -n 30 "$work/slack.log" >&2; exit 1; }

python3 "$root/flow/flowreport.py" "$work/logs/$platform/$design/base/5_2_route.json" \
    "$REPORTS_DIR/5_route_drc.rpt" "$REPORTS_DIR/slack.rpt"
