# Floorplan on the fa12t site
read_lef $::env(FLOW_TECH_LEF)
foreach lef $::env(FLOW_LEFS) {
  read_lef $lef
}
read_verilog $::env(FLOW_VERILOG)
link_design $::env(FLOW_TOP)

# Core at half utilisation, with room for the pins around it
initialize_floorplan -utilization 50 -aspect_ratio 1 -core_space 2.4 -site fa12t

# Tracks of the template: horizontal layers every 0.42 um, vertical ones every 0.48 um from 0.24 um
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
