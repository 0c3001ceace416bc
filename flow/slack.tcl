# LOAD
read_liberty $::env(LOGIC_LIBERTY)
read_db $::env(LOGIC_ODB)
read_sdc $::env(LOGIC_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(LOGIC_SPEF)

# PATHS
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3

# WORST SLACK
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
