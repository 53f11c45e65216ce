# ----------------------------------------------------------------------------
# dont_touch.tcl  keep the domain-edge nets bare from port to cell
# ----------------------------------------------------------------------------
# A buffer on these nets would sit in the always-on domain and draw crowbar
# current from a floating input while the gated domain is off, and a
# VPWR gate on a shifter input would see only a VPWRIN swing.
set_dont_touch [get_nets {gin[*]}]
set_dont_touch [get_nets {lin[*]}]

# The floorplan step sizes cells (repair_timing) before the flow's later steps
# set DONT_USE_CELLS, and it turned lsup_1 into lsup_2, so it is set here too
set_dont_use $::env(DONT_USE_CELLS)
