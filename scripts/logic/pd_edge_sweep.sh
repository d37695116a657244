#!/bin/sh
# PD and RESET edges across a CLKB period on the routed logic with its SDF delays
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
results=$root/build/flow/results/ihp-sg13g2/sar_logic/base
work=$root/build/pd_edge_sweep
models=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

if [ ! -s "$results/6_final.odb" ]; then
    sh "$root/scripts/logic/flow.sh"
fi
rm -rf "$work"
mkdir -p "$work"

FLOW_RESULTS=$results SDF_DIR=$work CLOCKING_NETLIST=$root/tests/logic/sar_adc_clocking.v \
    sta -no_init -exit "$root/scripts/logic/sweep_sdf.tcl" > "$work/sdf.log" 2>&1 \
    || { cat "$work/sdf.log" >&2; exit 1; }

# Icarus takes min:typ:max triples, and its interconnect annotation loses nets that cross the
# hierarchy, so the wire delays (9 ps at most) are left out and the cell delays carry the loads.
for corner in slow fast; do
    sed 's/(\([-0-9.]*\)::\([-0-9.]*\))/(\1:\1:\2)/g' "$work/sar_adc_clocking_$corner.sdf" \
        | grep -v INTERCONNECT > "$work/$corner.sdf"
done

# Icarus rejects ifnone on an edge-sensitive path, which the kit's models use
sed "s/ifnone/if (1'b1)/" "$models/sg13g2_stdcell.v" > "$work/sg13g2_stdcell_icarus.v"

iverilog -g2012 -gspecify -o "$work/sweep.vvp" "$root/tests/logic/tb_pd_edge_sweep.sv" \
    "$root/tests/logic/sar_adc_clocking.v" "$results/6_final.v" \
    "$work/sg13g2_stdcell_icarus.v" "$models/sg13g2_udp.v" > "$work/iverilog.log" 2>&1 \
    || { grep -v warning "$work/iverilog.log" >&2; exit 1; }

status=0
for corner in slow fast; do
    vvp -n "$work/sweep.vvp" +sdf="$work/$corner.sdf" +corner=$corner > "$work/$corner.log" 2>&1 \
        || { cat "$work/$corner.log" >&2; exit 1; }
    grep '^FAIL' "$work/$corner.log" || true
    grep -E '^[a-z_]+ = ' "$work/$corner.log"
    failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/$corner.log")
    if [ -z "$failures" ] || [ "$failures" -ne 0 ]; then status=1; fi
done
exit $status
