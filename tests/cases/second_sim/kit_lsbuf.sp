* kit shifter second simulation: delay, slew, energy, input load and static current at tt 25 C
* ----------------------------------------------------------------------------
* kit_lsbuf.sp  independent check deck for the compared kit shifter
* ----------------------------------------------------------------------------
* The test fills in $PDK_ROOT, $PDK and $NETLIST before the run. $NETLIST is a
* capacitor-only extraction of the kit cell. This deck is kept apart from
* sleepshift.compare and sleepshift.char: the kit cell is placed with its own
* ports, the models come through the kit's .lib section, and each figure has
* its own copy of the cell, timing and integration window.

* models
.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice tt
.include $NETLIST

.temp    25
.options gmin=1e-15 reltol=1e-5 abstol=1e-15 chgtol=1e-20 method=gear

* ports A LOWLVPWR VGND VPB VPWR X
* copy 1: edges of 0.08 ns (20% to 80%) into 6 fF, for delay, slew and energy
xtime  atime  low1 0 power1 power1 xtime sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
vlow1   low1   0 1.2
vpower1 power1 0 1.8
ctime   xtime  0 6f
vatime  atime  0 pwl(0 0 1n 0 1.13333n 1.2 11n 1.2 11.13333n 0)

* copy 2: edges of 0.01 ns into 0.5 fF, for the charge drawn from A
xload  aload  low2 0 power2 power2 xload sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
vlow2   low2   0 1.2
vpower2 power2 0 1.8
cload   xload  0 0.5f
vaload  aload  0 pwl(0 0 1n 0 1.016667n 1.2 11n 1.2 11.016667n 0)

* copy 3: A held high, for the static current
xhold  ahold  low3 0 power3 power3 xhold sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
vlow3   low3   0 1.2
vpower3 power3 0 1.8
vahold  ahold  0 1.2
.nodeset v(xhold.a_620_911)=1.8 v(xhold.a_714_58)=0

.control
set num_threads=1

* static current with A high and the pair set to it
op
let hold_power = i(vpower3)
let hold_out   = v(xhold)
echo "static hold_power=$&hold_power hold_out=$&hold_out"

* the pA current tolerance of the operating point stalls the 10 ps edge
option abstol=1e-12 chgtol=1e-16
tran 0.2p 21n 0 1p

* 50% of 1.2 V at A, 50%, 20% and 80% of 1.8 V at X
meas tran a_rise   when v(atime)=0.6  rise=1
meas tran x_rise   when v(xtime)=0.9  rise=1
meas tran x_rise20 when v(xtime)=0.36 rise=1
meas tran x_rise80 when v(xtime)=1.44 rise=1
meas tran a_fall   when v(atime)=0.6  fall=1
meas tran x_fall   when v(xtime)=0.9  fall=1
meas tran x_fall80 when v(xtime)=1.44 fall=1
meas tran x_fall20 when v(xtime)=0.36 fall=1
echo "edges a_rise=$&a_rise x_rise=$&x_rise x_rise20=$&x_rise20 x_rise80=$&x_rise80 a_fall=$&a_fall x_fall=$&x_fall x_fall80=$&x_fall80 x_fall20=$&x_fall20"

* charge from VPWR with VPB, and from LOWLVPWR, over 8 ns from each edge
meas tran power_rise integ i(vpower1) from=1n  to=9n
meas tran low_rise   integ i(vlow1)   from=1n  to=9n
meas tran power_fall integ i(vpower1) from=11n to=19n
meas tran low_fall   integ i(vlow1)   from=11n to=19n
meas tran end_rise   find v(xtime) at=9n
meas tran end_fall   find v(xtime) at=19n
echo "energy power_rise=$&power_rise low_rise=$&low_rise power_fall=$&power_fall low_fall=$&low_fall end_rise=$&end_rise end_fall=$&end_fall"

* charge drawn from A's source over 8 ns from each edge
meas tran a_charge_rise integ i(vaload) from=1n  to=9n
meas tran a_charge_fall integ i(vaload) from=11n to=19n
echo "load a_charge_rise=$&a_charge_rise a_charge_fall=$&a_charge_fall"
.endc

.end
