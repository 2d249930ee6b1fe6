# rf4x4_cla4 place and route
set flow_dir [file dirname [file normalize [info script]]]
foreach name {FLOW_TOP FLOW_TECH_LEF FLOW_LEFS FLOW_VERILOG FLOW_TAP_PITCH FLOW_OUT} {
  if {![info exists ::env($name)]} {
    puts stderr "flow: $name is not set; run the flow through make block"
    exit 1
  }
}
set top $::env(FLOW_TOP)
set out $::env(FLOW_OUT)
file mkdir $out
set times {}

# Run one step and keep its time
proc step {name script} {
  puts "flow: $name"
  set start [clock milliseconds]
  uplevel #0 [list source [file join $::flow_dir $script]]
  set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
  puts [format "flow: %s took %.1f s" $name $seconds]
  lappend ::times [format "%s %.1f" $name $seconds]
}

step floorplan floorplan.tcl
step taps taps.tcl
step power pdn.tcl
step place place.tcl
step route route.tcl
step report report.tcl

# Write the results
puts "flow: writing $out/$top.def, .odb and .lef"
write_def $out/$top.def
write_db $out/$top.odb
write_abstract_lef $out/$top.lef
set report [open $out/steps.txt w]
puts $report [join $times "\n"]
close $report
