# ----------------------------------------------------------------------------
# column.tcl  shifter column and pin exclusion on a floorplan copy
# ----------------------------------------------------------------------------
# Run as: openroad -exit -no_init column.tcl, with COLUMN_ODB, COLUMN_ROWS_SHORT,
# SHIFTER_SITE and optionally COLUMN_LOOSE in the environment. The database is
# changed in memory only.
read_db $::env(COLUMN_ODB)
set block [ord::get_db_block]
set dbu   [$block getDefUnits]
set row_h [expr {round(2.72 * $dbu)}]

# free the shifters and measure their column
set h 0
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] in $::env(SHIFTER_CELLS)} {
    $inst setPlacementStatus NONE
    set h [expr {$h + [[$inst getMaster] getHeight]}]
  }
}

# core's top at the column's top, less ROWS_SHORT rows
set core [$block getCoreArea]
set top  [expr {[$core yMin] + 2 * $row_h + $h - $::env(COLUMN_ROWS_SHORT) * $row_h}]
$block setCoreArea [odb::new_Rect [$core xMin] [$core yMin] [$core xMax] $top]

proc run {script} {
  if {[catch {source [file join [file dirname [info script]] .. .. .. block $script.tcl]} message]} {
    puts "column: $script FAIL $message"
    exit
  }
}
set ::env(SHIFTER_PIN_CLEARANCE) 2.0
unset -nocomplain ::env(PLACE_PINS_ARGS)
run shifters

# with COLUMN_LOOSE set, one shifter is left movable after the column is built
if {[info exists ::env(COLUMN_LOOSE)]} {
  foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] eq "sleepshift__lsup_1"} {
      $inst setPlacementStatus PLACED
      break
    }
  }
}
run pins
puts "column: args $::env(PLACE_PINS_ARGS)"
