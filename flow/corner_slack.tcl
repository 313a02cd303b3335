# Final slack at one corner
set corner $::env(SLACK_CORNER)
set report $::env(REPORTS_DIR)/7_slack_$corner.rpt

# Load the corner's Liberty and the routed logic
foreach liberty $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $liberty
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

# Read the project's SDC, with input delays at this corner's mean clock arrival
set ::clock_tree_built 1
read_sdc $::env(TRUCE_SDC)
set_propagated_clock [all_clocks]

# Report the worst setup and hold paths
report_checks -path_delay max -group_path_count 10 -digits 3 > $report
report_checks -path_delay min -group_path_count 10 -digits 3 >> $report
