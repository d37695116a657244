#!/bin/sh
# Icarus reset test of the RTL
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic_reset}
mkdir -p "$work"

if ! iverilog -g2012 -o "$work/tb_reset.vvp" "$root/tests/logic/tb_sar_logic_reset.sv" \
        "$root/rtl/sar_logic.sv" > "$work/iverilog.log" 2>&1; then
    cat "$work/iverilog.log" >&2
    exit 1
fi
vvp -n "$work/tb_reset.vvp" > "$work/vvp.log" 2>&1 || { cat "$work/vvp.log" >&2; exit 1; }

# the test counts for nothing unless the outputs started unknown and frames ran after each reset
figure() { sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$work/vvp.log"; }
start=$(figure outputs_unknown_at_start)
frames=$(figure frames_after_reset)
unknown=$(figure unknown_outputs)
if [ -z "$start" ] || [ -z "$frames" ] || [ -z "$unknown" ]; then
    cat "$work/vvp.log" >&2
    echo "reset_test: the testbench did not finish" >&2
    exit 1
fi
if [ "$start" -ne 31 ] || [ "$frames" -lt 20 ]; then
    echo "reset_test: $start outputs unknown at start (31 expected), $frames frames (20 or more expected)" >&2
    exit 1
fi

grep '^unknown output bit' "$work/vvp.log" || true
echo "frames_after_reset = $frames"
echo "unknown_outputs = $unknown"
