# ----------------------------------------------------------------------------
# dont_touch.tcl  keep the domain-edge nets bare from port to cell
# ----------------------------------------------------------------------------
# A buffer on these nets would sit in the always-on domain and draw crowbar
# current from a floating input while the gated domain is off, and a
# VPWR gate on a shifter input would see only a VPWRIN swing.
set_dont_touch [get_nets {gin[*]}]
set_dont_touch [get_nets {lin[*]}]

# The resizer may otherwise swap a library cell for another of the same
# function (it turned lsup_1 into lsup_2), so the wrapper's instances are kept.
# The latches are left out: their enable is a clock, and clock tree synthesis
# must connect its buffers to them.
foreach master $::env(LIBRARY_CELLS) {
  if {$master in $::env(LATCH_CELLS)} {
    continue
  }
  set cells [get_cells -quiet -hierarchical -filter "ref_name == $master"]
  if {[llength $cells] > 0} {
    set_dont_touch $cells
  }
}
