* lsup_2 delay from A to X into lumped loads, beside the kit shifter
* ----------------------------------------------------------------------------
* delay.sp  delay deck of the lsup_2 sizing study
* ----------------------------------------------------------------------------
* Models, corner, cells, instances and measures are filled in by
* lsup_2_sizing.py. A swings from 0 V to VPWRIN with 0.1 ns edges and drives
* every instance, and each output carries its own capacitor.
.lib '@LIB@' @PROCESS@
.option gmin=1e-15
.temp @TEMP@

* rails and stimulus
vgnd    vgnd   0 0
vdd     vdd    0 @VDD@
vvpwrin vpwrin 0 @VIN@
va      a      0 pwl(0 0 1n 0 1.1n @VIN@ 6n @VIN@ 6.1n 0)

* cells under test
@CELLS@

* instances and loads
@INSTANCES@

.control
tran 2p 12n
@MEASURES@
.endc
.end
