* lsup_2 input floor, VPWRIN stepped down from the corner value
* ----------------------------------------------------------------------------
* floor.sp  input-floor deck of the lsup_2 sizing study
* ----------------------------------------------------------------------------
* Models, corner, cells, drivers and the list of VPWRIN steps are filled in by
* lsup_2_sizing.py. Every candidate has its own driver and 5 fF load, and its
* pair starts in the A-low state. A rises at 5 ns and falls at 30 ns, either
* from an ideal source or from sky130_fd_sc_hd__inv_1 on VPWRIN whose own
* input is ideal and inverted.
.lib '@LIB@' @PROCESS@
.option gmin=1e-15
.temp @TEMP@

* supplies and stimulus
.param vpwr = @VPWR@
.param vin  = 1.08
.param tr   = 0.1n
vgnd    vgnd   0 0
vvpwr   vpwr   0 {vpwr}
vvpwrin vpwrin 0 {vin}
vstim   a      0 pwl(0 0 5n 0 '5n+tr' {vin} 30n {vin} '30n+tr' 0)
vstimb  ab     0 pwl(0 {vin} 5n {vin} '5n+tr' 0 30n 0 '30n+tr' {vin})

* cells, drivers and loads
@CELLS@

* pair states
@NODESETS@

.control
set wr_singlescale
set wr_vecnames
@STEPS@
quit
.endc
.end
