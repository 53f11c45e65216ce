# ----------------------------------------------------------------------------
# stripe.tcl  VPWRIN stripe beside a planted met2 shape of VDD
# ----------------------------------------------------------------------------
# Run as: openroad -exit -no_init stripe.tcl, with STRIPE_ODB, STRIPE_SHAPE (wire
# or via) and STRIPE_GAP (dbu from the stripe's right edge to the shape's met2,
# or none) in the environment. The database is changed in memory only.
read_db $::env(STRIPE_ODB)
set block [ord::get_db_block]
set met2  [[[ord::get_db] getTech] findLayer met2]
set die   [$block getDieArea]
set net   [$block findNet VPWRIN]

# the stripe and pin of the flow, taken away, with their place noted
set x2 ""
foreach swire [$net getSWires] {
  foreach box [$swire getWires] {
    set x2 [$box xMax]
  }
  odb::dbSWire_destroy $swire
}
foreach bterm [$net getBTerms] {
  odb::dbBTerm_destroy $bterm
}
if {$x2 eq ""} {
  puts "stripe: no VPWRIN stripe in $::env(STRIPE_ODB)"
  exit
}

# a VDD met2 wire, or the met2 pad of a VDD via, STRIPE_GAP right of the stripe
if {$::env(STRIPE_GAP) ne "none"} {
  set vdd   [$block findNet VDD]
  set swire [odb::dbSWire_create $vdd ROUTED]
  set x     [expr {$x2 + $::env(STRIPE_GAP)}]
  if {$::env(STRIPE_SHAPE) eq "wire"} {
    odb::dbSBox_create $swire $met2 $x [$die yMin] [expr {$x + 300}] [expr {[$die yMin] + 2000}] STRIPE
  } else {
    set pad ""
    foreach other [$vdd getSWires] {
      foreach box [$other getWires] {
        if {$pad eq "" && [$box isVia] && [$box getBlockVia] ne "NULL"} {
          foreach shape [[$box getBlockVia] getBoxes] {
            if {[[$shape getTechLayer] getName] eq "met2"} {
              set pad [list [$box getBlockVia] [$shape xMin]]
            }
          }
        }
      }
    }
    lassign $pad via offset
    odb::dbSBox_create $swire $via [expr {$x - $offset}] [expr {[$die yMin] + 1000}] STRIPE
  }
}

if {[catch {source [file join [file dirname [info script]] .. .. .. block vpwrin.tcl]} message]} {
  puts "stripe: FAIL $message"
} else {
  puts "stripe: PASS"
}
