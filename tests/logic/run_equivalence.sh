#!/usr/bin/env bash
# Gated sar_logic against the ungated RTL of a reference revision: Icarus, Verilator, d_cosim
# usage: tests/logic/run_equivalence.sh [BUILD_DIR] [REVISION]
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
build=$(realpath -m "${1:-${SIGNOFF_DIR:-$root/build/logic}}")/equivalence
# last revision before the clock gating
revision=${2:-4571811}
cycles=${CYCLES:-20000}

rm -rf "$build"
mkdir -p "$build"

# reference copy, renamed, in the build folder only
mkdir -p "$build/reference"
for name in rlsb_encode rlsb_decode sar_logic; do
    git -C "$root" show "$revision:rtl/$name.sv" \
        | sed -E 's/\b(rlsb_encode|rlsb_decode|sar_logic)\b/\1_reference/g' > "$build/${name}_reference.sv"
done
sources=("$root/rtl/clock_gate.sv" "$root/rtl/frame_flop.sv" "$root/rtl/rlsb_encode.sv" "$root/rtl/rlsb_decode.sv" "$root/rtl/sar_logic.sv"
         "$build/rlsb_encode_reference.sv" "$build/rlsb_decode_reference.sv" "$build/sar_logic_reference.sv"
         "$root/tests/logic/tb_equivalence.sv")

status=0
iverilog -g2012 -o "$build/tb_equivalence.vvp" "${sources[@]}" > "$build/icarus_build.log" 2>&1 \
    || { cat "$build/icarus_build.log" >&2; exit 1; }
vvp -n "$build/tb_equivalence.vvp" +cycles="$cycles" > "$build/icarus.log" 2>&1 || status=1
grep -E '^(FAIL|equivalence:)' "$build/icarus.log" | sed 's/^/icarus /' || true
grep -q '^1 passed, 0 failed' "$build/icarus.log" || status=1

verilator --binary --timing -Wno-fatal --top-module tb_equivalence -Mdir "$build/verilator" \
    "${sources[@]}" -o tb_equivalence > "$build/verilator_build.log" 2>&1 \
    || { tail -30 "$build/verilator_build.log" >&2; exit 1; }
"$build/verilator/tb_equivalence" +cycles="$cycles" > "$build/verilator.log" 2>&1 || status=1
grep -E '^(FAIL|equivalence:)' "$build/verilator.log" | sed 's/^/verilator /' || true
grep -q '^1 passed, 0 failed' "$build/verilator.log" || status=1

# d_cosim in ngspice, one run per library: every output event in a VCD, compared as text
mkdir -p "$build/gated"
cp -r "$root/rtl" "$root/scripts" "$build/gated/"
git -C "$root" archive "$revision" rtl scripts | tar -x -C "$build/reference"
deck() {
    local outputs=""
    for k in $(seq 0 38); do outputs="$outputs out$k"; done
    cat <<DECK
* sar_logic in d_cosim on fixed inputs, output events to a VCD
vclk clk 0 pulse(0 1 0 1n 1n 249n 500n)
vreset rst_n 0 pwl(0 0 0.8u 0 0.801u 1 400.3u 1 400.301u 0 402.1u 0 402.101u 1)
vstart start 0 pwl(0 0 0.9u 0 0.901u 1 150.2u 1 150.201u 0 170.7u 0 170.701u 1)
vpd pd 0 pulse(0 1 30.13u 1n 1n 13.1u 77.3u)
vmode msb_first 0 pwl(0 0 600.1u 0 600.101u 1 800.2u 1 800.201u 0)
* decision: three unrelated square waves, exclusive-ORed
vd1 d1 0 pulse(0 1 0.1u 1n 1n 0.35u 0.713u)
vd2 d2 0 pulse(0 1 0.23u 1n 1n 0.5u 1.131u)
vd3 d3 0 pulse(0 1 0.57u 1n 1n 1.3u 2.917u)
ain [clk rst_n start pd msb_first d1 d2 d3] [dclk drst_n dstart dpd dmode dd1 dd2 dd3] bridge_in
.model bridge_in adc_bridge in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p
axor1 [dd1 dd2] dd12 xor
axor2 [dd12 dd3] ddecision xor
.model xor d_xor rise_delay=1n fall_delay=1n
alogic [dclk drst_n dstart dpd dmode ddecision] [$outputs] sar
.model sar d_cosim simulation="$1/build/cosim/sar_cosim.so" delay=100p
.control
set num_threads=1
tran 10n 1m
eprvcd dclk ddecision$outputs > $2
quit
.endc
.end
DECK
}
for side in gated reference; do
    "$build/$side/scripts/build_cosim.sh" > "$build/${side}_cosim_build.log" 2>&1 \
        || { tail -30 "$build/${side}_cosim_build.log" >&2; exit 1; }
    deck "$build/$side" "$build/$side.vcd" > "$build/$side.sp"
    ngspice -b "$build/$side.sp" > "$build/${side}_ngspice.log" 2>&1 && [ -s "$build/$side.vcd" ] \
        || { tail -20 "$build/${side}_ngspice.log" >&2; exit 1; }
    grep -v '^\$date' "$build/$side.vcd" > "$build/$side.events"
done
# out33 is VALID and out21 comp_en: VCD names D and 8
conversions=$(grep -c '^1D$' "$build/gated.events" || true)
searches=$(grep -c '^18$' "$build/gated.events" || true)
differences=$(diff "$build/gated.events" "$build/reference.events" | grep -c '^[<>]' || true)
echo "d_cosim equivalence: 2000 cycles, $(grep -c '^#' "$build/gated.events") event times, $differences differing lines, $conversions conversions, $searches searches"
[ "$differences" -eq 0 ] && [ "$conversions" -gt 0 ] && [ "$searches" -gt "$conversions" ] || status=1

[ "$status" -eq 0 ] && echo "equivalence: passed" || echo "equivalence: FAILED"
exit "$status"
