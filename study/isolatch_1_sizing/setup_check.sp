* isolatch_1 setup on both D edges, one offset each side of the figure
* ----------------------------------------------------------------------------
* setup_check.sp  hand-written second deck of the setup figures
* ----------------------------------------------------------------------------
.lib '@LIB@' tt
.include '@CELL@'
.option gmin=1e-15
.temp 25

* rails
vgnd vgnd 0 0
vdd  vdd  0 1.8

* SLEEP_B falls through 50% at 3.000 ns on a 0.1 ns (20% to 80%) edge
ve  en 0 pwl(0 1.8 2.9167n 1.8 3.0833n 0)

* D rises 200 ps and 150 ps before that, falls 240 ps and 190 ps before
vd1 d1 0 pwl(0 0 2.7167n 0 2.8833n 1.8)
vd2 d2 0 pwl(0 0 2.7667n 0 2.9333n 1.8)
vd3 d3 0 pwl(0 1.8 2.6767n 1.8 2.8433n 0)
vd4 d4 0 pwl(0 1.8 2.7267n 1.8 2.8933n 0)

* latches, 6 fF on each Q
x1 d1 en vgnd vgnd vdd vdd q1 sleepshift__isolatch_1
x2 d2 en vgnd vgnd vdd vdd q2 sleepshift__isolatch_1
x3 d3 en vgnd vgnd vdd vdd q3 sleepshift__isolatch_1
x4 d4 en vgnd vgnd vdd vdd q4 sleepshift__isolatch_1
c1 q1 0 6f
c2 q2 0 6f
c3 q3 0 6f
c4 q4 0 6f

.control
tran 2p 7n
meas tran q1 find v(q1) at=6.99n
meas tran q2 find v(q2) at=6.99n
meas tran q3 find v(q3) at=6.99n
meas tran q4 find v(q4) at=6.99n
echo q1 = $&q1
echo q2 = $&q2
echo q3 = $&q3
echo q4 = $&q4
.endc
.end
