#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)

for tool in make yosys openroad; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
test -f "${FLOW_HOME:-}/Makefile" || { echo "missing flow: FLOW_HOME" >&2; exit 1; }

# a stale run would be taken as up to date, so every run starts empty
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects" "$work/flow.log" "$work/timing.txt" "$work/timing.err"

# stock flow, two threads
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" HUITONE_ROOT="$root" \
    WORK_HOME="$work" NUM_CORES=2 finish > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log" >&2
    exit 1
}

results="$work/results/ihp-sg13g2/huitone_count/base"
RESULTS_DIR="$results" SLOW_LIB="$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib" \
    FAST_LIB="$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" \
    openroad -no_init -no_splash -threads 2 -exit "$root/flow/report.tcl" > "$work/timing.txt" 2> "$work/timing.err" || {
    cat "$work/timing.err" >&2
    exit 1
}
