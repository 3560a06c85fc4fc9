#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${1:-$root/build/logic}
mkdir -p "$out"

iverilog -g2012 -Wall -o "$out/trim_fsm_tb.vvp" \
    "$root/rtl/trim_fsm.sv" "$root/tests/logic/trim_fsm_tb.sv"
vvp -n "$out/trim_fsm_tb.vvp" | tee "$out/trim_fsm_tb.log"

tail -n 1 "$out/trim_fsm_tb.log" | grep -Eq '^[0-9]+ passed, 0 failed$'
