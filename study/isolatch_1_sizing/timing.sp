* isolatch_1 setup, hold and pulse width, one instance per offset
* ----------------------------------------------------------------------------
* timing.sp  timing deck of the isolatch_1 sizing study
* ----------------------------------------------------------------------------
.lib '@LIB@' @PROCESS@
.option gmin=1e-15
.temp @TEMP@

* rails
vgnd vgnd 0 0
vdd  vdd  0 @VDD@

* cells under test
@CELLS@

* instances, their D and SLEEP_B sources and loads
@INSTANCES@

.control
tran 2p @STOP@
@MEASURES@
.endc
.end
