# Run through the flow's own `make run`, which exports the platform and design variables.
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl

# ROUTED DESIGN
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(CTRL_SDC)
source $::env(PLATFORM_DIR)/setRC.tcl
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set report [open $::env(CTRL_TIMING_REPORT) w]

# SLACK AT EACH CORNER
foreach corner $::env(CORNERS) {
  set setup [worst_slack -max -corner $corner]
  set hold [worst_slack -min -corner $corner]
  puts $report [format "corner %s setup_ps %.2f hold_ps %.2f" $corner $setup $hold]
}

# CELLS
# Fillers and well taps are left out, as they hold no logic.
set cells 0
set area 0
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master isFiller] || [$master getType] == "CORE_WELLTAP" } {
    continue
  }
  incr cells
  set area [expr { $area + [$master getWidth] * [$master getHeight] }]
}
set micron [$block getDbUnitsPerMicron]
puts $report "cells $cells"
puts $report [format "area_um2 %.2f" [expr { double($area) / $micron / $micron }]]

close $report
