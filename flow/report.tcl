# Rastim logic routed timing and power

set results $::env(FLOW_RESULTS)
set corner  $::env(FLOW_CORNER)

read_db $results/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_spef $results/6_final.spef

# Time one corner with its own ring period
set ring_period $::env(FLOW_RING_PERIOD)
source $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

if {$corner eq "typical"} {
    # Print the power with the activity of the VCD
    read_vcd -scope $::env(FLOW_VCD_SCOPE) $::env(FLOW_VCD)
    report_power
    set total [lindex [sta::design_power [sta::cmd_scene]] 3]
    puts [format "routed_power_uw = %.1f" [expr {$total * 1e6}]]
} else {
    report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
    report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
    report_check_types -max_slew -max_capacitance -max_fanout -violators
    set setup [sta::worst_slack_cmd max]
    set hold  [sta::worst_slack_cmd min]
    puts [format "setup slack %.3f ns, hold slack %.3f ns" $setup $hold]
    set worst [expr {min($setup, $hold)}]
    if {abs($worst) > 1e6} {
        error "no constrained path at the $corner corner"
    }
    puts [format "slack_%s_ns = %.3f" $corner $worst]
}
