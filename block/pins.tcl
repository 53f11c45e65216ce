# ----------------------------------------------------------------------------
# pins.tcl  signal pins clear of the shifter column
# ----------------------------------------------------------------------------
# The VPWRIN stripe runs on met2 over the shifter column from the bottom to
# the top of the die, so no signal pin is placed on those edges within
# SHIFTER_PIN_CLEARANCE of the column that shifters.tcl fixed.
set block [ord::get_db_block]
set dbu   [$block getDefUnits]
set x1    ""
set x2    ""
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] ni $::env(SHIFTER_CELLS)} {
    continue
  }
  if {[$inst getPlacementStatus] ne "FIRM"} {
    error "pins.tcl: [$inst getName] is not fixed in the shifter column"
  }
  set box [$inst getBBox]
  set x1 [expr {$x1 eq "" ? [$box xMin] : min($x1, [$box xMin])}]
  set x2 [expr {$x2 eq "" ? [$box xMax] : max($x2, [$box xMax])}]
}
if {$x1 eq ""} {
  error "pins.tcl: no shifter in the block"
}

set clearance [expr {$::env(SHIFTER_PIN_CLEARANCE) * $dbu}]
set from [format %.2f [expr {($x1 - $clearance) / double($dbu)}]]
set to   [format %.2f [expr {($x2 + $clearance) / double($dbu)}]]
set given [expr {[info exists ::env(PLACE_PINS_ARGS)] ? $::env(PLACE_PINS_ARGS) : ""}]
set ::env(PLACE_PINS_ARGS) [string trim "$given -exclude bottom:$from-$to -exclude top:$from-$to"]
puts "pins.tcl: no signal pin on the bottom and top edges from x = $from to $to um"
