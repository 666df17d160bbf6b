#!/usr/bin/env bash
# Reset test of the logic in Icarus: builds from the sources every run, prints the reset.* figures
# usage: tests/logic/run_reset.sh [BUILD_DIR]
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
build=$(realpath -m "${1:-${SIGNOFF_DIR:-$root/build/logic}}")/tb_reset

rm -rf "$build"
mkdir -p "$build"
iverilog -g2012 -o "$build/tb_reset.vvp" \
    "$root/rtl/clock_gate.sv" "$root/rtl/frame_flop.sv" "$root/rtl/rlsb_encode.sv" "$root/rtl/rlsb_decode.sv" "$root/rtl/sar_logic.sv" \
    "$root/tests/logic/tb_reset.sv" > "$build/build.log" 2>&1 \
    || { grep -v 'sorry' "$build/build.log" >&2; echo "run_reset: build failed" >&2; exit 1; }

cd "$build"
timeout 300 vvp -n tb_reset.vvp > run.log 2>&1 \
    || { tail -20 run.log >&2; echo "run_reset: simulation failed" >&2; exit 1; }
grep -E '^(FAIL|reset:)' run.log || true

status=0
for name in unknown_outputs power_down_errors; do
    line=$(grep -E "^reset\.$name = [0-9]+$" run.log || true)
    if [ "$(printf '%s' "$line" | grep -c .)" -ne 1 ]; then
        echo "run_reset: no single figure reset.$name in run.log" >&2
        status=1
    else
        # signoff puts the bench's name in front
        echo "${line#reset.}"
    fi
done
grep -E '^[01] passed, [01] failed$' run.log || { echo "run_reset: no verdict in run.log" >&2; status=1; }
echo "run_reset: ${SECONDS} s"
exit "$status"
