# ----------------------------------------------------------------------------
# shifters.tcl  stack the up-shifters in one column
# ----------------------------------------------------------------------------
# The shifters (SHIFTER_CELLS of block/cells.mk) are fixed before placement,
# so that their VPWRIN pins line up under the met2 stripe of vpwrin.tcl.
set block  [ord::get_db_block]
set dbu    [$block getDefUnits]
set core   [$block getCoreArea]
set site_w [expr {round(0.46 * $dbu)}]
set row_h  [expr {round(2.72 * $dbu)}]

# first row, VGND at the bottom
set y0 [expr {[$core yMin] + 2 * $row_h}]

# shifters in name order, numbered bits in their numeric order
set named {}
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] in $::env(SHIFTER_CELLS)} {
    dict set named [$inst getName] $inst
  }
}
if {[dict size $named] == 0} {
  error "shifters.tcl: no shifter in the block"
}
set shifters {}
foreach name [lsort -dictionary [dict keys $named]] {
  lappend shifters [dict get $named $name]
}

# left edge of each master's VPWRIN pin; a master whose pin lies further
# left is moved right by whole sites, so that every pin meets the stripe
proc vpwrin_x {master} {
  set mterm [$master findMTerm VPWRIN]
  if {$mterm eq "NULL" || $mterm eq ""} {
    error "shifters.tcl: [$master getName] has no VPWRIN pin"
  }
  set x ""
  foreach mpin [$mterm getMPins] {
    foreach box [$mpin getGeometry] {
      set x [expr {$x eq "" ? [$box xMin] : min($x, [$box xMin])}]
    }
  }
  if {$x eq ""} {
    error "shifters.tcl: [$master getName] has no VPWRIN pin shape"
  }
  return $x
}
set pin_x 0
foreach inst $shifters {
  set pin_x [expr {max($pin_x, [vpwrin_x [$inst getMaster]])}]
}
set offset {}
set w 0
set h 0
foreach inst $shifters {
  set shift [expr {$pin_x - [vpwrin_x [$inst getMaster]]}]
  if {$shift % $site_w != 0} {
    error [format "shifters.tcl: the VPWRIN pin of %s is %.3f um from the others, not a whole number of sites" \
      [[$inst getMaster] getName] [expr {$shift / double($dbu)}]]
  }
  dict set offset $inst $shift
  set w [expr {max($w, $shift + [[$inst getMaster] getWidth])}]
  set h [expr {$h + [[$inst getMaster] getHeight]}]
}

# column height against the core
set top [expr {$y0 + $h}]
if {$top > [$core yMax]} {
  error [format "shifters.tcl: %d shifters need %.2f um from y = %.2f um, above the core's top at y = %.2f um" \
    [llength $shifters] [expr {$h / double($dbu)}] [expr {$y0 / double($dbu)}] [expr {[$core yMax] / double($dbu)}]]
}

# first free column from SHIFTER_SITE, clear of the taps
proc column_free {block x y w h} {
  foreach other [$block getInsts] {
    if {[$other getPlacementStatus] in {NONE UNPLACED}} {
      continue
    }
    set b [$other getBBox]
    if {[$b xMin] < $x + $w && [$b xMax] > $x && [$b yMin] < $y + $h && [$b yMax] > $y} {
      return 0
    }
  }
  return 1
}
set x0 ""
for {set n $::env(SHIFTER_SITE)} {$n < $::env(SHIFTER_SITE) + 40} {incr n} {
  set x [expr {[$core xMin] + $n * $site_w}]
  if {$x + $w > [$core xMax]} {
    break
  }
  if {[column_free $block $x $y0 $w $h]} {
    set x0 $x
    break
  }
}
if {$x0 eq ""} {
  error "shifters.tcl: no free column within 40 sites of site $::env(SHIFTER_SITE)"
}

# two rows per shifter, stacked
set y $y0
foreach inst $shifters {
  set x [expr {$x0 + [dict get $offset $inst]}]
  $inst setOrient R0
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM
  puts "shifters.tcl: [$inst getName] at [expr {$x / double($dbu)}] [expr {$y / double($dbu)}]"
  set y [expr {$y + [[$inst getMaster] getHeight]}]
}
