#!/usr/bin/env bash
# Logic bench around the model: builds from the sources every run, prints the logic.* figures
# usage: tests/logic/run_logic.sh [BUILD_DIR]; NEVE_SAR_MODEL_DIR overrides model/, and
# LOGIC_STRIDE (default 8) sets the spacing of the previous codes of the sweep
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
build=$(realpath -m "${1:-${SIGNOFF_DIR:-$root/build/logic}}")/tb_logic
model_dir=$(realpath -m "${NEVE_SAR_MODEL_DIR:-$root/model}")
stride=${LOGIC_STRIDE:-8}
[[ "$stride" =~ ^[0-9]+$ ]] && [ "$stride" -ge 1 ] && [ "$stride" -le 1024 ] \
    || { echo "run_logic: LOGIC_STRIDE must be 1 to 1024" >&2; exit 1; }

for file in "$model_dir/neve_sar_model.sv" "$model_dir/ideal.params"; do
    [ -f "$file" ] || { echo "run_logic: missing $file" >&2; exit 1; }
done
rm -rf "$build"
mkdir -p "$build"

iverilog -g2012 -o "$build/tb_logic.vvp" -y "$model_dir" -Y .sv \
    "$root/rtl/clock_gate.sv" "$root/rtl/frame_flop.sv" "$root/rtl/rlsb_encode.sv" "$root/rtl/rlsb_decode.sv" "$root/rtl/sar_logic.sv" \
    "$model_dir/neve_sar_model.sv" "$root/tests/logic/tb_logic.sv" > "$build/build.log" 2>&1 \
    || { grep -v 'sorry' "$build/build.log" >&2; echo "run_logic: build failed" >&2; exit 1; }

cd "$build"
timeout 900 vvp -n tb_logic.vvp +params="$model_dir/ideal.params" +seed=1 +stride="$stride" > run.log 2>&1 \
    || { tail -20 run.log >&2; echo "run_logic: simulation failed" >&2; exit 1; }
grep -E '^(FAIL|logic:)' run.log || true

# every figure exactly once, as an integer
status=0
for name in rlsb_cycles_17_to_18 msb_first_cycles_17_to_18 rlsb_cycles_511_to_514 code_errors \
            frame_overruns valid_errors residue_errors; do
    line=$(grep -E "^logic\.$name = -?[0-9]+$" run.log || true)
    if [ "$(printf '%s' "$line" | grep -c .)" -ne 1 ]; then
        echo "run_logic: no single figure logic.$name in run.log" >&2
        status=1
    else
        # signoff puts the bench's name in front
        echo "${line#logic.}"
    fi
done
grep -E '^[01] passed, [01] failed$' run.log || { echo "run_logic: no verdict in run.log" >&2; status=1; }
echo "run_logic: ${SECONDS} s"
exit "$status"
