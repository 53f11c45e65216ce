* lsdn_1 terminal voltages over a transient and a collapsed row
* ----------------------------------------------------------------------------
* stress.sp  device-voltage deck of the lsdn_1 sizing study
* ----------------------------------------------------------------------------
.lib '@LIB@' @PROCESS@
.option gmin=1e-15
.temp @TEMP@

* supplies, VPWR collapses to 0 V after the second edge
.param tr = 0.1n
vgnd    vgnd   0 0
vvpwr   vpwr   0 pwl(0 @VDD@ 50n @VDD@ 51n 0)
vvpwrin vpwrin 0 @VIN@

* sky130_fd_sc_hd__inv_1 on VPWRIN drives A
@CELLS@
vin     in     0 pwl(0 @VIN@ 5n @VIN@ '5n+tr' 0 30n 0 '30n+tr' @VIN@ 55n @VIN@ '55n+tr' 0)
xdrv    in vgnd vgnd vpwrin vpwrin a sky130_fd_sc_hd__inv_1

* cell under test and load
@DUT@
cl      x      0 5f

.control
set wr_singlescale
set wr_vecnames
tran 10p 80n
wrdata stress.txt @VECTORS@
quit
.endc
.end
