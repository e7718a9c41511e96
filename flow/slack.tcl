# Final slack at one corner

# read the routed design and one Liberty corner
read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
read_spef $::env(FLOW_SPEF)

# read constraints against the built tree
set ::clock_tree_built 1
source $::env(TRIM_SAR_SDC)

# report the worst paths and slack
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
puts [format "SLACK_RESULT setup %.4f hold %.4f" [expr {$setup * 1e9}] [expr {$hold * 1e9}]]
