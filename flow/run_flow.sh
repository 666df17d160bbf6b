#!/usr/bin/env bash
# sar_logic through stock ORFS on sky130hd, then its figures: flow/run_flow.sh [WORK]
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

# work folder: argument, else $SIGNOFF_DIR, else build/flow
work=${1:-${SIGNOFF_DIR:-build/flow}}
mkdir -p "$work"
work=$(cd "$work" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make yosys openroad iverilog vvp python3; do
    command -v "$tool" > /dev/null || { echo "flow: $tool is not on PATH"; exit 1; }
done
export TMPDIR=/tmp

# RTL list from the Makefile's RTL variable, unless given
rtl=${FLOW_RTL:-$(make --no-print-directory -s rtl-list)}
[ -n "$rtl" ] || { echo "flow: empty RTL list"; exit 1; }
FLOW_RTL=""
for file in $rtl; do
    [ -f "$file" ] || { echo "flow: missing RTL file $file"; exit 1; }
    # the kit's integrated clock gate in place of the RTL latch and AND
    [ "$file" = rtl/clock_gate.sv ] && file=flow/clock_gate.sv
    # the kit's flip-flop with Q_N for each counter bit, under a name the SDC can find
    [ "$file" = rtl/frame_flop.sv ] && file=flow/frame_flop.sv
    FLOW_RTL="$FLOW_RTL $root/$file"
done
export FLOW_RTL
echo "flow: RTL$FLOW_RTL"

platform=sky130hd
design=sar_logic
results=$work/results/$platform/$design/base
reports=$work/reports/$platform/$design/base
logs=$work/logs/$platform/$design/base
kit_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
kit_verilog=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog

# stock flow from a clean folder, so no figure comes from an earlier run
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/activity"
started=$(date +%s)
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" finish > "$work/flow.log" 2>&1; then
    tail -40 "$work/flow.log"
    echo "flow: the ORFS flow failed, see $work/flow.log"
    exit 1
fi
echo "flow: ORFS flow $(( $(date +%s) - started )) s"
for file in 6_final.odb 6_final.v 6_final.spef; do
    [ -s "$results/$file" ] || { echo "flow: the flow left no $file"; exit 1; }
done

# each RTL clock gate on one kit clock gate, and no other latch
gates=$(cat $rtl | grep -cE '^\s*clock_gate\s+(#\(.*\)\s*)?\w+\s*\(' || true)
kit_gates=$(grep -cE '^\s*sky130_fd_sc_hd__dlclkp_[0-9]+\s' "$results/6_final.v" || true)
latches=$(grep -cE '^\s*sky130_fd_sc_hd__dl[xr]' "$results/6_final.v" || true)
echo "flow: $kit_gates kit clock gates for $gates in the RTL, $latches other latches"
if [ "$kit_gates" != "$gates" ] || [ "$latches" != 0 ]; then
    echo "flow: the clock gates did not map to sky130_fd_sc_hd__dlclkp"
    exit 1
fi

# Gate-level activity: the routed netlist on the kit's cell models, unit delays
started=$(date +%s)
mkdir -p "$work/activity"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$work/activity/tb_activity" \
    "$kit_verilog/primitives.v" "$kit_verilog/sky130_fd_sc_hd.v" "$results/6_final.v" \
    flow/tb_activity.sv > "$work/activity/compile.log" 2>&1 \
    || { tail -20 "$work/activity/compile.log"; echo "flow: gate-level compile failed"; exit 1; }
for mode in both rlsb msb pd; do
    vvp -n "$work/activity/tb_activity" +mode=$mode +vcd="$work/activity/step_$mode.vcd" \
        > "$work/activity/$mode.log" 2>&1 \
        || { cat "$work/activity/$mode.log"; echo "flow: activity bench failed in mode $mode"; exit 1; }
    grep '^activity:' "$work/activity/$mode.log"
done
echo "flow: gate-level activity $(( $(date +%s) - started )) s"

# VCD for the power figure; another bench's VCD can stand in, with its own scope
export ACTIVITY_VCD=${ACTIVITY_VCD:-$work/activity/step_both.vcd}
export ACTIVITY_SCOPE=${ACTIVITY_SCOPE:-tb_activity/dut}
export ACTIVITY_RLSB_VCD=$work/activity/step_rlsb.vcd
export ACTIVITY_MSB_VCD=$work/activity/step_msb.vcd
export ACTIVITY_PD_VCD=$work/activity/step_pd.vcd

# figures
export RESULTS_DIR=$results REPORTS_DIR=$reports FLOW_SDC=$root/flow/constraint.sdc
export SLOW_LIB=$kit_lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB=$kit_lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export TYPICAL_LIB=$kit_lib/sky130_fd_sc_hd__tt_025C_1v80.lib
started=$(date +%s)
openroad -no_init -no_splash -threads 1 -exit flow/figures.tcl > "$work/figures.log" 2>&1 \
    || { tail -30 "$work/figures.log"; echo "flow: figures failed, see $work/figures.log"; exit 1; }
grep -E '^(slack at|clock gate|slew and|core|power at|Group|Sequential|Combinational|Clock  |Total  |flow\.)' \
    "$work/figures.log" || true
echo "flow: figures $(( $(date +%s) - started )) s"

# every figure once, as a number, in the form the sign-off bench reads
python3 flow/check_figures.py "$work/figures.log" "$reports/5_route_drc.rpt"

# the routed netlist on transistors in power-down with CLK running, ff at 1.98 V and 70 C
started=$(date +%s)
python3 flow/spice_power.py "$work" pd_hot --out "$work/spice" > "$work/spice_pd_hot.log" 2>&1 \
    || { tail -20 "$work/spice_pd_hot.log"; echo "flow: transistor-level power-down run failed"; exit 1; }
grep -E '^pd_(current|leakage)_hot_na = ' "$work/spice_pd_hot.log"
echo "flow: transistor-level power-down $(( $(date +%s) - started )) s"
