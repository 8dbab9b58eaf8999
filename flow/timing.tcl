# MERTIA trim logic timing at the slow and fast corners

set results $::env(FLOW_RESULTS)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

# Load the routed design with both corners
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
# Both corners take the flow's one extraction, made with its nominal RC rules.
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
read_sdc $::env(MERTIA_ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# Report the worst slack at each corner
foreach corner {slow fast} {
    set setup [sta::worst_slack -corner $corner -max]
    set hold [sta::worst_slack -corner $corner -min]
    puts [format "corner %s setup_slack_ns %.4f" $corner $setup]
    puts [format "corner %s hold_slack_ns %.4f" $corner $hold]
}

# Keep the worst paths and the constraint check for the log
# The unconstrained endpoints are the first synchroniser stages of START and RANGE.
check_setup -verbose
report_checks -path_delay max -group_path_count 2 -format full_clock_expanded
report_checks -path_delay min -group_path_count 2 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
