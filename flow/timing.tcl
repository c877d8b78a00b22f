read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_RESULTS)/6_final.odb
read_spef $::env(TIMING_RESULTS)/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(FROLC_SDC)

# CHECKS
report_parasitic_annotation -report_unannotated
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# WORST SLACK
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
