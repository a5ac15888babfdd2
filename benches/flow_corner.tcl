read_liberty $::env(CORNER_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# SLACK
report_checks -path_delay max -format end -group_path_count 3 -digits 4
report_checks -path_delay min -format end -group_path_count 3 -digits 4
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4

# CELLS AND AREA
# Logic cells only: taps and fillers have other master types.
set block [ord::get_db_block]
set cells 0
set cell_area 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] ne "CORE"} { continue }
  incr cells
  set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight]}]
}
set die [$block getDieArea]
set dbu [$block getDefUnits]
puts "cells $cells"
puts [format "cell_area_um2 %.1f" [expr {double($cell_area) / $dbu / $dbu}]]
puts [format "chip_area_um2 %.1f" [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]]
