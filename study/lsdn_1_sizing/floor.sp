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

* sky130_fd_sc_hd__inv_1 on VPWRIN drives A, its own input ideal and inverted
@CELLS@
vin     in     0 pwl(0 {vin} 5n {vin} '5n+tr' 0 30n 0 '30n+tr' {vin})
xdrv    in vgnd vgnd vpwrin vpwrin a sky130_fd_sc_hd__inv_1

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
