# Pins at random for a first placement, then beside the cells that use them, then the final placement
place_pins -hor_layers Metal3 -ver_layers Metal4 -random
global_placement -density 0.6 -skip_io
place_pins -hor_layers Metal3 -ver_layers Metal4
global_placement -density 0.6
detailed_placement

# Move each antenna diode onto the gate of its net farthest from the port, then legalise and fix it
set block [ord::get_db_block]
set diodes {}
foreach diode [$block getInsts] {
  if {[[$diode getMaster] getName] ne "fa_antenna_1"} {
    continue
  }
  set net [[$diode findITerm A] getNet]
  set ports [$net getBTerms]
  if {[llength $ports] != 1} {
    puts stderr "flow: diode [$diode getName] is on net [$net getName], which has [llength $ports] ports, not one"
    exit 1
  }
  set port [[lindex $ports 0] getBBox]
  set port_x [expr {([$port xMin] + [$port xMax]) / 2}]
  set port_y [expr {([$port yMin] + [$port yMax]) / 2}]
  set farthest ""
  set distance -1
  foreach iterm [lsort -command {apply {{a b} {string compare [[$a getInst] getName] [[$b getInst] getName]}}} \
                   [$net getITerms]] {
    set gate [$iterm getInst]
    if {$gate eq $diode} {
      continue
    }
    lassign [$gate getLocation] x y
    set reach [expr {abs($x - $port_x) + abs($y - $port_y)}]
    if {$reach > $distance} {
      set farthest $gate
      set distance $reach
    }
  }
  if {$farthest eq ""} {
    puts stderr "flow: diode [$diode getName] is on net [$net getName], which reaches no gate"
    exit 1
  }
  $diode setOrient [$farthest getOrient]
  $diode setLocation {*}[$farthest getLocation]
  lappend diodes $diode
  puts [format "flow: diode %s on %s at %s, %.1f um from the port" [$diode getName] [$net getName] \
          [$farthest getName] [expr {$distance / double([$block getDbUnitsPerMicron])}]]
}
detailed_placement
foreach diode $diodes {
  $diode setPlacementStatus FIRM
}

# Fill around the fixed diodes
filler_placement {fa_fill_4 fa_fill_2 fa_fill_1}
check_placement
