# Timing of the routed binbal_ctrl at one corner, with a 5% derate
# Run once for each corner, so that no session mixes the slow and fast libraries.
read_liberty $::env(CTRL_LIBERTY)
read_db $::env(CTRL_ODB)
read_sdc $::env(CTRL_SDC)
read_spef $::env(CTRL_SPEF)
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Paths
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
check_setup -verbose

# Cells and area, fill left out
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set cell_area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if { [$master getType] == "CORE_SPACER" } { continue }
  incr cells
  set cell_area [expr { $cell_area + double([$master getWidth]) * [$master getHeight] / $micron / $micron }]
}
set core [$block getCoreArea]
set core_area [expr { double([$core dx]) * [$core dy] / $micron / $micron }]

# Figures
puts "corner = $::env(CTRL_CORNER)"
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
puts "cells = $cells"
puts "cell_area_um2 = [format %.1f $cell_area]"
puts "core_area_um2 = [format %.1f $core_area]"
