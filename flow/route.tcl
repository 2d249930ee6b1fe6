# Global and detailed routing on Metal2 to Metal5
set_routing_layers -signal Metal2-Metal5
global_route
detailed_route -output_drc $::env(FLOW_OUT)/route_drc.rpt -verbose 1

# Antenna ratios of every gate pin, judged by flow/antennas.py
check_antennas -verbose -report_file $::env(FLOW_OUT)/antenna.rpt
puts "flow: [ant::antenna_violation_count] antenna violations"
