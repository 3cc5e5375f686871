# port delays count from the built tree, so read the constraints again before repair
set ::clock_tree_built 1
source $::env(DALTRIM_SDC_FILE)

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "detailed placement after timing repair failed: $message"
}
check_placement -verbose
