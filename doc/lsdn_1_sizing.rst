Sizing study of the down-shifter lsdn_1
=======================================

1. Design
---------

lsdn_1 gives X = A, with A from the 1.8 V input domain (VPWRIN) and X on the lower row supply VPWR. It is an
nfet-input cross-coupled pair on VPWR. N1 (gate A) pulls xb low when A is high. N2 has its gate on VPWR and its
source on A. It pulls xh low when A is low, and when A is high it lifts xh to about VPWR less a threshold and
then turns off. P1 and P2 are cross-coupled hvt pfets from VPWR, and an inverter on xb drives X. A reaches only
nfet gates. No pfet has a gate above its source, and the gate-induced drain leakage of a pfet gated at 1.8 V
(section 4) does not arise.

No device is connected to VPWRIN. The cell draws nothing from VPWRIN, and its input-domain current is the current
of A alone. The VPWRIN port is kept so that the Liberty view can name the supply of A and the block can connect
its stripe, and because it reaches no gate it needs no antenna diode. With VPWRIN unused the cell has one n-well,
on VPWR, and its widest devices (0.65 um nfet, 1.00 um pfet) are those of sky130_fd_sc_hd__inv_1. The cell is
therefore single height. The kit cell is double height because its input inverter sits in a second n-well on
VPWRIN.

The ports follow the project's order with the kit's body pins (``A VGND VNB VPB VPWR VPWRIN X``). The kit cell
has no VNB pin, and its nfet bodies are on VGND. The chosen schematic is ``sleepshift__lsdn_1.cdl`` in the study
folder (``study/lsdn_1_sizing/``), in the form of the cells' schematics. Its sizes are listed below (W/L in um).

======  ==================================  =========
device  function                            W/L
======  ==================================  =========
XN1     input nfet, gate A                  0.42/0.15
XN2     input nfet, gate VPWR, source A     0.42/0.15
XP1     pair pfet on xb, gate xh            1.00/0.17
XP2     pair pfet on xh, gate xb            0.42/1.00
XN3     output nfet                         0.65/0.15
XP3     output pfet                         1.00/0.17
======  ==================================  =========

Every size is one that other cells of the library already use. The model screen passes on all four sizes
(section 7). The pfets of 1.00 um are drawn at L = 0.17 um, because the screen refuses the hvt pfet of
1.00/0.15 (at 100 C its tt on current lies above its ff on current).

2. Testbench
------------

Every figure of this document was printed on 2026-12-20 by ``python3 study/lsdn_1_sizing/lsdn_1_sizing.py
STEP``, run from the project root, where STEP is named beside the figure. The decks (``static.sp``,
``floor.sp``, ``delay.sp``, ``device.sp`` and ``stress.sp``) sit beside the script, and runs are written
under ``build/study/lsdn_1_sizing/``. Each run folder receives the PDK's ngspice start-up file through
``sleepshift.ngspice.prepare``, as sign-off does. The decks load the combined models
(``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``) with ``.option gmin=1e-15``, and at most two ngspice
processes run at once. The kit cell (sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1) and the driver
(sky130_fd_sc_hd__inv_1) are taken from the kit's schematic netlist
(``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice``) and run in the same deck as the
candidates. All figures are schematic-level.

The static bench gives each instance and state a separate VPWR source (which also feeds VPB), VPWRIN source and
A source, with VGND and VNB at 0 V. The VPWR figure is the current drawn from the VPWR source. The input-domain
figure is the magnitude of the VPWRIN current plus the magnitude of the A current. A sits at 0 V or at VPWRIN
with VPWRIN on. Both pair nodes are set by ``.nodeset`` to the state of the input (xb at VPWR and xh at 0 V with
A low, and the reverse with A high), and the script stops when xb is found on the wrong side of VPWR / 2 or more
than 10% of VPWR from its rail. The kit's a_714_58 and a_620_911 take the parts of xb and xh. The conditions are
listed below. ss -40 C is given for information.

=========  =======  ========  ==========  ===========
condition  process  VPWR (V)  VPWRIN (V)  temperature
=========  =======  ========  ==========  ===========
tt25       tt       1.40      1.80        25 C
tt100      tt       1.40      1.80        100 C
ss25       ss       1.28      1.60        25 C
ss100      ss       1.28      1.60        100 C
ssm40      ss       1.28      1.60        -40 C
=========  =======  ========  ==========  ===========

The study netlists give each source and drain a region 0.29 um long with the device's width (AD = AS = 0.29 W,
PD = PS = 2 (W + 0.29)) and share no region. The kit's schematic netlist carries no junction areas.

The output-floor bench drives A from sky130_fd_sc_hd__inv_1 on VPWRIN (1.60 V), whose input is an ideal source
of opposite sense with 0.1 ns edges, so that A rises at 5 ns and falls at 30 ns. X carries 5 fF, and the pair
starts in its A-low state. A step passes when X is below 10% of VPWR before the first edge, reaches 90% of VPWR
within 20 ns of the middle of the rising input edge and before the falling one, and reaches 10% of VPWR within
20 ns of the middle of the falling input edge. VPWR starts at 1.28 V and steps down by 10 mV (at most 60 steps)
until the first failing step, and the floor is the last passing step. The conditions are ss at -40 C and at
100 C. Step ``ideal`` runs the same bench with an ideal source on A in place of inv_1.

The delay bench runs at tt, 25 C, VPWR 1.40 V and VPWRIN 1.80 V, drives A from an ideal source with 0.1 ns
edges, loads X with 5 fF and reports the delay from 50% of A to 50% of X.

3. Calibration against the kit
------------------------------

The locked rows are 0.9 times the figures of the extracted kit cell. The kit's schematic netlist, run on the
static bench beside the candidates (step ``final``), reads the figures shown below beside those extracted
figures (pA, worst state).

=========  =====================  =========  =========  ====
condition  figure                 schematic  extracted  row
=========  =====================  =========  =========  ====
tt25       VPWR and VPB           0.581      0.511      0.46
tt100      VPWR and VPB           39.20      45.33      40.8
ss100      VPWR and VPB           11.18      17.22      15.5
tt100      input domain (VPWRIN)  7.17       8.9        5
=========  =====================  =========  =========  ====

The schematic reads 14% above the extraction at tt25 and 14% to 35% below it at 100 C, where the junctions that
the schematic netlist lacks leak most. The bench and the kit's extraction are therefore not on the same footing,
and section 5 compares lsdn_1 with the rows themselves as well as with the kit's schematic. With inv_1 as driver
the kit's schematic reaches an output floor of 1.04 V at ss -40 C and 0.74 V at ss 100 C. The issue gives 1.07 V
at -40 C for the extracted kit cell with an ideal source, and section 5 gives the floors of this bench with an
ideal source.

4. Circuit options and scan
---------------------------

Two circuits were run. The buffer is two inverters on VPWR, the first gated by A. The pair is the circuit of
section 1. A third option, the kit's input inverter on VPWRIN ahead of a pair, is represented by the kit cell
itself and draws 7.17 pA from VPWRIN at tt100 in schematic. It was not sized further because the pair needs no
VPWRIN at all. The scan (step ``scan``) varied the input devices, the pair and the output stage. Its results are
shown below (pA for currents, V for floors, in100 and inss are the input-domain figures at tt100 and ss100).

=======  =========  =========  =========  =========  ==========  =====  =====  =====  =====  ====  =====  =====
circuit  N1         N2         P1         P2         N3, P3      tt25   tt100  ss100  in100  inss  -40 C  100 C
=======  =========  =========  =========  =========  ==========  =====  =====  =====  =====  ====  =====  =====
kit                                                              0.581  39.20  11.18  7.17   0.69  1.04   0.74
buffer   0.42/0.15             0.42/0.15             0.42, 0.42  1.093  5.67   2.51   0      0     1.05   0.78
buffer   0.42/0.15             0.42/1.00             0.42, 0.42  0.344  5.67   2.29   0      0     1.16   0.95
buffer   0.65/0.15             1.00/0.15             0.65, 1.00  0.794  13.42  5.58   0      0     1.02   0.69
pair     0.42/0.15  0.42/0.15  0.42/0.15  0.42/0.15  0.42, 0.42  0.194  8.13   3.48   2.46   1.19  1.05   0.80
pair     0.65/0.15  0.65/0.15  0.42/0.15  0.42/0.15  0.42, 0.42  0.251  12.39  5.84   2.46   1.38  1.05   0.78
pair     0.65/0.15  0.65/0.15  0.42/0.30  0.42/0.30  0.42, 0.42  0.219  11.15  5.79   1.39   1.38  1.06   0.82
pair     0.65/0.15  0.65/0.15  0.42/1.00  0.42/1.00  0.42, 0.42  0.192  11.07  5.76   1.39   1.38  1.20   1.00
pair     0.65/0.15  0.65/0.15  0.75/0.15  0.75/0.15  0.42, 0.42  0.224  15.72  6.49   5.79   1.84  1.05   0.80
pair     0.65/0.15  0.65/0.15  1.00/0.15  1.00/0.15  0.42, 0.42  0.225  15.88  6.77   5.94   2.13  1.05   0.86
pair     0.65/0.15  0.65/0.15  0.42/0.15  0.42/0.15  0.42, 1.00  0.225  15.88  6.77   2.46   1.38  1.02   0.76
pair     0.65/0.15  0.65/0.15  0.75/0.15  0.75/0.15  0.42, 1.00  0.199  19.21  7.42   5.79   1.84  1.02   0.77
=======  =========  =========  =========  =========  ==========  =====  =====  =====  =====  ====  =====  =====

In the buffer rows N1 and P1 are the first inverter. The buffer of minimum size reads 1.093 pA at tt25 with A
high against 0.108 pA with A low. With A high its first pfet has 1.80 V on the gate and its drain at 0 V, and
the gate-induced drain leakage of that device exceeds the row of 0.46 pA. A first pfet of 0.42/1.00 brings the
buffer to 0.344 pA but raises its floor to 1.16 V at -40 C, 40 mV inside the row. The buffer was therefore
dropped. Every pair meets the three static rows with a wide margin. The pair of minimum size reads 0.194 pA at
tt25. The issue's figure of 0.085 pA was not reproduced as a VPWR current, and the nearest figure of this bench
is the 0.086 pA drawn out of A in the A-low state.

In the pair the floors are set by the rising edge of X, where XP3 must lift 5 fF near its threshold at -40 C.
Wider pair pfets leave the floor at -40 C unchanged, long pair pfets of 0.42/1.00 raise it to 1.20 V, and a
wider XP3 lowers it from 1.05 V to 1.02 V. The input-domain figure has two parts. With A low, XN2 is on and
passes the leakage of XP2 and of its drain junction into A (2.46 pA at tt100 with XP2 0.42/0.15). With A high,
the junction of XN2's source on A leaks into the substrate (1.03 pA for a 0.42 um device, 1.39 pA for 0.65 um).

The refinement (step ``refine``) held XN1, XP1 and XN3 at 0.42/0.15 and XP3 at 1.00/0.15 or 0.75/0.15, and
varied the lengths of XN2 and XP2. Its results are shown below in the units of the scan.

=========  =========  =====  =====  =====  =====  =====  =====  =====
N2         P2         XP3 W  tt25   tt100  ss100  in100  -40 C  100 C
=========  =========  =====  =====  =====  =====  =====  =====  =====
0.42/0.15  0.42/0.15  1.00   0.168  11.61  4.42   2.46   1.02   0.78
0.42/0.15  0.42/1.00  1.00   0.110  10.29  4.34   1.14   1.02   0.77
0.42/0.15  0.42/2.00  1.00   0.128  10.31  4.35   1.16   1.03   0.78
0.42/0.30  0.42/1.00  1.00   0.110  10.29  4.34   1.14   1.02   0.76
0.42/0.50  0.42/1.00  1.00   0.110  10.29  4.34   1.14   1.02   0.77
0.42/0.30  0.42/1.00  0.75   0.110  10.14  4.06   1.14   1.02   0.76
0.42/0.30  0.42/2.00  0.75   0.127  10.16  4.07   1.16   1.03   0.78
=========  =========  =====  =====  =====  =====  =====  =====  =====

A long XP2 halves the input-domain figure at tt100 without moving the floor, because XN2 and not XP2 lifts xh
on the rising edge of A. XP2 of 0.42/1.00 was taken. The length of XN2 changes nothing, because its leakage with
A high is that of the junction, and XN2 stays at 0.42/0.15.

The output stage and XP1 were last set at sizes that the model screen has passed in other cells (step
``output``). The results are shown below, with the delays of the delay bench (ps). XN1, XN2 and XP2 are at
their chosen sizes in every row.

=========  =========  =========  =====  =====  =====  =====  =====  =====  ==========  ==========
P1         N3         P3         tt25   tt100  ss100  in100  -40 C  100 C  rise delay  fall delay
=========  =========  =========  =====  =====  =====  =====  =====  =====  ==========  ==========
kit                                                                        308.5       190.0
0.42/0.15  0.65/0.15  1.00/0.15  0.167  10.96  5.67   1.14   1.02   0.76   155.0       341.3
0.42/0.15  0.65/0.15  1.00/0.17  0.167  10.96  5.67   1.14   1.02   0.76   173.7       347.0
1.00/0.17  0.65/0.15  1.00/0.17  0.109  11.24  6.42   1.14   1.02   0.72   177.8       244.7
1.00/0.17  0.42/0.15  1.00/0.17  0.076  7.09   4.16   1.14   1.01   0.72   169.8       257.7
=========  =========  =========  =====  =====  =====  =====  =====  =====  ==========  ==========

With XP1 of 0.42/0.15 the falling delay is 341 ps, because XP1 must lift xb with the gates of the output stage
on it. XP1 of 1.00/0.17 brings it to 245 ps for 0.3 pA more at tt100. The output stage keeps the widths of the
kit's inv_1 (XN3 0.65 um), which costs 4.1 pA at tt100 over XN3 of 0.42 um and gives X an nfet as strong as that
of the kit cell.

5. Figures of the chosen sizes
------------------------------

The committed schematic was run on the static and floor benches beside the kit's schematic (step ``final``).
The currents of each state are shown below (pA drawn from each source). A negative A current flows out of the
cell into the driver of A.

=========  =======  ======  ======  =========
condition  A level  VPWR    VPWRIN  A current
=========  =======  ======  ======  =========
tt25       low      0.076   0       -0.026
tt25       high     0.109   0       0.002
tt100      low      7.093   0       -1.136
tt100      high     11.242  0       1.028
ss25       low      0.015   0       -0.008
ss25       high     0.029   0       0.002
ss100      low      4.164   0       -1.118
ss100      high     6.424   0       1.026
ssm40      low      0.013   0       -0.007
ssm40      high     0.007   0       0.002
=========  =======  ======  ======  =========

The figures of the locked rows follow from that table and are shown below, with the margin left to the row and
the kit's schematic beside them.

======================  =========  ======  =======  ======  =====
row                     condition  lsdn_1  row      margin  kit
======================  =========  ======  =======  ======  =====
static                  tt25       0.109   0.46 pA  76%     0.581
static                  tt100      11.24   40.8 pA  72%     39.20
static (stretch)        tt100      11.24   22.6 pA  50%     39.20
static                  ss100      6.42    15.5 pA  59%     11.18
input domain            tt25       0.026   5 pA     99%     1.52
input domain            tt100      1.14    5 pA     77%     7.17
input domain            ss25       0.008   5 pA     100%    0.26
input domain            ss100      1.12    5 pA     78%     0.69
input domain (stretch)  tt100      1.14    1 pA     missed  7.17
vpwr_min                ss -40 C   1.02    1.20 V   0.18 V  1.04
vpwr_min                ss 100 C   0.72    1.20 V   0.48 V  0.74
vpwr_min (stretch)      ss -40 C   1.02    1.05 V   0.03 V  1.04
======================  =========  ======  =======  ======  =====

The project's static bench (``sleepshift.benches.static``) was run on the same study netlist with a cell
description written in the script (step ``bench``, run with ``build/venv/bin/python``). It prints the same worst
figures to four digits (0.1092, 11.2421 and 6.4242 pA for VPWR, 1.1362 and 1.1175 pA for the input domain at
tt100 and ss100), which checks the signs and the state settings of the study's bench.

Every locked row is met with more than the 10% that extraction added in release 1. The input-domain stretch of
1 pA is missed at tt100 (1.14 pA) and at ss100 (1.12 pA). Both states carry about 1 pA of junction leakage of
0.42 um by 0.29 um diffusions (XN2's source on A with A high, and XP2's drain on xh passed through XN2 with A
low), which the layout can reduce only by drawing those regions smaller. At the floor the failing edge is the
rise of X in both conditions (17.0 ns at 1.02 V and 20.5 ns at 1.01 V at -40 C, 17.8 ns at 0.72 V and 20.2 ns at
0.71 V at 100 C). The stretch floor of 1.05 V is met by 30 mV in schematic, which the capacitance of the
extraction may take.

With an ideal source on A in place of inv_1 (step ``ideal``) the floors are unchanged, 1.02 V at -40 C and
0.72 V at 100 C for lsdn_1 and 1.04 V and 0.74 V for the kit's schematic. The kit's extraction reaches 1.07 V at
-40 C with an ideal source, 30 mV above its schematic. If the extraction of lsdn_1 moves its floor by as much,
it will reach 1.05 V and meet the stretch floor with no margin.

The floor was also run at the sf and fs corners with the voltages of the ss corner and inv_1 as driver (step
``skew``), for information. lsdn_1 reaches 1.05 V at sf -40 C, 0.85 V at fs -40 C and 0.69 V at fs 100 C,
against 1.06 V, 0.84 V and 0.69 V for the kit's schematic. The highest floor of lsdn_1 over every corner run is
therefore 1.05 V at sf -40 C, which meets the row with 0.15 V of margin.

The delay from A to X into 5 fF at tt25 is 177.8 ps rising and 244.7 ps falling, against 308.5 ps and 190.0 ps
for the kit's schematic (step ``delay``).

6. Hand estimate of the static current
--------------------------------------

In the A-low state at tt100 the current from VPWR flows through the three devices that are off, XN1, XP2 and
XP3. The model screen gives their off currents at 1.80 V and 100 C, without junctions, as 3.08 pA, 0.69 pA and
1.84 pA, which add to 5.61 pA against the 7.09 pA of the bench. The rest is the drain junctions, which the
screen leaves out. Each off device was also simulated alone at the terminal voltages of the state with the
study's junction areas (step ``devices``), giving 3.21 pA, 1.14 pA and 2.74 pA, which add to 7.093 pA and match
the bench. A factor of 2 or a swapped state would show in both comparisons.

7. Device voltages and model screen
-----------------------------------

In steady state every terminal of the cell lies between 0 V and VPWRIN, and no device sees more than 1.80 V at
tt or 1.60 V at ss. XN1 has 1.80 V from gate to source with A high, and XN2 has 0.40 V from drain to source and
from drain to gate. The transient check (step ``stress``) runs at tt, 25 C, with VPWRIN at 1.80 V and A driven
by inv_1, first with VPWR at 1.40 V and then with VPWR ramped to 0 V over 1 us, after which A rises again. The
largest voltage across any two terminals of each device is shown below (V).

======  ======  ===============
device  row on  row ramped down
======  ======  ===============
XN1     1.901   1.800
XN2     1.901   2.091
XP1     1.567   1.400
XP2     1.567   1.400
XN3     1.556   1.400
XP3     1.567   1.400
======  ======  ===============

With the row on, the largest figure is the overshoot of A above VPWRIN by 0.10 V when inv_1 switches with a
0.1 ns input edge, which any gate driven by inv_1 sees. With the row ramped down, xh is left undriven once VPWR
falls below the threshold of XN2, and the falling n-well couples it to -0.28 V. When A then rises to 1.80 V,
XN2 has 2.09 V from drain to source, and xh recovers only slowly (to -0.26 V in 90 ns). The library runs the
kit's 1.8 V devices up to the ff supply of 1.95 V, and this case exceeds that level by 0.14 V. It lies outside
the locked corners, which keep VPWR on, and is a finding for the design review.

The model screen (step ``screen``, ``build/venv/bin/python -m sleepshift.screen`` on the study's CDL) passes on
all four sizes (nfet 0.42/0.15 and 0.65/0.15, hvt pfet 0.42/1.00 and 1.00/0.17). No device is narrower than
0.42 um, and no hvt pfet of 0.42 um lies in the window of L 0.34 um to 0.60 um.

8. Risks for the layout step
----------------------------

The floor and the stretch row of the input domain depend on the diffusions of A and xh. The source region of
XN2 is the only diffusion on A, and its junction sets about 1 pA of the input-domain figure at 100 C. The
stretch floor holds 30 mV in schematic, and the capacitance of xb and X in the extraction on the
``ngspice(hrhc)`` style may take it. The VPWRIN port has no device. The layout must keep it a pin with no
diffusion, and the LVS and the cut census must accept a port without devices. A is an input of the 1.8 V
domain in a 1.40 V row, and its poly and diffusion should stay over the n row, clear of the VPWR n-well.

9. What was not run
-------------------

The study ran no extracted netlist of lsdn_1 and no mismatch. The ff corner was not run, the static bench was
not run at sf or fs, and the floor was not run at sf 100 C. The static bench was run
with VPWRIN on only. The Liberty characterisation, the project's benches under ``signoff`` and the stress check on
the kit cell were not run. The issue's schematic figure of 0.085 pA
for the pair was not reproduced (section 4).
