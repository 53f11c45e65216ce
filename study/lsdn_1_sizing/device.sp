* lsdn_1 off current of single devices at the bias of one cell state
* ----------------------------------------------------------------------------
* device.sp  device deck of the lsdn_1 sizing study
* ----------------------------------------------------------------------------
.lib '@LIB@' @PROCESS@
.option gmin=1e-15
.temp @TEMP@

* rails
vgnd vgnd 0 0

* one device per drain source
@DEVICES@

.control
op
@PRINTS@
.endc
.end
