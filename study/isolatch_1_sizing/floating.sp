* isolatch_1 supply current with D swept in hold, from both stored values
* ----------------------------------------------------------------------------
* floating.sp  floating-input deck of the isolatch_1 sizing study
* ----------------------------------------------------------------------------
.lib '@LIB@' @PROCESS@
.option gmin=1e-15
.temp @TEMP@

* rails
vgnd vgnd 0 0

* cells under test
@CELLS@

* one copy per start, each on its own VPWR and VPB sources
@INSTANCES@

* stored values, held through the operating point
@CONDITIONS@

.control
set wr_singlescale
set wr_vecnames
tran @STEP@ @STOP@ 0 @STEP@
wrdata floating.txt @VECTORS@
.endc
.end
