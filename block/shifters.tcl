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

set w 0
set h 0
foreach inst $shifters {
  set w [expr {max($w, [[$inst getMaster] getWidth])}]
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
  $inst setOrient R0
  $inst setLocation $x0 $y
  $inst setPlacementStatus FIRM
  puts "shifters.tcl: [$inst getName] at [expr {$x0 / double($dbu)}] [expr {$y / double($dbu)}]"
  set y [expr {$y + [[$inst getMaster] getHeight]}]
}
