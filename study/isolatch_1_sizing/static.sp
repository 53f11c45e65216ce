* isolatch_1 static current, every input state and both stored values
* ----------------------------------------------------------------------------
* static.sp  static-current deck of the isolatch_1 sizing study
* ----------------------------------------------------------------------------
.lib '@LIB@' @PROCESS@
.option gmin=1e-15
.temp @TEMP@

* rails and input levels
vgnd vgnd 0 0
vhi  hi   0 @VDD@

* cells under test
@CELLS@

* one instance per state, each on its own supply source vs<k>
@INSTANCES@

* stored values
@NODESETS@

.control
op
print all
.endc
.end
