#!/usr/bin/env bash
# Builds the d_cosim library of the conversion logic: build/cosim/sar_cosim.so
#
# This follows ngspice's vlnggen script step by step, with one change: its shim reads output
# bits with (1 << i), which is wrong above bit 30, and our output vector has 39 bits. A copy of
# the shim with 64-bit shifts is compiled in its place.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/cosim"
ngspice_src="${NGSPICE_SCRIPTS:-$(dirname "$(dirname "$(command -v ngspice)")")/share/ngspice/scripts}/src"
sources=("$root/rtl/clock_gate.sv" "$root/rtl/frame_flop.sv" "$root/rtl/rlsb_encode.sv" "$root/rtl/rlsb_decode.sv" "$root/rtl/sar_logic.sv" "$root/rtl/sar_cosim.sv")

[ -f "$ngspice_src/verilator_shim.cpp" ] || { echo "no verilator_shim.cpp under $ngspice_src" >&2; exit 1; }
rm -rf "$out"
mkdir -p "$out"
cd "$out"
sed 's/(1 << /(1ULL << /g' "$ngspice_src/verilator_shim.cpp" > verilator_shim.cpp

verilator --Mdir obj --prefix Vlng --CFLAGS -fpic --cc --top-module sar_cosim "${sources[@]}"
sed -n 's/.*VL_IN\([0-9]*\)(&\([^)]*\)).*/VL_DATA(\1,\2)/p' obj/Vlng.h > obj/inputs.h
sed -n 's/.*VL_OUT\([0-9]*\)(&\([^)]*\)).*/VL_DATA(\1,\2)/p' obj/Vlng.h > obj/outputs.h
: > obj/inouts.h
grep -q pins_in obj/inputs.h && grep -q pins_out obj/outputs.h

verilator --Mdir obj --prefix Vlng --CFLAGS "-I$ngspice_src" --CFLAGS -fpic --cc --build --exe \
    "$ngspice_src/verilator_main.cpp" "$out/verilator_shim.cpp" --top-module sar_cosim "${sources[@]}"
g++ --shared obj/verilator_shim.o obj/verilated.o obj/verilated_threads.o obj/Vlng__ALL.a \
    -pthread -lpthread -o sar_cosim.so
echo "built $out/sar_cosim.so"
