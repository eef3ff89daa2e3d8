read_liberty $::env(DIVIDER_LIBERTY)
read_db $::env(DIVIDER_RESULTS)/6_final.odb
read_spef $::env(DIVIDER_RESULTS)/6_final.spef
read_sdc $::env(DIVIDER_SDC)
set_propagated_clock [all_clocks]

report_parasitic_annotation
report_checks -path_delay min_max -format full_clock_expanded -fields {slew cap} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
