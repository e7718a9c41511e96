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

# Latest arrival at code, done and half after the rising edge at the clk port,
# with the clk driver, the clock tree and the late derate. The system bench
# takes the slow corner's figure as its d_cosim delay.
set latest ""
set outputs 0
foreach end [find_timing_paths -to [get_ports {code[*] done half}] -path_delay max \
        -group_path_count 100 -endpoint_path_count 1] {
    set arrival [$end data_arrival_time]
    puts [format "clock to output: %s %.4f ns" [get_full_name [[$end vertex] pin]] [expr {$arrival * 1e9}]]
    if {$latest eq "" || $arrival > $latest} {
        set latest $arrival
    }
    incr outputs
}
if {$outputs != 8} {
    error "found timed paths to $outputs of the 8 outputs"
}
puts [format "CLK_TO_OUTPUT_RESULT %.4f" [expr {$latest * 1e9}]]
