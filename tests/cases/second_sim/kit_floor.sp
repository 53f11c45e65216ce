* kit shifter second simulation: input floor with an ideal source at ss -40 C
* ----------------------------------------------------------------------------
* kit_floor.sp  independent check of the compared kit shifter's input floor
* ----------------------------------------------------------------------------
* The test fills in $PDK_ROOT, $PDK, $NETLIST, $AT and $BELOW before the run.
* $AT is the floor of the comparison and $BELOW one 10 mV step under it. This
* deck is kept apart from the vpwrin_min bench: the kit cell is placed with its
* own ports, the models come through the kit's .lib section, and the edges and
* reading times are its own.

* models
.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice ss
.include $NETLIST

.temp    -40
.options gmin=1e-15 method=gear

* ports A LOWLVPWR VGND VPB VPWR X
* A rises at 2 ns, falls at 32 ns and rises at 62 ns, 40 ps edges
xat    aat    lowat    0 power power xat    sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
xbelow abelow lowbelow 0 power power xbelow sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
vpower   power    0 1.6
vlowat   lowat    0 $AT
vlowbel  lowbelow 0 $BELOW
vaat     aat      0 pwl(0 0 2n 0 2.04n $AT 32n $AT 32.04n 0 62n 0 62.04n $AT)
vabelow  abelow   0 pwl(0 0 2n 0 2.04n $BELOW 32n $BELOW 32.04n 0 62n 0 62.04n $BELOW)
cat      xat      0 5f
cbelow   xbelow   0 5f

.control
set num_threads=1
tran 5p 90n 0 50p

* X 20 ns after the middle of each edge, against 10% and 90% of 1.6 V
meas tran at_1    find v(xat)    at=22.02n
meas tran at_2    find v(xat)    at=52.02n
meas tran at_3    find v(xat)    at=82.02n
meas tran below_1 find v(xbelow) at=22.02n
meas tran below_2 find v(xbelow) at=52.02n
meas tran below_3 find v(xbelow) at=82.02n
echo "floor at_1=$&at_1 at_2=$&at_2 at_3=$&at_3 below_1=$&below_1 below_2=$&below_2 below_3=$&below_3"
.endc

.end
