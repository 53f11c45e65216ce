* isolatch_1 second simulation: setup of both D edges at tt 25 C
* ----------------------------------------------------------------------------
* isolatch_1_setup.sp  independent check of the characterised setup figures
* ----------------------------------------------------------------------------
* The test fills in $PDK_ROOT, $PDK, $NETLIST and the four offsets $RISE_EARLY,
* $RISE_LATE, $FALL_EARLY and $FALL_LATE (ns, from the 50% point of the D edge
* to that of the falling SLEEP_B). This deck is kept apart from sleepshift.char:
* the models come through the kit's .lib section, each offset is a latch of its
* own in one transient, and Q is read once, long after SLEEP_B fell.

* models and cell
.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice tt
.include $NETLIST

.temp    25
.options gmin=1e-15 reltol=1e-5 method=gear

* edges: SLEEP_B 0.01 ns and D 0.2 ns from 20% to 80%, as straight ramps
.param enable_ramp = {0.01e-9 / 0.6}
.param data_ramp   = {0.2e-9 / 0.6}
.param closing     = 6n
.param rise_early  = {$RISE_EARLY * 1e-9}
.param rise_late   = {$RISE_LATE * 1e-9}
.param fall_early  = {$FALL_EARLY * 1e-9}
.param fall_late   = {$FALL_LATE * 1e-9}

* supplies
vground ground 0 0
vpwell  pwell  0 0
vnwell  nwell  0 1.8
vpower  power  0 1.8

* SLEEP_B falls through 0.9 V at 6 ns and stays low
venable enable 0 pwl(0 1.8 {closing - enable_ramp / 2} 1.8 {closing + enable_ramp / 2} 0)

* D moves from the old to the new level the offset before that
vd1 d1 0 pwl(0 0   {closing - rise_early - data_ramp / 2} 0   {closing - rise_early + data_ramp / 2} 1.8)
vd2 d2 0 pwl(0 0   {closing - rise_late - data_ramp / 2}  0   {closing - rise_late + data_ramp / 2}  1.8)
vd3 d3 0 pwl(0 1.8 {closing - fall_early - data_ramp / 2} 1.8 {closing - fall_early + data_ramp / 2} 0)
vd4 d4 0 pwl(0 1.8 {closing - fall_late - data_ramp / 2}  1.8 {closing - fall_late + data_ramp / 2}  0)

* cell, ports D SLEEP_B VGND VNB VPB VPWR Q, 0.5 fF on each Q
x1 d1 enable ground pwell nwell power q1 sleepshift__isolatch_1
x2 d2 enable ground pwell nwell power q2 sleepshift__isolatch_1
x3 d3 enable ground pwell nwell power q3 sleepshift__isolatch_1
x4 d4 enable ground pwell nwell power q4 sleepshift__isolatch_1
c1 q1 0 0.5f
c2 q2 0 0.5f
c3 q3 0 0.5f
c4 q4 0 0.5f

.control
set num_threads=1
tran 1p 12n 0 5p

* Q 6 ns after SLEEP_B fell
meas tran rise_early find v(q1) at=12n
meas tran rise_late  find v(q2) at=12n
meas tran fall_early find v(q3) at=12n
meas tran fall_late  find v(q4) at=12n
echo "setup rise_early=$&rise_early rise_late=$&rise_late fall_early=$&fall_early fall_late=$&fall_late"
.endc
.end
