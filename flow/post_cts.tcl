# Repair after clock tree

# Code and done are timed from the rising edge at the clk port, and the trim
# DAC settles from their change until the comparator strobes (trim_sar.sdc).
# Clock the registers that drive outputs from the root buffer instead of a
# leaf buffer, so that they launch one buffer stage earlier and the DAC gets
# that stage's delay as settling time. This was first done to meet the 0.8 ns
# budget against the mean clock arrival, as the note on slow-corner slack records.
set block [ord::get_db_block]
set clock_port [lindex [get_property [lindex [get_clocks clk] 0] sources] 0]
set port_net [[$block findBTerm [get_full_name $clock_port]] getNet]
set root [[lindex [$port_net getITerms] 0] getInst]
foreach iterm [$root getITerms] {
    if {[$iterm isOutputSignal]} {
        set root_net [$iterm getNet]
    }
}

# move the output registers
foreach pin [get_fanin -to [all_outputs] -flat -startpoints_only] {
    set iterm [sta::sta_to_db_pin $pin]
    set leaf_net [$iterm getNet]
    set leaf [[$leaf_net getFirstOutput] getInst]

    # Leave a register alone unless a plain buffer clocks it, because behind
    # an inverter it is a falling-edge register. Every corner has its own
    # copy of the cell, so take the first.
    set master [[$leaf getMaster] getName]
    if {![get_property [lindex [get_lib_cells */$master] 0] is_buffer]} {
        puts "post_cts: [get_full_name $pin] stays on [$leaf_net getName], driven by $master"
        continue
    }
    $iterm disconnect
    $iterm connect $root_net
    puts "post_cts: [get_full_name $pin] moved from [$leaf_net getName] to [$root_net getName]"

    # remove a leaf buffer left without loads
    set loads 0
    foreach other [$leaf_net getITerms] {
        if {[$other isInputSignal]} {
            incr loads
        }
    }
    if {$loads == 0} {
        puts "post_cts: removing [$leaf getName], which drives nothing now"
        odb::dbInst_destroy $leaf
        odb::dbNet_destroy $leaf_net
    }
}
estimate_parasitics -placement

# read constraints against the built tree
set ::clock_tree_built 1
source $::env(TRIM_SAR_SDC)

# repair and legalise
repair_timing_helper
detailed_placement
