# Repair after the clock tree

# Read the constraints again, so that port delays count from the built tree
set ::clock_tree_built 1
source $::env(CTRL_SDC_FILE)
estimate_parasitics -placement

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
    error "Detailed placement failed after repair: $message"
}
check_placement -verbose
