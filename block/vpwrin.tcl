# ----------------------------------------------------------------------------
# vpwrin.tcl  VPWRIN stripe over the shifter column and its pin
# ----------------------------------------------------------------------------
# pdngen drops a stripe that reaches no other layer of its net, so the met2
# stripe and its pin at the die's bottom edge are written directly, after it.
set block [ord::get_db_block]
set tech  [[ord::get_db] getTech]
set met2  [$tech findLayer met2]
set die   [$block getDieArea]
set dbu   [$block getDefUnits]
set pins  {}
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] ni $::env(SHIFTER_CELLS)} {
    continue
  }
  if {[$inst getOrient] ne "R0"} {
    error "vpwrin.tcl: [$inst getName] is not in R0"
  }
  foreach mpin [[[$inst getMaster] findMTerm VPWRIN] getMPins] {
    foreach box [$mpin getGeometry] {
      set x [lindex [$inst getLocation] 0]
      lappend pins [list [expr {$x + [$box xMin]}] [expr {$x + [$box xMax]}]]
    }
  }
}
set pins [lsort -unique $pins]
if {[llength $pins] != 1} {
  error "vpwrin.tcl: the shifters' VPWRIN pins are not on one track ($pins)"
}
lassign [lindex $pins 0] x1 x2
set net [$block findNet VPWRIN]
if {$net eq "NULL" || $net eq ""} {
  error "vpwrin.tcl: no net VPWRIN after global_connect"
}
# met2 of the other supplies, wires and via pads, one met2 space away
proc met2_spans {box met2} {
  if {![$box isVia]} {
    return [expr {[[$box getTechLayer] getName] eq "met2" ? [list [list [$box xMin] [$box xMax]]] : {}}]
  }
  set via [$box getBlockVia]
  if {$via eq "NULL"} {
    set via [$box getTechVia]
  }
  set x [lindex [$box getViaXY] 0]
  set spans {}
  foreach shape [$via getBoxes] {
    if {[[$shape getTechLayer] getName] eq "met2"} {
      lappend spans [list [expr {$x + [$shape xMin]}] [expr {$x + [$shape xMax]}]]
    }
  }
  return $spans
}
set space [$met2 getSpacing]
foreach other [$block getNets] {
  if {$other eq $net} {
    continue
  }
  foreach swire [$other getSWires] {
    foreach box [$swire getWires] {
      foreach span [met2_spans $box $met2] {
        lassign $span a b
        if {$a < $x2 + $space && $b > $x1 - $space} {
          error [format "vpwrin.tcl: %s has met2 from x = %.3f to %.3f um, within %.3f um of the stripe from x = %.3f to %.3f um" \
            [$other getName] [expr {$a / double($dbu)}] [expr {$b / double($dbu)}] [expr {$space / double($dbu)}] \
            [expr {$x1 / double($dbu)}] [expr {$x2 / double($dbu)}]]
        }
      }
    }
  }
}

set swire [odb::dbSWire_create $net ROUTED]
odb::dbSBox_create $swire $met2 $x1 [$die yMin] $x2 [$die yMax] STRIPE
set bterm [odb::dbBTerm_create $net VPWRIN]
$bterm setSigType POWER
$bterm setIoType INOUT
set bpin [odb::dbBPin_create $bterm]
odb::dbBox_create $bpin $met2 $x1 [$die yMin] $x2 [expr {[$die yMin] + 2 * ($x2 - $x1)}]
$bpin setPlacementStatus FIRM
puts "vpwrin.tcl: VPWRIN stripe on met2 from x = [expr {$x1 / double($dbu)}] to [expr {$x2 / double($dbu)}]"
