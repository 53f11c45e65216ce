* kit clamp second simulation: supply current with A floating at tt 25 C
* ----------------------------------------------------------------------------
* kit_floating.sp  independent check of the compared kit clamp's floating input
* ----------------------------------------------------------------------------
* The test fills in $PDK_ROOT, $PDK and $NETLIST before the run. This deck is
* kept apart from the floating bench: the kit cell is placed with its own
* ports, the models come through the kit's .lib section, and A is swept by a
* DC sweep in place of the bench's slow ramps. The cell holds no stored state.

* models
.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice tt
.include $NETLIST

.temp    25
.options gmin=1e-15 reltol=1e-5 abstol=1e-15

* ports A SLEEP VGND VNB VPB VPWR X
xclamp data enable 0 0 power power out sky130_fd_sc_hd__lpflow_inputiso0p_1
vpower  power  0 1.8
venable enable 0 1.8
vdata   data   0 0

.control
set num_threads=1
dc vdata 0 1.8 0.005
let drawn = -i(vpower)
let most  = vecmax(drawn)
let least = vecmin(drawn)
let high  = vecmax(abs(v(out)))
echo "floating most=$&most least=$&least out_high=$&high"
.endc

.end
