#!/bin/sh
# Rastim logic through the stock OpenROAD flow
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/rastim_logic/base
logs=$work/logs/ihp-sg13g2/rastim_logic/base

# Use two cores at most while the machine is shared
cores=${FLOW_CORES:-$(nproc)}
[ "$cores" -gt 2 ] && cores=2

# Run the flow from a clean folder
rm -rf "$work"
mkdir -p "$work"
echo "flow: synthesis to detailed route on $cores cores, log in $work/flow.log"
make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    RASTIM_ROOT="$root" WORK_HOME="$work" NUM_CORES="$cores" > "$work/flow.log" 2>&1 || {
    tail -30 "$work/flow.log"
    echo "flow: the stock flow failed"
    exit 1
}
test -s "$results/6_final.odb" && test -s "$results/6_final.spef"

# Count the detailed router's violations
violations=$(sed -n 's/.*Number of violations = \([0-9]*\).*/\1/p' "$logs/5_2_route.log" | tail -1)
[ -n "$violations" ] || { echo "flow: no violation count in 5_2_route.log"; exit 1; }

# Time each corner alone, with its own ring period
# The fast period is the specification's floor on the ring period, the slow one the ring bench at ss_cold.
report() {
    FLOW_RESULTS=$results FLOW_SDC=$root/flow/rastim_logic.sdc FLOW_CORNER=$1 FLOW_LIBERTY=$2 \
        FLOW_RING_PERIOD=$3 openroad -no_init -exit "$root/flow/report.tcl" > "$work/report_$1.log" 2>&1 || {
        tail -20 "$work/report_$1.log"
        echo "flow: the $1 report failed"
        exit 1
    }
}
echo "flow: timing the slow and fast corners"
report slow "$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" 1.786
report fast "$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" 0.400

# Take the logic bench's VCD, or else write one from the RTL testbench
vcd=$root/build/logic/rastim_logic.vcd
if [ ! -s "$vcd" ]; then
    echo "flow: no logic bench VCD, writing one from tests/logic/tb_rastim_logic.sv"
    vcd=$work/tb_rastim_logic.vcd
    iverilog -g2012 -s tb_rastim_logic -s flow_dump -o "$work/tb_dump.vvp" \
        "$root/tests/logic/tb_rastim_logic.sv" "$root/rtl/rastim_logic.sv" "$root/flow/dump.sv"
    (cd "$work" && vvp -n tb_dump.vvp > tb_dump.log) || { tail -5 "$work/tb_dump.log"; exit 1; }
fi

# Find the scope of the logic by its ports
scope=$(awk '
    $1 == "$scope" { depth++; path[depth] = $3 }
    $1 == "$upscope" { depth-- }
    $1 == "$var" && $5 == "reset_b" { p = path[1]; for (i = 2; i <= depth; i++) p = p "/" path[i]; found = p }
    $1 == "$enddefinitions" { exit }
    END { print found }' "$vcd")
[ -n "$scope" ] || { echo "flow: no scope with reset_b in $vcd"; exit 1; }
echo "flow: power at the typical corner with $vcd ($scope)"
FLOW_VCD=$vcd FLOW_VCD_SCOPE=$scope report typical "$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib" 1.786

# Print the figures
grep -h '^slack_slow_ns = ' "$work/report_slow.log"
grep -h '^slack_fast_ns = ' "$work/report_fast.log"
echo "route_violations = $violations"
grep -h '^routed_power_uw = ' "$work/report_typical.log"
