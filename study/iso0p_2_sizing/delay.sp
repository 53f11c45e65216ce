* release-2 clamp delay from A to X against load
* ----------------------------------------------------------------------------
* delay.sp  delay deck of the iso0p_2 and iso0n_1 sizing studies
* ----------------------------------------------------------------------------
.lib '@LIB@' @PROCESS@
.option gmin=1e-15
.temp @TEMP@

* rails
vgnd vgnd 0 0
vdd  vdd  0 @VDD@

* cells under test
@CELLS@

* stimulus, instances and loads
@INSTANCES@

.control
tran 1p @STOP@
@MEASURES@
.endc
.end
