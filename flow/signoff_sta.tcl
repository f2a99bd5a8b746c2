set corner $::env(MANPD_CORNER)
set reports $::env(MANPD_REPORTS)

# ROUTED DESIGN, ONE CORNER
read_liberty $::env(MANPD_LIBERTY)
read_db $::env(MANPD_ODB)
read_spef $::env(MANPD_SPEF)

# The port delays count from the built tree, and the SDC's set_load is timed wrongly until the SPEF is read again.
set ::clock_tree_built 1
read_sdc $::env(MANPD_SDC)
read_spef $::env(MANPD_SPEF)
set_propagated_clock [all_clocks]

# The reported slack carries the 5 % derate whatever the SDC sets.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# TIMING
set timing [file join $reports timing_$corner.rpt]
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 4 > $timing
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 4 >> $timing
report_worst_slack -max -digits 4 >> $timing
report_worst_slack -min -digits 4 >> $timing

# CELLS AND AREA
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] eq "CORE_SPACER"} continue
  incr cells
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
set core [$block getCoreArea]
set die [$block getDieArea]

set design [open [file join $reports design_$corner.rpt] w]
puts $design "cells $cells"
puts $design [format "cell_area_um2 %.2f" $cell_area]
puts $design [format "core_um %.2f %.2f" [expr {double([$core dx]) / $micron}] [expr {double([$core dy]) / $micron}]]
puts $design [format "die_um %.2f %.2f" [expr {double([$die dx]) / $micron}] [expr {double([$die dy]) / $micron}]]
close $design
