* lsdn_1 static current, every input state, VPWR and VPB from one source
* ----------------------------------------------------------------------------
* static.sp  static-current deck of the lsdn_1 sizing study
* ----------------------------------------------------------------------------
.lib '@LIB@' @PROCESS@
.option gmin=1e-15
.temp @TEMP@

* rails
vgnd vgnd 0 0

* cells under test
@CELLS@

* one instance per state, each on its own VPWR, VPWRIN and A sources
@INSTANCES@

* pair states
@NODESETS@

.control
op
@PRINTS@
.endc
.end
