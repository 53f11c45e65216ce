* off current of single hvt pfets with the drain low
* ----------------------------------------------------------------------------
* device.sp  device deck of the iso0p_2 sizing study
* ----------------------------------------------------------------------------
.lib '@LIB@' @PROCESS@
.option gmin=1e-15
.temp @TEMP@

* rails
vgnd vgnd 0 0
vhi  hi   0 @VDD@

* devices
@DEVICES@

.control
op
print all
.endc
.end
