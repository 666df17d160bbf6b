#!/usr/bin/env bash
# CPU time of one whole-circuit frame at tt and ss_cold, from the sequence bench
set -euo pipefail
cd "$(dirname "$0")/.."
config=signoff/neve_sar.toml
mkdir -p build/frame_time
for corner in tt ss_cold; do
    out="build/frame_time/$corner"
    signoff sim "$config" sequence --corner "$corner" --out "$out" > "$out.log" 2>&1 || true
    log=$(find "$out" -name run.log -path "*sequence/$corner/*" | head -1)
    [ -n "$log" ] || { echo "$corner: no run log"; exit 1; }
    seconds=$(grep -m1 'Transient analysis time' "$log" | awk '{print $NF}')
    [ -n "$seconds" ] || { echo "$corner: no transient time in $log"; exit 1; }
    # 252 us of transient: 11 us of wake-up idle and 15 frames of 16 us
    python3 -c "print('$corner: %.1f s of transient, %.1f s a frame (sequence bench, 15 frames)' % ($seconds, $seconds / (252 / 16)))"
done
