* double-drive kit shifter second simulation: A to X delays at tt 25 C, 0.1 ns ramp, 20 fF
* ----------------------------------------------------------------------------
* kit_lsbuf2.sp  independent delay deck for the kit shifter beside lsup_2
* ----------------------------------------------------------------------------
* The test fills in $PDK_ROOT, $PDK and $NETLIST before the run. $NETLIST is a
* capacitor-only extraction of the kit cell. This deck is kept apart from
* sleepshift.compare and sleepshift.char: the kit cell is placed with its own
* ports, the models come through the kit's .lib section, and the edges, time
* step and windows are its own.

* models
.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice tt
.include $NETLIST

.temp    25
.options gmin=1e-15 reltol=1e-5 abstol=1e-12 chgtol=1e-16 method=gear

* ports A LOWLVPWR VGND VPB VPWR X
xdut   a  low 0 power power x sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_2
vlow   low   0 1.2
vpower power 0 1.8
cx     x     0 20f

* A rises at 2 ns and falls at 12 ns, each edge 0.1 ns from 0% to 100%
va     a     0 pwl(0 0 2n 0 2.1n 1.2 12n 1.2 12.1n 0)

.control
set num_threads=1
tran 0.5p 22n 0 2p

* 50% of 1.2 V at A, 50%, 20% and 80% of 1.8 V at X
meas tran a_rise   when v(a)=0.6  rise=1
meas tran x_rise   when v(x)=0.9  rise=1
meas tran x_rise20 when v(x)=0.36 rise=1
meas tran x_rise80 when v(x)=1.44 rise=1
meas tran a_fall   when v(a)=0.6  fall=1
meas tran x_fall   when v(x)=0.9  fall=1
meas tran x_fall80 when v(x)=1.44 fall=1
meas tran x_fall20 when v(x)=0.36 fall=1
echo "edges a_rise=$&a_rise x_rise=$&x_rise x_rise20=$&x_rise20 x_rise80=$&x_rise80 a_fall=$&a_fall x_fall=$&x_fall x_fall80=$&x_fall80 x_fall20=$&x_fall20"

* X before the first edge and at the end of each window
meas tran start    find v(x) at=1.9n
meas tran end_rise find v(x) at=11.9n
meas tran end_fall find v(x) at=21.9n
echo "levels start=$&start end_rise=$&end_rise end_fall=$&end_fall"
.endc

.end
