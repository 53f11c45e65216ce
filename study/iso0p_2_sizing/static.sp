* release-2 clamp static current, every input state, VPWR and VPB from one source
* ----------------------------------------------------------------------------
* static.sp  static-current deck of the iso0p_2 and iso0n_1 sizing studies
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

.control
op
print all
.endc
.end
