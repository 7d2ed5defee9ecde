# SDC_FILE is unset in this stage, so the constraints come in under a name of their own
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
