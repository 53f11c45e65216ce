* lsdn_1 delay from A to X into 5 fF
* ----------------------------------------------------------------------------
* delay.sp  delay deck of the lsdn_1 sizing study
* ----------------------------------------------------------------------------
.lib '@LIB@' @PROCESS@
.option gmin=1e-15
.temp @TEMP@

* rails and stimulus
vgnd    vgnd   0 0
vdd     vdd    0 @VDD@
vvpwrin vpwrin 0 @VIN@
va      a      0 pwl(0 0 1n 0 1.1n @VIN@ 4n @VIN@ 4.1n 0)

* cells under test
@CELLS@

* instances, each into 5 fF
@INSTANCES@

.control
tran 2p 8n
@MEASURES@
.endc
.end
