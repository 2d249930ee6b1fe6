# Global and detailed routing on Metal2 to Metal5
set_routing_layers -signal Metal2-Metal5
global_route
detailed_route -output_drc $::env(FLOW_OUT)/route_drc.rpt -verbose 1
