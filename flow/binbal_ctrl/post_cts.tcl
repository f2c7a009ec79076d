# Timing repair on the built tree
# SDC_FILE is unset by this stage, so the constraints come from CTRL_SDC_FILE.
read_sdc $::env(CTRL_SDC_FILE)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
