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

# Simulate the routed netlist under the logic testbench, with cell functions from the Liberty file
echo "flow: simulating the routed netlist under tests/logic/tb_rastim_logic.sv"
TMPDIR=/tmp yosys -q -p "read_liberty -ignore_miss_func $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib; \
    read_verilog $results/6_final.v; hierarchy -check -top rastim_logic; write_verilog -noattr $work/routed_cells.v"
iverilog -g2012 -DGATE_NETLIST -s tb_rastim_logic -s flow_dump -o "$work/routed_tb.vvp" \
    "$root/tests/logic/tb_rastim_logic.sv" "$work/routed_cells.v" "$root/flow/dump.sv"
(cd "$work" && vvp -n routed_tb.vvp > routed_tb.log) || { tail -5 "$work/routed_tb.log"; echo "flow: the routed netlist failed the testbench"; exit 1; }
tail -1 "$work/routed_tb.log"

# Take the logic bench's VCD where it covers the routed netlist, and the testbench's otherwise
power() {
    FLOW_VCD=$1 FLOW_VCD_SCOPE=$2 report typical "$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib" 1.786
}
given=$root/build/logic/rastim_logic.vcd
if [ -s "$given" ]; then
    scope=$(awk '
        $1 == "$scope" { depth++; path[depth] = $3 }
        $1 == "$upscope" { depth-- }
        $1 == "$var" && $5 == "reset_b" { p = path[1]; for (i = 2; i <= depth; i++) p = p "/" path[i]; found = p }
        $1 == "$enddefinitions" { exit }
        END { print found }' "$given")
    echo "flow: power at the typical corner with $given ($scope)"
    if ! (power "$given" "$scope"); then
        echo "flow: $given does not cover the routed netlist, so the testbench's activity is used"
        echo "flow: power at the typical corner with the routed netlist under the testbench"
        power "$work/routed.vcd" tb_rastim_logic/dut
    fi
else
    echo "flow: power at the typical corner with the routed netlist under the testbench"
    power "$work/routed.vcd" tb_rastim_logic/dut
fi

# Print the figures
grep -h '^slack_slow_ns = ' "$work/report_slow.log"
grep -h '^slack_fast_ns = ' "$work/report_fast.log"
echo "route_violations = $violations"
grep -h '^routed_power_uw = ' "$work/report_typical.log"
