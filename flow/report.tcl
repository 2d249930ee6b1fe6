# Block figures for the datasheet
set block [ord::get_db_block]
set micron [expr {double([$block getDbUnitsPerMicron])}]
set report [open $::env(FLOW_OUT)/report.txt w]

# Size and utilisation of the logic, fill and taps left out
set die [$block getDieArea]
set core [$block getCoreArea]
set counts [dict create]
set logic 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  dict incr counts [$master getName]
  if {![string match fa_fill_* [$master getName]] && [$master getName] ne "fa_tap_1"} {
    set logic [expr {$logic + [$master getWidth] * [$master getHeight] / $micron / $micron}]
  }
}
set core_area [expr {[$core dx] * [$core dy] / $micron / $micron}]
puts $report [format "die %.2f x %.2f um" [expr {[$die dx] / $micron}] [expr {[$die dy] / $micron}]]
puts $report [format "core %.2f x %.2f um" [expr {[$core dx] / $micron}] [expr {[$core dy] / $micron}]]
puts $report [format "utilisation %.3f" [expr {$logic / $core_area}]]
foreach name [lsort [dict keys $counts]] {
  puts $report "cells $name [dict get $counts $name]"
}

close $report
puts "flow: report written to $::env(FLOW_OUT)/report.txt"
