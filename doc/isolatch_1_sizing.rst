Sizing study of the isolation latch isolatch_1
==============================================

1. Design
---------

isolatch_1 passes D to Q while SLEEP_B is high and holds Q while SLEEP_B is low. An inverter on SLEEP_B makes
sleep. A clocked inverter on D (XMP2 and XMP3 from VPWR, XMN3 and XMN2 to VGND) drives the stored node store while
SLEEP_B is high. An inverter on store (XMN4, XMP4) drives fb, and a second clocked inverter on fb (XMP5 and XMP6,
XMN6 and XMN5) closes the loop while SLEEP_B is low. An output inverter on store (XMN7, XMP7) drives Q. SLEEP_B
itself gates XMN3 and XMP6, so the kit's second enable inverter is left out. In each clocked inverter the device
gated by the data sits at the rail and the device gated by the enable sits at store, as in the kit cell
lpflow_inputisolatch_1.

The issue names the weak point of this circuit. Each state has two or three hvt pfets that sit off with their
drain low, and the gate-induced drain leakage of one 0.42 um pfet of short length is 1.4 to 2.3 pA at tt and 25 C
(section 4), against a row of 4.1 pA. The study therefore lengthens the internal pfets to 0.65 um. The two pfets
of the input stack (XMP2, XMP3) are kept at 0.18 um, because their leakage does not set the worst state and their
length sets the falling D to Q delay (section 6).

The sizes of the cell are listed below beside the device of the kit cell in the same place (W/L in um). The
schematic of the study is ``study/isolatch_1_sizing/sleepshift__isolatch_1.cdl``, in which XMP2 and XMP3 are
0.42/0.18. The cell's schematic ``cells/sleepshift__isolatch_1.cdl`` takes them at 0.42/0.15, because the model
screen refused 0.18 um (section 13). Every other figure of sections 3 to 12 is that of the study's schematic.

======  =================================  =========  ========================
device  function                           W/L        kit device, W/L
======  =================================  =========  ========================
XMN0    enable inverter, n                 0.42/0.18  X12, 0.42/0.15
XMP0    enable inverter, p                 0.42/0.65  X8, 0.55/0.15
XMN2    input stack, n, gate D             0.42/0.18  X13, 0.42/0.15
XMN3    input stack, n, gate SLEEP_B       0.42/0.18  X5, 0.36/0.15 (special)
XMP2    input stack, p, gate D             0.42/0.15  X7, 0.64/0.15
XMP3    input stack, p, gate sleep         0.42/0.15  X15, 0.42/0.15
XMN4    feedback inverter, n               0.42/0.18  X10, 0.65/0.15
XMP4    feedback inverter, p               0.42/0.65  X14, 1.00/0.15
XMN5    hold stack, n, gate fb             0.42/0.18  X2, 0.36/0.15 (special)
XMN6    hold stack, n, gate sleep          0.42/0.18  X4, 0.36/0.15 (special)
XMP5    hold stack, p, gate fb             0.42/0.65  X0, 0.42/0.15
XMP6    hold stack, p, gate SLEEP_B        0.42/0.65  X3, 0.42/0.15
XMN7    output inverter, n                 0.42/0.15  X6, 0.65/0.15
XMP7    output inverter, p                 1.00/0.17  X1, 1.00/0.15
======  =================================  =========  ========================

The kit cell has a second enable inverter (X9 and X11) that has no counterpart here. Every device is at least
0.42 um wide, every pull-up is an hvt pfet and every pull-down an nfet_01v8, and no hvt pfet of 0.42 um lies
between L = 0.34 um and 0.60 um. The output stage is that of iso0p_1.

2. Testbench
------------

The static bench drives D and SLEEP_B from ideal sources at 0 V or VDD, ties VGND and VNB to 0 V, and feeds VPWR
and VPB of each instance from one source whose current is the figure. It walks six states. The two states with
SLEEP_B high are written 01 and 11 (D, then SLEEP_B). The four states with SLEEP_B low are written 00/0, 00/1,
10/0 and 10/1, where the figure after the slash is the stored Q. For those states store and fb (in the kit,
a_476_47 and a_629_21) are set by ``.nodeset`` to the stored value, and the script stops with an error if Q of any
instance settles more than 10% of VDD away from the value of its state, or if ngspice reports that it ignored a
node set. The cell's figure is the largest value over the six states. The decks load the combined models of the
PDK (``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``), set ``.option gmin=1e-15`` and run with the PDK's
ngspice start-up file beside each deck.

The conditions are listed below. The ff condition sets no limit and is given for information.

=========  =======  =======  ===========
condition  process  VDD (V)  temperature
=========  =======  =======  ===========
tt25       tt       1.80     25 C
tt100      tt       1.80     100 C
ss100      ss       1.60     100 C
ff100      ff       1.95     100 C
=========  =======  =======  ===========

The study netlists carry junction areas (AD, AS, PD, PS) by the rule of the clamp sizing study. Each source or
drain region is 0.29 um long along the channel, and a region shared by two devices takes the wider device's width
and is split equally. The diffusion strips assumed for the chosen circuit are listed below.

=====  ===================================================================
strip  order
=====  ===================================================================
n      sleep XMN0 VGND
n      store XMN3 pd XMN2 VGND XMN5 hd XMN6 store
n      fb XMN4 VGND XMN7 Q
p      sleep XMP0 VPWR
p      store XMP3 pu XMP2 VPWR XMP5 hu XMP6 store
p      fb XMP4 VPWR XMP7 Q
=====  ===================================================================

The kit cell is simulated in the same runs twice. Its schematic netlist is read from the kit's
``libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`` (with the ``#`` of its node names removed so that the
node sets can name them) and has no junction areas. Its extracted netlist is written by ``signoff extract`` and
carries the junctions of the kit's layout. The limits were derived from the extracted netlist, which is therefore
the comparison for the limits.

Unless a section names another command, the figures of this document were printed on 2026-12-20 by
``build/venv/bin/python study/isolatch_1_sizing/isolatch_1_sizing.py STEP``, run from the project root, where STEP
is named beside the figure. The decks (``static.sp``, ``floating.sp`` and ``timing.sp``) sit beside the script.
The junction estimate, the kit netlists, the delay bench and the device bench are those of
``study/iso0p_2_sizing/bench.py``, which the script imports. Runs are written under
``build/study/isolatch_1_sizing/``, at most two ngspice processes at once. All figures of the study's circuits are
schematic-level.

3. Calibration against the kit
------------------------------

The extracted kit cell reads the figures from which the limits were derived, as shown below (step ``final``, pA).

=========  ========  ==========  =====
condition  this run  kit figure  limit
=========  ========  ==========  =====
tt25       4.54      4.54        4.1
tt100      39.53     39.53       35.6
ss100      13.69     13.67       12.3
=========  ========  ==========  =====

The worst states of the extracted kit cell are 10/0 at tt25 and 11 at tt100 and ss100.

4. Leakage of an off hvt pfet with its drain low
------------------------------------------------

An hvt pfet with its gate, source and body at VDD and its drain at 0 V was simulated at the sizes of the study
(step ``device``). The current from VDD is shown below (pA), with a drain region of 0.29 um.

=========  ======  ======  ======  ======
W/L (um)   tt25    tt100   ss100   ff100
=========  ======  ======  ======  ======
0.42/0.15  2.253   4.940   1.772   47.78
0.42/0.30  1.418   2.582   1.498   4.51
0.42/0.65  0.643   1.757   1.260   2.74
1.00/0.15  1.506   8.914   2.437   191.4
1.00/0.17  0.682   3.589   2.045   13.36
=========  ======  ======  ======  ======

At tt and 25 C a 0.42 um pfet at 0.65 um leaks 0.29 times as much as at 0.15 um. Three pfets of 0.42/0.15 with
their drain low would draw 6.8 pA, well above the row of 4.1 pA, and three at 0.42/0.65 draw 1.9 pA.

5. Circuit options
------------------

Four circuits were simulated. latch_16 has the form of the kit cell, with two enable inverters and a separate
feedback inverter. latch_14e drops the second enable inverter and gates XMN3 and XMP6 from SLEEP_B directly.
latch_14q keeps both enable inverters but takes the feedback from Q and drops the feedback inverter. latch_12
makes both changes. Each was run with every internal pfet (all pfets but XMP7) at 0.42/0.30 and at 0.42/0.65, the
nfets at 0.42/0.18 and the output stage of iso0p_1 (step ``search``). The schematics are the ``latch_*.cdl`` files
of the study folder. The worst states are shown below with the kit beside them (pA), and the last column is the
largest ratio of a worst state to its limit at tt25, tt100 and ss100.

==========================  =====  =====  =====  ======  ===========
circuit, internal pfet L    tt25   tt100  ss100  ff100   worst share
==========================  =====  =====  =====  ======  ===========
kit cell, extracted         4.54   39.53  13.69  732.2   1.113
kit cell, schematic         4.62   33.11  7.49   725.4   1.127
latch_16, 0.30              3.54   14.03  9.02   47.38   0.862
latch_16, 0.65              1.99   12.30  8.54   43.51   0.695
latch_14e, 0.30             3.53   12.56  7.93   42.87   0.861
latch_14e, 0.65             1.98   10.84  7.46   40.77   0.606
latch_14q, 0.30             2.89   12.56  7.52   42.59   0.706
latch_14q, 0.65             1.34   10.84  7.28   38.72   0.592
latch_12, 0.30              2.89   11.09  6.44   38.08   0.705
latch_12, 0.65              1.34   9.37   6.20   35.98   0.504
==========================  =====  =====  =====  ======  ===========

Every option meets the three rows, and ss100 sets the margin of the options at 0.65 um. At ss and 100 C the
figure is mostly the junction leakage of the diffusions. The chosen circuit reads 7.46 pA there with junction
areas and 0.84 pA without them (section 7). Taking the feedback from Q saves the leakage of the feedback
inverter, but it puts Q in the storage loop. A disturbance coupled onto Q by its route can then upset the stored
value, and the time the loop takes to settle grows with the load on Q, which the setup of a latch in Liberty
does not depend on. The setup of latch_12 (with the input stack of section 6) and of the chosen latch_14e was
taken at the lightest and the heaviest load of the grid on the bench of section 9 (step ``load``). The figures
are shown below (ps, loads in fF).

==================  ==========  ==========  ==========  ==========
circuit             rise, 0.5   fall, 0.5   rise, 130   fall, 130
==================  ==========  ==========  ==========  ==========
isolatch_1          176.0       222.0       170.0       214.0
latch_12            122.0       120.0       456.0       786.0
==================  ==========  ==========  ==========  ==========

The setup of latch_12 grows four to seven times from 0.5 fF to 130 fF. At 130 fF five of its trials on the rising
edge of D had not settled 4 ns after SLEEP_B fell (Q between 0.19 and 0.87 of VDD) and were counted as failed.
latch_14e was chosen. It keeps Q out of the loop, and its setup moves by less than 10 ps over the load range. It
leaves out the one inverter whose purpose is to match the delays of the two enable phases, and the cost of that
is in the setup figures of section 9.

6. Input stack and feedback pfet
--------------------------------

With every internal pfet at 0.65 um the falling D to Q delay of latch_14e is 1173 ps at 0.5 fF, nearly five
times that of the kit cell, because store rises through two series pfets of 0.42/0.65. The lengths of the input
stack (XMP2 and XMP3 together) and of the feedback inverter's pfet XMP4 were therefore stepped (step ``stack``).
The worst states (pA) and the D to Q delay at 0.5 fF (ps) are shown below.

=================  ====  =====  =====  =====  ======  ==========
XMP2, XMP3 / XMP4  tt25  tt100  ss100  rise   fall    fall, 6 fF
=================  ====  =====  =====  =====  ======  ==========
0.65 / 0.65        1.98  10.84  7.46   150.1  1172.9  1321.9
0.65 / 0.30        2.75  11.35  7.70   144.1  1046.4  1188.6
0.30 / 0.65        1.98  11.37  7.46   142.5  565.5   660.1
0.30 / 0.30        2.75  11.37  7.70   136.7  507.1   597.3
0.18 / 0.65        1.98  12.27  7.46   139.2  379.9   455.4
0.18 / 0.30        2.75  12.27  7.70   133.3  342.7   414.8
kit cell                               114.2  241.2   301.6
=================  ====  =====  =====  =====  ======  ==========

Shortening the input stack does not move the worst state at tt25. XMP2 leaks with its drain low only in state
11, where store is low and XMP3 passes it to pu only down to about a pfet threshold (0.43 V at tt25 in step
``final``), so the drain of XMP2 does not reach 0 V. XMP3 leaks in the states that hold Q = 1, which rise from
0.69 pA to 1.85 pA at 0.18 um and stay below state 01. A shorter XMP4 adds its leakage to state 01 and buys only
10% of delay. XMP2 and XMP3 at 0.42/0.18 with XMP4 at 0.42/0.65 were chosen. The falling D to Q delay is still
1.6 times that of the kit cell.

7. Static current of the chosen sizes
-------------------------------------

The chosen schematic and the kit cell were simulated in every state in the same run (step ``final``). The figures
are shown below (pA).

=====================  =========  =====  =====  =====  =====  =====  =====  =====  =====
netlist                condition  01     11     00/0   00/1   10/0   10/1   worst  limit
=====================  =========  =====  =====  =====  =====  =====  =====  =====  =====
isolatch_1             tt25       1.98   1.38   1.34   1.85   1.34   1.85   1.98   4.1
isolatch_1             tt100      10.52  11.44  10.23  12.27  10.41  12.03  12.27  35.6
isolatch_1             ss100      7.46   6.53   7.28   6.70   7.28   6.70   7.46   12.3
isolatch_1             ff100      25.66  44.99  27.71  49.77  30.54  45.07  49.77
kit cell, extracted    tt25       4.50   4.00   4.51   4.02   4.54   4.02   4.54
kit cell, extracted    tt100      33.89  39.53  34.49  37.42  37.66  36.72  39.53
kit cell, extracted    ss100      9.76   13.69  9.76   13.24  9.85   13.24  13.69
kit cell, extracted    ff100      532.9  295.4  606.6  280.6  732.2  248.3  732.2
isolatch_1, bare       tt25       2.05   1.44   1.41   1.92   1.41   1.92   2.05
isolatch_1, bare       tt100      3.65   5.52   3.45   6.41   3.81   6.03   6.41
isolatch_1, bare       ss100      0.73   0.60   0.64   0.84   0.67   0.81   0.84
kit cell, schematic    tt25       4.59   4.08   4.59   4.10   4.62   4.10   4.62
kit cell, schematic    tt100      26.39  33.11  27.06  31.47  30.77  30.58  33.11
kit cell, schematic    ss100      2.41   7.49   2.55   7.28   2.84   7.26   7.49
=====================  =========  =====  =====  =====  =====  =====  =====  =====  =====

isolatch_1 is at 0.48, 0.34 and 0.61 times its limits at tt25, tt100 and ss100, and at 12.27 pA it meets the
stretch figure of 19.8 pA at tt100 with 38% margin. With the margin of up to about 10% by which the extracted
release-1 cells read above their schematics, ss100 would reach about 8.2 pA against 12.3 pA. Without junction
areas (``isolatch_1, bare``) the cell reads 0.44, 0.19 and 0.11 times the kit's schematic netlist at tt25, tt100
and ss100.

The worst state at tt25 was estimated by hand. In state 01 (D low, SLEEP_B high) store is high, so XMP0 (sleep
low), XMP4 (fb low) and XMP7 (Q low) sit off with their drain at 0 V. By section 4 they draw 0.643, 0.643 and
0.682 pA, 1.97 pA together, against 1.98 pA simulated for the whole cell. The remainder is the channel leakage
of the off nfets, which at 25 C is 15 fA to 42 fA each by the model screen of section 11.

8. Floating input
-----------------

The floating bench of the issue was run on the study netlist and on the extracted kit cell in the same decks
(step ``floating``). SLEEP_B is held at 0 V, and D is held for 0.2 s at one rail and then swept to the other
rail and back in 1 s ramps, with no step of D larger than 10 mV. Each sweep starts from each stored value, set
by ``.ic`` on store and fb. The largest VPWR + VPB current after the hold and the largest move of Q from its
stored level are shown below. The starts are written as the rail D starts from and the stored Q, the currents
are in pA, and the last column is the largest current of the extracted kit cell over its four starts.

=========  ============  ============  ============  ============  ===========
condition  from 0, Q 0   from 0, Q 1   from 1, Q 0   from 1, Q 1   kit cell
=========  ============  ============  ============  ============  ===========
tt, -40 C  1.33          1.81          1.33          1.81          4.43
tt, 25 C   1.34          1.85          1.34          1.85          4.55
tt, 100 C  10.41         12.27         10.41         12.27         37.66
ss, -40 C  0.22          0.51          0.22          0.51          0.97
ss, 25 C   0.23          0.52          0.23          0.52          1.04
ss, 100 C  7.29          6.70          7.29          6.70          13.25
=========  ============  ============  ============  ============  ===========

The largest current of each sweep equals the static figure of the hold state at a rail, so a floating D draws no
crowbar current. D reaches only the gates of XMN2 and XMP2, whose stacks are cut by XMN3 and XMP3. Q moved less
than 10 uV in every sweep. The rows allow 35.6 pA and 0.05 V.

9. Setup, hold and pulse width
------------------------------

The timing bench (step ``timing``) runs at tt, 1.80 V and 25 C with Q loaded by 6 fF. D and SLEEP_B are driven by
straight ramps of 0.1 ns (20% to 80%), and every offset is taken between the 50% points of the two edges. Each
trial is one instance in one deck, started with SLEEP_B high so that the operating point is not bistable. The
three figures are defined as follows.

* Setup. D moves from the old to the new level the offset before SLEEP_B falls. The trial passes if Q ends at the
  new level 4 ns after SLEEP_B falls.
* Hold. D moves the offset after SLEEP_B falls, and a negative offset places it before. The trial passes if Q
  ends at the old level and stays within 10% of VDD of it from the fall of SLEEP_B on.
* Pulse width. The latch holds the old level, and D has been at the new level for 2 ns when SLEEP_B pulses high
  for the offset, on edges of 0.01 ns (the shortest input transition of the grid). The trial passes if Q ends at
  the new level.

Each figure is the least offset from which every larger offset passes, found on a 20 ps grid and then on a 2 ps
grid below the first passing point. A trial whose Q ends between 10% and 90% of VDD counts as failed and is
listed by the script, and the script stops with an error if every offset or no offset of the span passes. The
edge named in the table below is that of D (ps).

======================================  ==========  ========
figure                                  isolatch_1  kit cell
======================================  ==========  ========
setup, D rise                           174.0       -8.0
setup, D fall                           216.0       168.0
hold, D rise                            -132.0      10.0
hold, D fall                            -190.0      -158.0
minimum SLEEP_B high pulse, D rise      136.0       56.0
minimum SLEEP_B high pulse, D fall      202.0       160.0
SLEEP_B to Q, Q rise                    161.0       187.3
SLEEP_B to Q, Q fall                    414.6       263.1
======================================  ==========  ========

The last two rows are taken on the widest pulse of the width trials (0.8 ns), from the 50% point of the rising
SLEEP_B edge to the 50% point of Q.

The two setup figures were checked by a second, hand-written deck (``setup_check.sp``, step ``check``). It
includes the chosen schematic without junction areas and moves D 200 ps and 150 ps before SLEEP_B falls on the
rising edge and 240 ps and 190 ps before on the falling edge, each 26 ps on either side of the figure. Q ended
at 1.80 V, 0.00 V, 0.00 V and 1.80 V. The latch took D at the earlier offset and kept the old level at the later
offset on both edges, as the figures predict.

isolatch_1 samples D earlier than the kit cell with respect to the SLEEP_B pin. SLEEP_B turns XMN3 off and XMP6 on
directly, while the kit closes its clocked inverters only after two inverters. Its setup is therefore 182 ps and
48 ps longer on the two edges of D and its hold 142 ps and 32 ps shorter. The time in which D must be stable,
setup plus hold, is 42 ps and 26 ps against 2 ps and 10 ps for the kit cell. The hold of isolatch_1 is negative on
both edges.

On the rising edge of D, store falls through XMN2 and XMN3 and fb rises through XMP4 (0.42/0.65) into the gates
of XMN5 and XMP5, and the latch keeps the new level only if the loop has turned over when SLEEP_B falls. The
lengths of XMP4 and XMP5 were stepped with the input stack of the chosen sizes (step ``feedback``). The worst
states (pA) and the setup (ps) are shown below.

===============  =====  =====  =====  ==========  ==========
XMP4  /  XMP5    tt25   tt100  ss100  setup rise  setup fall
===============  =====  =====  =====  ==========  ==========
0.65 / 0.65      1.98   12.27  7.46   174.0       216.0
0.65 / 0.18      1.98   12.72  7.46   166.0       208.0
0.30 / 0.18      2.75   12.72  7.70   146.0       168.0
0.30 / 0.65      2.75   12.27  7.70   152.0       174.0
===============  =====  =====  =====  ==========  ==========

The shorter feedback pfets save at most 28 ps and 48 ps of setup, and a shorter XMP4 raises the worst state at
tt25 by 0.77 pA. The chosen sizes keep both at 0.65 um. The loop's pfets therefore set only a small part of the
setup, and most of the difference to the kit cell is taken to be the later closing of the kit's clocked
inverters described above. That reading was not tested by a separate run.

The minimum high pulse is 136 ps and 202 ps against 56 ps and 160 ps for the kit cell. The falling SLEEP_B to Q
delay, 415 ps against 263 ps, follows the falling D to Q delay of section 10, because store rises through the
input stack once the latch opens.

10. D to Q delay
----------------

The delay from D to Q with SLEEP_B high was taken on the delay bench of the iso0p_2 sizing study, with D driven by
a straight ramp of 0.1 ns (20% to 80%) at tt, 1.80 V and 25 C and Q loaded at each load of the Liberty grid
(step ``delay``, ps).

==================  =====  =====  =====  =====  =====  =====  ======  ============
cell, Q edge        0.5    2      6      15     35     75     130 fF  slope ps/fF
==================  =====  =====  =====  =====  =====  =====  ======  ============
isolatch_1, rise    139.2  157.6  195.3  269.1  427.2  743.6  1173.9  7.822
isolatch_1, fall    380.0  407.4  455.4  528.7  650.8  864.1  1147.5  5.153
kit cell, rise      114.2  131.6  167.3  236.1  384.4  679.3  1084.3  7.364
kit cell, fall      241.2  264.5  301.6  351.0  430.1  565.2  743.0   3.232
==================  =====  =====  =====  =====  =====  =====  ======  ============

The rising delay is 1.2 times that of the kit cell at 0.5 fF and the rising slope 1.06 times. The falling delay is
1.6 times that of the kit at light load, because store rises through the hvt input stack and XMP4 of 0.42/0.65
loads it, and its slope is 1.6 times the kit's, because the output nfet is 0.42 um wide against the kit's 0.65
um.

The slopes were checked by hand. An output device that discharges the load at its saturation current Idsat moves
Q to 50% in C (VDD / 2) / Idsat, so the slope is VDD / (2 Idsat). The model screen of section 11 gives Idsat at
tt and 25 C as 185.4 uA for the nfet 0.42/0.15 and 123.7 uA for the hvt pfet 1.00/0.17. The comparison is shown
below (ps/fF).

==========  ====  =========  ==========
Q edge      hand  simulated  difference
==========  ====  =========  ==========
fall        4.86  5.153      +6.1%
rise        7.28  7.822      +7.5%
==========  ====  =========  ==========

11. Model screen
----------------

``build/venv/bin/python -m sleepshift.screen --jobs 2 --out build/study/isolatch_1_sizing/screen
study/isolatch_1_sizing/sleepshift__isolatch_1.cdl study/isolatch_1_sizing/latch_*.cdl`` was run on 2026-12-20
and passed on all 5 sizes of those schematics. The new size is the hvt pfet 0.42/0.18, whose on current orders
ss < tt < ff at all three temperatures (39.9, 52.3 and 66.0 uA at 25 C). Its off current at 25 C orders the
other way (2.18, 1.81 and 1.53 pA at ss, tt and ff), within the factor of 2 that the screen allows, which marks it
as gate-induced drain leakage. The hvt pfet 0.42/0.30, which the search of section 5 also ran, is screened as part
of the release-1 cells.

12. Risks for the layout
------------------------

The figures above assume the diffusion strips of section 2. In that order the n and p gates of the two clocked
inverters do not line up in the middle two columns (D over fb on one side, fb over D on the other). A row
template that shares each gate column between one nfet and one pfet on one net will need a crossed gate pair or
a different stack order, and either changes the junction areas that set the ss100 figure. ss100 is the binding
row at 0.61 of its limit, and nearly all of it is junction leakage, so the drawn diffusion areas matter more than
the device lengths there. The hold states of section 7 also depend on the stack order. With the enable device at
the rail instead of at store, XMP3 would leak with its drain low in state 11, not XMP2. Each of the four devices
of 0.42/0.65 widens the cell against a latch drawn at L = 0.15 um.

13. Input stack length after the model screen
---------------------------------------------

The library's model screen (``tests/test_model_screen.py``) runs every size of ``cells/`` together, and so it
compares the hvt pfet 0.42/0.18 of the input stack with the 0.42/0.15 of lsupiso0_1. At ss and sf and -40 C the
longer device conducts more (41.23 uA against 40.95 uA at ss, 37.73 uA against 37.25 uA at sf), and the screen
fails. The screen of section 11 had run the study's schematics alone, with no 0.15 um device of that width beside
the 0.18 um one. XMP2 and XMP3 were therefore shortened to 0.42/0.15, a size that the screen already passes.

The library's static bench on the cell's schematic, which has no junction areas
(``signoff sim signoff/sleepshift.toml static_isolatch_1 --schematic``, 2026-12-20), reads the worst states shown
below (pA).

===================  =====  =====  =====
XMP2 and XMP3        tt25   tt100  ss100
===================  =====  =====  =====
0.42/0.18            2.048  6.413  0.839
0.42/0.15            2.370  7.874  0.952
===================  =====  =====  =====

The extracted figures of the cell are in its datasheet.

14. What was not run
--------------------

No layout of isolatch_1 exists yet. No extracted figure, rcheck, cut census or contact budget was therefore
computed, and the static and floating benches ran on the schematic only. The project's own static and floating
benches were not run, because the cell record has no key yet for a stored value (design review, finding D2).
Setup, hold and pulse width were taken at tt and 25 C only, at one input transition and one load (setup also at
0.5 fF and 130 fF), by the final value of Q (and for hold its excursion), not with the criterion that the
project's characteriser will use for the Liberty tables. Of the timing figures only the two setup figures were
checked by a second deck, and the hold and pulse-width figures were not. The ss corner, the enable's minimum low
pulse and the arcs from SLEEP_B at other loads and transitions were not run. The stack order that the layout
step will draw was not simulated. The wider output nfet of the kit cell (0.65/0.15), which would bring the
falling slope near the kit's, was not tried.
