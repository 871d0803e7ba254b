# One corner a session: the final layout, its extracted parasitics and one Liberty view.
set results $::env(FLOW_RESULTS)
set sta_recovery_removal_checks_enabled 1

read_db $results/6_final.odb
read_liberty $::env(FLOW_LIB)
read_spef $results/6_final.spef
set ::clock_tree_built 1
source $::env(JESQUAD_SDC)

# CHECKS
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
