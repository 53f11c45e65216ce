Sizing study of the double-drive up-shifter lsup_2
==================================================

1. Design
---------

lsup_2 shifts A from the VPWRIN domain to X on VPWR with twice the output drive of lsup_1. It keeps the input
stage of lsup_1. N1 (gate A) pulls XB low, N2 (gate VPWRIN, source A) pulls XH low when A is low, P1 and P2 are
cross-coupled hvt pfets from VPWR, and an inverter on XB drives X. VPWRIN reaches only the gate of N2 and the
antenna diode XD1 of lsup_1, and the port order is that of lsup_1 (``A VGND VNB VPB VPWR VPWRIN X``).

lsup_1 falls slowly (1.65 ns at 20 fF in this study) because XB rises through P1 of 0.42/1.00 into the gate of
P2 of 0.42/3.00 and the output inverter. lsup_2 differs from lsup_1 in four ways.

- P1 is short (0.42/0.22) so that XB rises fast.
- N1 is three fingers of 0.65 um, so that it still pulls XB low against the stronger P1 at the lowest VPWRIN.
- P2 is split into XP2 of 0.42/0.65 (gate XB) and XR2 of 0.42/3.00 (gate VGND) in series. XR2 is always on and
  limits the current of the chain, so N2 still wins against it, while XB carries only the small gate of XP2.
- The output inverter has two fingers (XN3A and XN3B, XP3A and XP3B), as the kit's output stage does.

The sizes of the chosen schematic are listed below (W/L in um). The schematic is kept in
``study/lsup_2_sizing/sleepshift__lsup_2.cdl``, in the form of the CDL files of ``cells/``.

================  ====================================  ============  =============
device            function                              lsup_1        lsup_2
================  ====================================  ============  =============
XN1A, XN1B, XN1C  input nfet, gate A                    0.65/0.15     3 x 0.65/0.15
XN2               input nfet, gate VPWRIN, source A     0.65/0.15     0.65/0.15
XP1               pair pfet on XB, gate XH              0.42/1.00     0.42/0.22
XP2               pair pfet on XH, gate XB              0.42/3.00     0.42/0.65
XR2               series pfet of XP2, gate VGND                       0.42/3.00
XN3A, XN3B        output nfet                           0.54/0.15     2 x 0.65/0.15
XP3A, XP3B        output pfet                           1.00/0.17     2 x 1.00/0.17
XD1               antenna diode, area (um2), perimeter  0.0725, 1.08  0.0725, 1.08
================  ====================================  ============  =============

No nfet is wider than 0.65 um, so each fits an n row of one half of the double-height cell. XP1 of 0.42/0.22 and
XP2 of 0.42/0.65 lie outside the forbidden window of the hvt pfet (W 0.42 um to 0.43 um with L 0.34 um to
0.60 um). XP2 is 0.65 um long to cut the gate-induced drain leakage that it sends from VPWR into XH, and from
there through N2 into A, when A is low (section 4).

2. Testbench
------------

Every figure is printed by ``python3 study/lsup_2_sizing/lsup_2_sizing.py STEP [--scan NAME]``, run from the
project root on 2026-12-20, where STEP and NAME are given beside each figure. The decks are ``static.sp``,
``floor.sp`` and ``delay.sp`` beside the script, and each run writes a folder under
``build/study/lsup_2_sizing/``. Each folder receives the PDK's ngspice start-up file through
``sleepshift.ngspice.prepare``, as sign-off does, and the decks load the combined models
(``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``) with ``.option gmin=1e-15``. At most two ngspice
processes ran at once.

The kit's lpflow_lsbuf_lh_isowell_tap_2 was simulated in the same decks as the candidates, from its schematic
netlist (``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice``), which carries no
junction areas and no wiring. The kit figures of this study are therefore schematic figures. The issue asks for
the kit's delay on a C-only extraction of the kit cell, and that comparison was not run here (section 9).

The static bench is that of the lsup_1 sizing study. Each instance has a separate VPWR source (which also feeds
VPB), VPWRIN source and A source, with VGND and VNB at 0 V. The VPWR figure is the current of
the VPWR source, and the input-domain figure is the magnitude of the VPWRIN current plus the magnitude of the A
current. The pair nodes of each instance are set by ``.nodeset`` to the state named in the table below, and
the script checks after the operating point that XB sits on the intended side of VPWR / 2. In the kit cell the
node sets go to ``a_714_47#`` (pulled low by A), ``a_620_911#`` and ``a_1032_911#``.

=======  ======  =========  =====  =====
state    VPWRIN  A          XB     XH
=======  ======  =========  =====  =====
on_a0    on      0 V        VPWR   0 V
on_a1    on      VPWRIN     0 V    VPWR
off_hi   0 V     0 V        VPWR   0 V
off_lo   0 V     0 V        0 V    VPWR
=======  ======  =========  =====  =====

The conditions of the static bench are listed below. ss25 carries the input-domain limit only, and ff100 is for
information.

=========  =======  ========  ==========  ===========
condition  process  VPWR (V)  VPWRIN (V)  temperature
=========  =======  ========  ==========  ===========
tt25       tt       1.80      1.20        25 C
tt100      tt       1.80      1.20        100 C
ss25       ss       1.60      1.08        25 C
ss100      ss       1.60      1.08        100 C
ff100      ff       1.95      1.20        100 C
=========  =======  ========  ==========  ===========

Each device of a candidate carries separate drain and source regions of W by 0.29 um (AD = AS = 0.29 W,
PD = PS = 2 (W + 0.29)), with no region shared between fingers or devices. This overstates the junction area of
the layout, most of all on XB, which carries three N1 drains where a layout shares them as two.

The floor bench is that of the lsup_1 sizing study with the candidates side by side in one deck, each with a
separate driver and a 5 fF load. A is driven either from an ideal source or from the kit's sky130_fd_sc_hd__inv_1
(schematic netlist, VPWR and VPB on VPWRIN) whose own input is an ideal source of opposite sense. The input
edges are 0.1 ns long, A rises at 5 ns and falls at 30 ns, and the pair starts in its A-low state. A step passes
when X is below 10% of VPWR before the first edge, reaches 90% of VPWR within 20 ns of the middle of the rising
input edge and before the falling one, and reaches 10% of VPWR within 20 ns of the middle of the falling input
edge. VPWRIN starts at 1.08 V and steps down by 10 mV until the first failing step, and the floor is the last
passing step.

The delay bench runs at tt, 25 C, VPWR 1.80 V and VPWRIN 1.20 V. One ideal source with 0.1 ns edges drives A of
all instances, each instance drives a separate capacitor of 5 fF or 20 fF, and the delay is taken from 50% of A
to 50% of X. The kit cell is in the same deck.

3. Kit shifter and lsup_1 on the same benches
---------------------------------------------

The kit's schematic netlist was run through the static bench in each scan. Its worst state with VPWRIN on is
shown below beside the kit figure from which each limit was derived (the limit divided by 0.9), in pA.

=========  ==========  ===============  =====
condition  schematic   limit / 0.9      limit
=========  ==========  ===============  =====
tt25       5.13        5.0              4.5
tt100      65.24       71.2             64.1
ss100      18.46       24.3             21.9
=========  ==========  ===============  =====

The schematic netlist has no junction areas. It reads 2.6% high at tt25 and 8.4% and 24% low at tt100 and
ss100, where junction leakage is a larger share. The limits were not derived from this netlist, and the
comparison of static current with the kit below uses the limits. The kit's input domain draws 3.50 pA at tt100
in the schematic, all of it through its input inverter on LOWLVPWR.

The delay of the kit cell on the delay bench is 186.0 ps rising and 364.2 ps falling at 5 fF, and 243.0 ps
rising and 395.5 ps falling at 20 fF (step ``final_delay``). The same values were printed by each scan, since
the kit cell sits in each delay deck.

The committed lsup_1 (``cells/sleepshift__lsup_1.cdl``) was run through the static and floor benches of this
study (step ``lsup_1``) as a check of the benches against the lsup_1 sizing study. The figures are shown below
beside those of that study (pA and V).

=======================================  ===========  ============
figure                                   this study   lsup_1 study
=======================================  ===========  ============
VPWR, worst state, tt25                  1.81         1.81
VPWR, worst state, tt100                 15.54        15.54
VPWR, worst state, ss100                 7.66         7.66
floor, ss, 1.60 V, -40 C, ideal / inv_1  0.83 / 1.00  0.83 / 1.01
floor, ss, 1.95 V, -40 C, ideal / inv_1  0.88 / 1.01  0.88 / 1.01
=======================================  ===========  ============

The one difference of 10 mV comes from the driver, which is the kit's schematic inv_1 here and its extracted
netlist in the lsup_1 study.

4. Circuit options and scan
---------------------------

The tables of this section give for each candidate the A-to-X delays at 20 fF (ps), the worst VPWR current with
VPWRIN on at tt25, tt100 and ss100 (pA), the worst input-domain current over tt25, tt100, ss25 and ss100 (pA),
and the highest floor over the conditions run with each driver (V). All candidates have the antenna diode and
two output fingers of 0.65/0.15 and 1.00/0.17 unless marked. The limits are 4.5, 64.1 and 21.9 pA, 5 pA for the
input domain, and floors of 0.90 V (ideal source) and 1.02 V (inv_1).

The first scan (step ``delay``, ``static`` and ``floor`` with ``--scan scan``) started from the core of lsup_1
with a doubled output stage, then replaced P2 by a short XP2 of 0.42/0.15 in series with XR2, and varied the
fingers of N1 and N2 and the size of P1. Its floors are the highest over ss at -40 C and 100 C and VPWR of
1.60 V and 1.95 V.

=========  ========  =========  =====================  ====  ====  ====  =====  =====  =====  =====  =====
N1         N2        P1         P2 chain               rise  fall  tt25  tt100  ss100  input  ideal  inv_1
=========  ========  =========  =====================  ====  ====  ====  =====  =====  =====  =====  =====
kit tap_2                                              243   395   5.13  65.24  18.46  3.50
1 x 0.65   1 x 0.65  0.42/1.00  0.42/3.00              285   1765  2.49  22.85  11.03  4.06   0.88   1.01
2 x 0.65   1 x 0.65  0.42/1.00  0.42/0.15 + 0.42/3.00  178   1025  3.85  31.78  14.25  6.88   0.84   1.00
2 x 0.65   1 x 0.65  0.42/0.61  0.42/0.15 + 0.42/3.00  176   676   3.85  31.78  14.25  6.88   0.84   1.00
2 x 0.65   1 x 0.65  0.42/0.30  0.42/0.15 + 0.42/3.00  176   397   3.85  31.78  14.25  6.88   0.89   1.00
2 x 0.65   1 x 0.65  0.42/0.15  0.42/0.15 + 0.42/3.00  178   286   3.85  31.78  14.25  6.88   0.92   1.00
4 x 0.65   1 x 0.65  0.42/1.00  0.42/0.15 + 0.42/3.00  158   1180  4.08  51.44  22.64  6.88   0.85   1.02
4 x 0.65   1 x 0.65  0.42/0.61  0.42/0.15 + 0.42/3.00  157   774   4.08  51.44  22.64  6.88   0.84   1.01
4 x 0.65   1 x 0.65  0.42/0.30  0.42/0.15 + 0.42/3.00  157   448   4.08  51.44  22.64  6.88   0.85   1.01
4 x 0.65   1 x 0.65  0.42/0.15  0.42/0.15 + 0.42/3.00  157   319   4.08  51.44  22.64  6.88   0.87   1.01
4 x 0.65   2 x 0.65  0.42/0.30  0.42/0.15 + 0.42/3.00  157   427   4.08  51.44  22.64  6.88   0.85   1.02
4 x 0.65   2 x 0.65  0.42/0.15  0.42/0.15 + 0.42/3.00  157   302   4.08  51.44  22.64  6.88   0.87   1.02
4 x 0.65   2 x 0.65  0.65/0.15  0.42/0.15 + 0.42/3.00  159   238   4.08  51.44  22.64  6.88   0.89   1.02
4 x 0.65   1 x 0.65  0.42/0.30  0.42/3.00              175   711   2.83  48.62  22.29  4.06   0.86   1.02
4 x 0.65   1 x 0.65  0.42/0.30  0.42/0.15 + 0.42/1.00  157   443   4.08  51.44  22.64  6.88   0.90   1.01
=========  ========  =========  =====================  ====  ====  ====  =====  =====  =====  =====  =====

The core of lsup_1 with a doubled output stage misses the kit by a factor of 4.5 on the falling edge. Moving the
long channel of P2 from its gated device to XR2 removes the gate of 0.42/3.00 (about 10 fF) from XB, and with two
N1 fingers the falling delay drops from 1765 ps to 1025 ps at the same P1. The falling delay then follows the
length of P1, and with P1 of 0.42/0.15 it beats the kit. All candidates with the short XP2 miss the input-domain
limit, with 6.88 pA at tt100. The excess is the gate-induced drain leakage of XP2, whose drain sits at 0 V on XH
with its gate at VPWR when A is low. That current flows on through N2 into A. Four fingers of N1 miss the ss100
limit with 22.64 pA.

The second scan (``--scan scan2``) tried two gated devices of 0.42/0.15 in series for XP2, and output nfets of
0.54 um (marked with an asterisk). Its floors were not run, because the input-domain figure did not change.

=========  ========  =========  ==========================  ====  ====  ====  =====  =====  =====  =====  =====
N1         N2        P1         P2 chain                    rise  fall  tt25  tt100  ss100  input  ideal  inv_1
=========  ========  =========  ==========================  ====  ====  ====  =====  =====  =====  =====  =====
kit tap_2                                                   243   395   5.13  65.24  18.46  3.50
2 x 0.65   1 x 0.65  0.42/0.15  2 x 0.42/0.15 + 0.42/3.00   181   295   3.85  31.15  14.25  6.25
2 x 0.65   1 x 0.65  0.42/0.20  2 x 0.42/0.15 + 0.42/3.00   180   323   3.85  31.15  14.25  6.25
2 x 0.65   1 x 0.65  0.42/0.25  2 x 0.42/0.15 + 0.42/3.00   179   364   3.85  31.15  14.25  6.25
3 x 0.65   1 x 0.65  0.42/0.15  2 x 0.42/0.15 + 0.42/3.00   166   311   3.96  40.98  18.44  6.25
3 x 0.65   1 x 0.65  0.42/0.20  2 x 0.42/0.15 + 0.42/3.00   166   342   3.96  40.98  18.44  6.25
3 x 0.65   1 x 0.65  0.42/0.25  2 x 0.42/0.15 + 0.42/3.00   165   386   3.96  40.98  18.44  6.25
2 x 0.65   1 x 0.65  0.42/0.15  2 x 0.42/0.15 + 0.42/3.00*  177   300   3.85  31.15  14.25  6.25
2 x 0.65   1 x 0.65  0.42/0.20  2 x 0.42/0.15 + 0.42/3.00*  177   328   3.85  31.15  14.25  6.25
2 x 0.65   1 x 0.65  0.42/0.25  2 x 0.42/0.15 + 0.42/3.00*  176   369   3.85  31.15  14.25  6.25
3 x 0.65   1 x 0.65  0.42/0.15  2 x 0.42/0.15 + 0.42/3.00*  163   317   3.96  40.98  18.44  6.25
3 x 0.65   1 x 0.65  0.42/0.20  2 x 0.42/0.15 + 0.42/3.00*  163   348   3.96  40.98  18.44  6.25
3 x 0.65   1 x 0.65  0.42/0.25  2 x 0.42/0.15 + 0.42/3.00*  162   392   3.96  40.98  18.44  6.25
=========  ========  =========  ==========================  ====  ====  ====  =====  =====  =====  =====  =====

The series device does not cut the leakage, because the device next to XH still sees the full gate-to-drain
voltage. The narrower output nfets make the falling edge slower, because they lighten XB less than they weaken
the pull-down of X.

The third, fourth and fifth scans (``--scan scan3``, ``scan4`` and ``scan5``) used XP2 of 0.42/0.65 with XR2
and varied N1, P1, the length of XR2 and the fingers of N2. Their floors were run at ss, -40 C, at VPWR of
1.60 V and 1.95 V, which bound all candidates of the first scan. Scan4 ran the ideal-source floor only.

=========  ========  =========  =====================  ====  ====  ====  =====  =====  =====  =====  =====
N1         N2        P1         P2 chain               rise  fall  tt25  tt100  ss100  input  ideal  inv_1
=========  ========  =========  =====================  ====  ====  ====  =====  =====  =====  =====  =====
kit tap_2                                              243   395   5.13  65.24  18.46  3.50
2 x 0.65   1 x 0.65  0.42/0.15  0.42/0.65 + 0.42/3.00  186   307   2.49  28.60  13.74  3.70   0.93   1.00
2 x 0.65   1 x 0.65  0.42/0.20  0.42/0.65 + 0.42/3.00  184   337   2.24  28.60  13.74  3.70   0.92   1.00
2 x 0.65   1 x 0.65  0.42/0.25  0.42/0.65 + 0.42/3.00  183   381   2.24  28.60  13.74  3.70   0.91   1.00
3 x 0.65   1 x 0.65  0.42/0.15  0.42/0.65 + 0.42/3.00  169   323   2.49  38.43  17.93  3.70   0.90   1.01
3 x 0.65   1 x 0.65  0.42/0.20  0.42/0.65 + 0.42/3.00  168   355   2.35  38.43  17.93  3.70   0.90   1.01
3 x 0.65   1 x 0.65  0.42/0.25  0.42/0.65 + 0.42/3.00  168   403   2.35  38.43  17.93  3.70   0.88   1.01
4 x 0.65   1 x 0.65  0.42/0.15  0.42/0.65 + 0.42/3.00  161   339   2.49  48.26  22.13  3.70   0.88   1.01
4 x 0.65   1 x 0.65  0.42/0.20  0.42/0.65 + 0.42/3.00  160   374   2.47  48.26  22.13  3.70   0.88   1.01
4 x 0.65   1 x 0.65  0.42/0.25  0.42/0.65 + 0.42/3.00  160   424   2.47  48.26  22.13  3.70   0.87   1.01
3 x 0.65   1 x 0.65  0.42/0.20  0.42/0.65 + 0.42/1.00  168   355   2.35  38.43  17.93  3.70   0.90
3 x 0.65   1 x 0.65  0.42/0.20  0.42/0.65 + 0.42/1.50  168   355   2.35  38.43  17.93  3.70   0.90
3 x 0.65   1 x 0.65  0.42/0.20  0.42/0.65 + 0.42/2.00  168   355   2.35  38.43  17.93  3.70   0.90
3 x 0.65   1 x 0.65  0.42/0.25  0.42/0.65 + 0.42/1.00  167   402   2.35  38.43  17.93  3.70   0.88
3 x 0.65   1 x 0.65  0.42/0.25  0.42/0.65 + 0.42/1.50  167   402   2.35  38.43  17.93  3.70   0.88
3 x 0.65   1 x 0.65  0.42/0.25  0.42/0.65 + 0.42/2.00  167   403   2.35  38.43  17.93  3.70   0.88
3 x 0.65   1 x 0.65  0.42/0.22  0.42/0.65 + 0.42/3.00  168   375   2.35  38.43  17.93  3.70   0.89   1.01
3 x 0.65   1 x 0.65  0.42/0.23  0.42/0.65 + 0.42/3.00  168   384   2.35  38.43  17.93  3.70   0.89   1.01
3 x 0.65   2 x 0.65  0.42/0.22  0.42/0.65 + 0.42/3.00  168   360   2.35  38.43  17.93  4.68   0.89   1.01
3 x 0.65   2 x 0.65  0.42/0.25  0.42/0.65 + 0.42/3.00  167   387   2.35  38.43  17.93  4.68   0.88   1.01
=========  ========  =========  =====================  ====  ====  ====  =====  =====  =====  =====  =====

The trade is between the falling delay and the ideal-source floor at ss, 1.95 V and -40 C. In the failing steps
near that floor, X rises late or not at all, because N1 at a gate voltage of VPWRIN cannot pull XB below the
switching point against P1, which is fully on. A shorter P1 speeds the falling edge and raises that floor, and more
N1 fingers lower the floor, slow the falling edge through their drain junctions on XB, and add off current when A
is low. The length of XR2 changed neither the floor nor the delay. A second N2 finger speeds the falling edge by
15 ps but adds 0.95 pA at tt100 and 1.37 pA at ss100 of junction leakage on A, which leaves 6% of margin on the
input domain. The floor with inv_1 stays at 1.00 V to 1.02 V in all candidates, and X then rises 16 ns to 19 ns
after A (section 6).

Six points of scans 3 and 5 beat the kit on both edges and meet all rows at the conditions run. With three N1
fingers and one N2 finger, P1 of 0.42/0.15 and 0.42/0.20 hold the ideal-source floor at 0.90 V, on the limit, and
P1 of 0.42/0.25 falls 7 ps slower than the kit. The chosen point is N1 of three fingers, N2 of one and P1 of
0.42/0.22, the fastest point of scans 1 to 5 that keeps 10 mV on both floors and more than 10% on each static
row.

A sixth scan (``--scan scan6``) moved the gate of XP2 from XB to a small inverter on X (nfet 0.42/0.15, hvt pfet
0.42/0.65), which removes the gate of XP2 from XB. Its floors were run at ss and -40 C as in scans 3 to 5.

=========  ========  =========  =====================  ====  ====  ====  =====  =====  =====  =====  =====
N1         N2        P1         P2 chain               rise  fall  tt25  tt100  ss100  input  ideal  inv_1
=========  ========  =========  =====================  ====  ====  ====  =====  =====  =====  =====  =====
kit tap_2                                              243   395   5.13  65.24  18.46  3.50
3 x 0.65   1 x 0.65  0.42/0.25  0.42/0.65 + 0.42/3.00  171   352   2.68  42.52  19.05  3.70   0.89   1.01
3 x 0.65   1 x 0.65  0.42/0.28  0.42/0.65 + 0.42/3.00  170   379   2.43  42.52  19.06  3.70   0.88   1.01
3 x 0.65   1 x 0.65  0.42/0.30  0.42/0.65 + 0.42/3.00  170   398   2.39  42.52  19.06  3.70   0.88   1.01
=========  ========  =========  =====================  ====  ====  ====  =====  =====  =====  =====  =====

With P1 of 0.42/0.25 this option falls 23 ps faster than the chosen point at the same floors, and its ss100
figure of 19.05 pA keeps 13% of margin. It was not taken, because the latch then waits for X, so its floor and
its delay depend on the load that the user puts on X, and the floor bench ran with 5 fF only.

5. Static current of the chosen schematic
-----------------------------------------

The chosen schematic was simulated in all four states (step ``final``). The currents of each state are shown below
(pA). VPWRIN and A give the current delivered by each source, so a negative A current flows out of the cell into
the driver of A.

=========  ======  =======  ======  =======  ======
condition  state   VPWR     VPWRIN  A        XB (V)
=========  ======  =======  ======  =======  ======
tt25       on_a0   2.35     0.002   -0.643   1.800
tt25       on_a1   2.04     0.002   0.002    0.000
tt25       off_hi  1.73     0.000   -0.021   1.800
tt25       off_lo  7985.10  0.000   -0.113   0.404
tt100      on_a0   38.43    1.943   -1.757   1.800
tt100      on_a1   24.17    1.943   1.355    0.000
tt100      off_hi  38.27    0.000   -0.713   1.800
tt100      off_lo  41.18    0.000   -8.448   0.020
ss25       on_a0   0.38     0.002   -0.148   1.600
ss25       on_a1   0.57     0.002   0.002    0.000
ss25       off_hi  0.24     0.000   -0.005   1.600
ss25       off_lo  442.79   0.000   -0.030   0.335
ss100      on_a0   17.93    1.942   -1.260   1.600
ss100      on_a1   11.41    1.942   1.371    0.000
ss100      off_hi  17.89    0.000   -0.304   1.600
ss100      off_lo  16.14    0.000   -2.815   0.014
ff100      on_a0   149.18   1.943   -2.739   1.950
ff100      on_a1   87.58    1.943   1.204    0.000
ff100      off_hi  148.91   0.000   -1.730   1.950
ff100      off_lo  168.40   0.000   -38.529  0.022
=========  ======  =======  ======  =======  ======

The figures of the rows follow from that table and are shown below (pA), with the kit's schematic beside them.

=========  ======  ======  =======  =========  ===========  ==========  ===========
condition  lsup_2  limit   stretch  kit        input        input kit   input limit
=========  ======  ======  =======  =========  ===========  ==========  ===========
tt25       2.35    4.5              5.13       0.64         0.03        5
tt100      38.43   64.1    35.6     65.24      3.70         3.50        5
ss25       0.57                     1.04       0.15         0.01        5
ss100      17.93   21.9             18.46      3.31         0.33        5
ff100      149.18                   738.17     4.68         62.81
=========  ======  ======  =======  =========  ===========  ==========  ===========

lsup_2 meets the three static limits with margins of 48%, 40% and 18% at tt25, tt100 and ss100. It misses the
stretch figure of 35.6 pA at tt100 by 2.8 pA, because each finger of N1 leaks 9.8 pA when A is low. Two
fingers would meet the stretch figure (28.60 pA) but raise the ideal-source floor to 0.91 V or 0.92 V (P1 of
0.42/0.25 or 0.42/0.20). The input-domain
figure of 3.70 pA meets its limit with 26% of margin and misses the stretch figure of 1 pA, since the diode
alone leaks 1.94 pA at 100 C.

The worst state at each condition is on_a0, where three N1 fingers, two XP3 fingers and XP2 are off. The sum
of their single-device currents (step ``hand``, each device alone with its regions, drain at VPWR or at
0 V) is shown below beside the cell (pA).

=========  ======  =======  ====  =====  =====  ==========
condition  3 x N1  2 x XP3  XP2   sum    cell   difference
=========  ======  =======  ====  =====  =====  ==========
tt25       0.35    1.36     0.64  2.35   2.35   below 0.01 %
tt100      29.49   7.18     1.76  38.43  38.43  below 0.01 %
ss100      12.58   4.09     1.26  17.93  17.93  below 0.01 %
=========  ======  =======  ====  =====  =====  ==========

With VPWRIN at 0 V both pair states hold, but in the off_lo state XB drifts to 0.40 V at tt25 and the output
inverter draws 7.99 nA. An input domain that powers down therefore needs lsupiso0_1 or a double-drive variant of
it, as for lsup_1.

6. Input floor
--------------

The chosen schematic was run through the floor bench at ss at the four conditions of the rows, and at sf,
-40 C for information (step ``final_floor``). The floors are shown below (V), with the times from the middle of
the input edge to 90% and 10% of VPWR at the floor (ns).

=======  ========  ===========  =====  ============  =====  =============
process  VPWR (V)  temperature  ideal  rise / fall   inv_1  rise / fall
=======  ========  ===========  =====  ============  =====  =============
ss       1.60      -40 C        0.84   9.08 / 1.79   1.00   18.44 / 1.05
ss       1.60      100 C        0.75   11.17 / 2.23  0.76   13.38 / 17.39
ss       1.95      -40 C        0.89   12.12 / 1.10  1.01   17.04 / 1.02
ss       1.95      100 C        0.80   10.90 / 1.50  0.81   10.18 / 15.38
sf       1.60      -40 C        0.70   15.65 / 2.21  1.01   18.62 / 0.68
sf       1.95      -40 C        0.76   7.41 / 1.09   1.02   17.90 / 0.51
=======  ========  ===========  =====  ============  =====  =============

At the conditions of the rows the highest floors are 0.89 V with an ideal source (limit 0.90 V) and 1.01 V with
inv_1 (limit 1.02 V), both at ss, 1.95 V and -40 C. Both leave 10 mV of margin, and both miss their stretch
figures of 0.75 V and 1.00 V. At -40 C the rising edge of X is the slow one at the floor, and at 100 C with
inv_1 the falling edge is. At sf, 1.95 V and -40 C the floor with inv_1 reads 1.02 V, at the limit. That
condition is not a row, and lsup_1 read 1.03 V there in its sizing study.

7. Delay
--------

The delay from A to X of the kit cell, lsup_1 (``cells/sleepshift__lsup_1.cdl``) and lsup_2 is shown below
(step ``final_delay``, ps).

==============================================  ======  ======  ======  ======
cell                                            rise    fall    rise    fall
                                                5 fF    5 fF    20 fF   20 fF
==============================================  ======  ======  ======  ======
lpflow_lsbuf_lh_isowell_tap_2 (kit, schematic)  186.0   364.2   243.0   395.5
lsup_1                                          208.2   1487.5  332.5   1645.8
lsup_2                                          107.0   326.1   167.8   374.5
==============================================  ======  ======  ======  ======

At 20 fF lsup_2 rises 31% faster and falls 5.3% faster than the kit cell. The margin on the falling edge is
21 ps. lsup_1 is 4.2 times slower than the kit on the falling edge on this bench.

The rising edge was checked by hand. XB falls fast through the three N1 fingers, so X is charged by the two XP3
fingers with their gates near 0 V. From 5 fF to 20 fF the delay should grow by
15 fF x 0.9 V / 210 uA = 64.3 ps, where 210 uA is the current of the two fingers with 1.80 V from gate to
source and 0.90 V from drain to source (step ``hand``, tt25). The simulated growth is 60.8 ps, 5.4% less.

8. Model screen
---------------

Step ``screen`` runs ``python3 -m sleepshift.screen`` with two jobs on the chosen schematic, and again on a
schematic written into the run folder that holds each distinct (model, W, L) of the six scans. Both runs passed, on
the five sizes of the chosen schematic (nfet 0.65/0.15 and hvt pfet 0.42/0.22, 0.42/0.65, 0.42/3.00 and 1.00/0.17)
and on the eighteen sizes of the scans, at tt, ss, ff, sf and fs and at -40, 25 and 100 C. The new sizes of the
chosen schematic keep their on current in the order ss < tt < ff at 25 C (34.8, 44.0 and 54.2 uA for 0.42/0.22, and
11.9, 14.5 and 17.4 uA for 0.42/0.65).

9. Risks for the layout
-----------------------

The falling edge is sensitive to wiring capacitance on the two pair nodes. Capacitance added to the chosen
schematic in the delay bench (step ``wiring``) gave the delays below at 20 fF (ps).

===============  =====  =====
added            rise   fall
===============  =====  =====
none             167.8  374.5
1 fF on XB       173.4  403.3
2 fF on XB       178.9  431.3
1 fF on XH       168.1  392.2
2 fF on XH       168.4  409.0
kit (schematic)  243.0  395.5
===============  =====  =====

About 0.7 fF on XB or 1.2 fF on XH takes up the margin of 21 ps against the kit. The layout should therefore keep
XB and XH short and share the drains of the three N1 fingers (two regions instead of the three of the bench). The
six nfet fingers of 0.65 um (N1, N2 and the output) are expected to need the n rows of both halves of the
double-height cell, which lengthens XB. N2's source on A adds diffusion area on the input net, which the LEF must
list for the antenna check.

10. What was not run
--------------------

All figures are schematic figures. The kit cell's delays were taken on its schematic netlist, not on the C-only
extraction that the issue asks for, and lsup_2 has no layout yet, so no extracted figure, rcheck or cut census
exists and the project's benches (``sleepshift.benches.static`` and ``sleepshift.benches.vpwrin_min``) were not run
on it. The junction estimate of section 2 leaves out the nwell junction and all wiring resistance and
capacitance. Extraction will slow both cells, and the margin of 21 ps (5.3%) on the falling edge is smaller than
the 10% by which extracted cells of release 1 read over their schematics, so the comparison on extracted cells can
reverse it. The floors of the rows are taken on the ngspice(hrhc) extraction, and the floors here sit 10 mV inside
both limits. For lsup_1 the sign-off run of 2026-12-20 on that extraction read 1.02 V with inv_1 at ss, 1.95 V and
-40 C, 10 mV above its figure on this bench (section 3), so lsup_2 with inv_1 may land on its limit after
extraction.

The layout and its comparison came later and are not part of this study. On the extracted cell, A to X at tt,
0.1 ns and 20 fF reads 193.5 ps rising and 488.9 ps falling against 303.2 ps and 538.9 ps for the kit's tap_2 on
its C-only extraction, both in ``make compare`` of 2026-12-20 (``doc/comparison.rst``), and the input floor with
inv_1 reads 1.02 V, on its limit (sign-off run of 2026-12-20).

The floors of scans 3 to 5 were run at -40 C only, those of scan 2 not at all, and those of scan 4 with the ideal
source only. The delay was taken at tt and 25 C only, and the floor at sf at -40 C only. Mismatch and Monte Carlo
models were not run, and no lvt device was tried.
