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
    # Take each clock's period from the VCD, because a clock's own period sets the activity of its tree
    sta::redirect_string_begin
    read_vcd -scope $::env(FLOW_VCD_SCOPE) $::env(FLOW_VCD)
    set messages [sta::redirect_string_end]
    foreach {line name period} [regexp -all -inline {clock (\S+) vcd period ([0-9.]+)} $messages] {
        create_clock -name $name -period $period [get_property [get_clocks $name] sources]
    }
    set_propagated_clock [all_clocks]
    read_vcd -scope $::env(FLOW_VCD_SCOPE) $::env(FLOW_VCD)

    # Refuse a VCD that leaves pins of the routed netlist without activity
    sta::redirect_string_begin
    report_activity_annotation
    set coverage [sta::redirect_string_end]
    puts $coverage
    if {![regexp {unannotated\s+(\d+)} $coverage -> unannotated] || $unannotated > 0} {
        error "the VCD leaves pins of the routed netlist without activity"
    }

    # Print the power with the activity of the VCD
    sta::redirect_string_begin
    report_power
    set power [sta::redirect_string_end]
    puts $power
    if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $power -> total]} {
        error "no total in the power report"
    }
    puts [format "routed_power_uw = %.1f" [expr {$total * 1e6}]]
} else {
    report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
    report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
    report_check_types -max_slew -max_capacitance -max_fanout -violators
    report_parasitic_annotation
    set setup [sta::worst_slack -max]
    set hold  [sta::worst_slack -min]
    puts [format "setup slack %.3f ns, hold slack %.3f ns" $setup $hold]
    set worst [expr {min($setup, $hold)}]
    if {abs($worst) > 1e6} {
        error "no constrained path at the $corner corner"
    }
    puts [format "slack_%s_ns = %.3f" $corner $worst]
}
