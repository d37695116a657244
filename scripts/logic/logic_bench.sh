#!/bin/sh
# self-checking testbench of the logic around the real-number model, in Icarus
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic_bench}
mkdir -p "$work"

if ! iverilog -g2012 -o "$work/tb_logic_bench.vvp" "$root/tests/logic/tb_logic_bench.sv" \
        "$root/model/sar_adc_model.sv" "$root/rtl/sar_logic.sv" > "$work/iverilog.log" 2>&1; then
    cat "$work/iverilog.log" >&2
    exit 1
fi
vvp -n "$work/tb_logic_bench.vvp" > "$work/vvp.log" 2>&1 || { cat "$work/vvp.log" >&2; exit 1; }

failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/vvp.log")
if [ -z "$failures" ]; then
    cat "$work/vvp.log" >&2
    echo "logic_bench: the testbench did not finish" >&2
    exit 1
fi

grep '^FAIL' "$work/vvp.log" || true
grep -E '^(codes_checked|wake_max_ns) = ' "$work/vvp.log"
echo "failures = $failures"
