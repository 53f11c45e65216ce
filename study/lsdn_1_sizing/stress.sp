* lsdn_1 terminal voltages over a transient and a collapsed row
* ----------------------------------------------------------------------------
* stress.sp  device-voltage deck of the lsdn_1 sizing study
* ----------------------------------------------------------------------------
.lib '@LIB@' @PROCESS@
.option gmin=1e-15
.temp @TEMP@

* supplies, VPWR ramps to 0 V over 1 us after the second edge
.param tr = 0.1n
vgnd    vgnd   0 0
vvpwr   vpwr   0 pwl(0 @VDD@ 50n @VDD@ 1.05u 0)
vvpwrin vpwrin 0 @VIN@

* sky130_fd_sc_hd__inv_1 on VPWRIN drives A
@CELLS@
vin     in     0 pwl(0 @VIN@ 5n @VIN@ '5n+tr' 0 30n 0 '30n+tr' @VIN@ 1.1u @VIN@ '1.1u+tr' 0)
xdrv    in vgnd vgnd vpwrin vpwrin a sky130_fd_sc_hd__inv_1

* cell under test and load
@DUT@
cl      x      0 5f

.control
set wr_singlescale
set wr_vecnames
tran 10p 1.2u
wrdata stress.txt @VECTORS@
quit
.endc
.end
