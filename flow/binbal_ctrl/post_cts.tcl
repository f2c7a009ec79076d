# Timing repair on the built tree
# The stage has already read its constraints (3_place.sdc), so only the clock is propagated.
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
