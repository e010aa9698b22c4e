#!/usr/bin/env bash
# Stock OpenROAD flow on the test decoder to 6_final, then its slack at each corner
# Usage: scripts/flow_decoder.sh [WORK_HOME], by default build/flow
set -u

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")

for name in PDK_ROOT FLOW_HOME; do
    if [ -z "${!name:-}" ]; then
        echo "flow_decoder: $name is not set" >&2
        exit 1
    fi
done
if [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "flow_decoder: no stock flow at $FLOW_HOME" >&2
    exit 1
fi
for tool in make openroad yosys; do
    if ! command -v "$tool" > /dev/null; then
        echo "flow_decoder: $tool not found" >&2
        exit 1
    fi
done

# A fresh run every time, since the flow's make rules do not follow the SDC.
results=$work/results/ihp-sg13g2/test_decoder/base
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
mkdir -p "$work" || exit 1

# Run from the build folder: the flow's last step deletes a file in the current one.
cd "$work" || exit 1
export PROJECT_ROOT=$root
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" > "$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    echo "flow_decoder: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# Slack at each corner
lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
for corner in slow:sg13g2_stdcell_slow_1p08V_125C fast:sg13g2_stdcell_fast_1p32V_m40C; do
    if ! LIBERTY="$lib/${corner#*:}.lib" RESULTS_DIR="$results" \
        openroad -no_init -no_splash -exit "$root/flow/sta_corner.tcl" \
        > "$work/sta_${corner%%:*}.log" 2>&1; then
        echo "flow_decoder: timing at ${corner%%:*} failed, see $work/sta_${corner%%:*}.log" >&2
        exit 1
    fi
done
