# TIMING REPAIR AFTER THE TREE
# The flow has unset SDC_FILE by now, so the SDC comes in under DR_SEQ_SDC. Read again with the tree
# built, its port delays take their reference pin at the registers' mean clock arrival.
set ::clock_tree_built 1
read_sdc $::env(DR_SEQ_SDC)
repair_timing_helper

if {[catch { detailed_placement } message]} {
  error "detailed placement after timing repair failed: $message"
}
check_placement -verbose
