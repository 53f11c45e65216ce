* lsup_2 static current, every state, VPWR and VPB from one source
* ----------------------------------------------------------------------------
* static.sp  static-current deck of the lsup_2 sizing study
* ----------------------------------------------------------------------------
* Models, corner, cells, instances and node sets are filled in by
* lsup_2_sizing.py. Each instance has its own VPWR, VPWRIN and A sources, so
* their branch currents are the figures of the bench, and every pair node is
* set by .nodeset to the state named in the instance's key.
.lib '@LIB@' @PROCESS@
.option gmin=1e-15
.temp @TEMP@

* rails
vgnd vgnd 0 0

* cells under test
@CELLS@

* instances and their sources
@INSTANCES@

* pair states
@NODESETS@

.control
op
print all
.endc
.end
