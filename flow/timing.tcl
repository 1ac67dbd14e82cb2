read_liberty $::env(LOGIC_LIB)
read_db $::env(LOGIC_RESULTS)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC)
read_spef $::env(LOGIC_RESULTS)/6_final.spef
set sta_recovery_removal_checks_enabled 1

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -group_path_count 3 -fields {slew cap} -digits 3
