* lsdn_1 output floor, VPWR stepped down from the corner value
* ----------------------------------------------------------------------------
* floor.sp  output-floor deck of the lsdn_1 sizing study
* ----------------------------------------------------------------------------
.lib '@LIB@' @PROCESS@
.option gmin=1e-15
.temp @TEMP@

* supplies
.param vpwr = @VPWR@
.param vin  = @VIN@
.param tr   = 0.1n
vgnd    vgnd   0 0
vvpwr   vpwr   0 {vpwr}
vvpwrin vpwrin 0 {vin}

* driver of A, sky130_fd_sc_hd__inv_1 on VPWRIN or an ideal source
@DRIVER@

* cell under test and load
@DUT@
cl      x      0 5f

* pair starts in its A-low state
@NODESETS@

.control
set wr_singlescale
set wr_vecnames
@STEPS@
quit
.endc
.end
