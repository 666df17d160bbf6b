#!/usr/bin/env bash
# One RLSB-first conversion sequence on transistors at tt: each code as it comes, then the table
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/demo
run="$out/spec/sequence/tt"
mkdir -p build
rm -f "$out.log"

echo "demo: sequence bench at tt, 15 conversions of about 16 us each; the logic prints each code as it comes"
started=$(date +%s)
signoff sim signoff/neve_sar.toml sequence --corner tt --out "$out" > "$out.log" 2>&1 &
simulation=$!

# conversion lines from the logic in d_cosim, stamped with the wall time
tail -F --pid="$simulation" -n +1 "$run/run.log" 2>/dev/null | while IFS= read -r line; do
    case "$line" in
        conversion*) echo "  $(( $(date +%s) - started )) s  $line" ;;
    esac
done &
follower=$!

status=0
wait "$simulation" || status=$?
wait "$follower" 2>/dev/null || true
if [ "$status" -ne 0 ] || [ ! -f "$run/frames.txt" ]; then
    tail -20 "$out.log"
    echo "demo: the run failed, see $out.log and $run/run.log"
    exit 1
fi
echo
python3 benches/codecheck.py sequence --dir "$run"
echo "demo: $(( $(date +%s) - started )) s; $(grep -m1 'Total analysis time' "$run/run.log" | sed 's/.*= */ngspice analysis /') s"
