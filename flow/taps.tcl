# Well taps at the rule table's pitch
# Each row starts and ends with a tap, so that no logic cell's diffusion meets the row end,
# where pSD would stop at the cell edge, closer than pSD.c.
set block [ord::get_db_block]
set master [[ord::get_db] findMaster fa_tap_1]
set site [[lindex [$block getRows] 0] getSite]
set site_width [$site getWidth]
set pitch [expr {int($::env(FLOW_TAP_PITCH) * [$block getDbUnitsPerMicron] / $site_width) * $site_width}]
set width [$master getWidth]
set count 0
foreach row [$block getRows] {
  set box [$row getBBox]
  set positions {}
  for {set x [$box xMin]} {$x + $width <= [$box xMax]} {incr x $pitch} {
    lappend positions $x
  }
  set last [expr {[$box xMax] - $width}]
  if {[lindex $positions end] != $last} {
    lappend positions $last
  }
  foreach x $positions {
    set tap [odb::dbInst_create $block $master "tap_[incr count]"]
    $tap setOrient [$row getOrient]
    $tap setLocation $x [$box yMin]
    $tap setPlacementStatus FIRM
  }
}
puts "flow: $count taps, at most [expr {$pitch / double([$block getDbUnitsPerMicron])}] um apart"
