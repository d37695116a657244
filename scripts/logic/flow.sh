#!/bin/sh
# sar_logic through the stock OpenROAD flow, then its timing at both corners
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
config=$root/flow/sar_logic/config.mk
work=$root/build/flow
results=$work/results/ihp-sg13g2/sar_logic/base
logs=$work/logs/ihp-sg13g2/sar_logic/base

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "flow: FLOW_HOME does not hold the OpenROAD flow" >&2
    exit 1
fi

# a fresh run every time, so no figure comes from an older layout
rm -rf "$work"
mkdir -p "$work"

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=2 \
        > "$work/flow.log" 2>&1 < /dev/null; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: the stock flow failed, see build/flow/flow.log" >&2
    exit 1
fi

for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" "$logs/5_2_route.json"; do
    if [ ! -s "$file" ]; then
        echo "flow: missing $file" >&2
        exit 1
    fi
done

if ! FLOW_RESULTS="$results" LOGIC_SDC="$root/flow/sar_logic/constraint.sdc" \
        openroad -no_init -exit "$root/scripts/logic/flow_report.tcl" \
        > "$work/timing.log" 2>&1 < /dev/null; then
    tail -n 40 "$work/timing.log" >&2
    echo "flow: the timing session failed" >&2
    exit 1
fi
if grep -q '^\[ERROR' "$work/timing.log"; then
    grep '^\[ERROR' "$work/timing.log" >&2
    exit 1
fi

grep '^corner ' "$work/timing.log"
python3 "$root/scripts/logic/flow_figures.py" "$work/timing.log" "$logs/5_2_route.json"
