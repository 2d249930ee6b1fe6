# Power grid: Metal1 rails and Metal5 stripes
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins Metal5

# pdngen draws stripes only along a layer's preferred direction, and Metal5 is horizontal in the
# kit's LEF. Metal5 is turned vertical for the grid and back before routing, so that its stripes
# cross the rails and the via stacks land only where they cross. No Metal2 or Metal3 power is
# drawn over the cells, whose pins are on Metal2.
set metal5 [[ord::get_db_tech] findLayer Metal5]
$metal5 setDirection VERTICAL
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid grid -layer Metal5 -width 1.2 -pitch 14.4 -offset 7.2
add_pdn_connect -grid grid -layers {Metal1 Metal5}
pdngen
$metal5 setDirection HORIZONTAL
