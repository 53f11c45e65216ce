Sizing study of the double-drive clamp iso0p_2
==============================================

1. Design
---------

iso0p_2 gives X = A & !SLEEP with twice the output drive of iso0p_1. It keeps the circuit of iso0p_1. An
inverter on SLEEP makes sleep_b, a NAND2 of A and sleep_b drives the net nand, and an inverter on nand drives X.
The output inverter is drawn as two fingers in parallel (XMN3 and XMN4, XMP3 and XMP4). When SLEEP is high, the
series nfet XMN2 is off and XMP2 holds nand high. X is then held low, and a floating A draws no crowbar current.

The row of the specification at tt and 25 C is 2.7 pA (0.9 times lpflow_isobufsrc_2). With the sizes of iso0p_1
and a doubled output stage the cell reads 2.90 pA in this study, and the gate-induced drain leakage of the two
NAND pull-ups (0.42/0.30) with nand low accounts for 2.84 pA of it (section 4). The same leakage of XMP0 puts
the two states with SLEEP high at 2.78 pA and 2.79 pA. The three pull-ups that sit off with their drain low are
therefore lengthened to 0.65 um, and the output nfets are widened to 0.46 um so that the delay slope meets the
drive requirement.

The sizes of the committed schematic are listed below beside those of iso0p_1 (W/L in um).

======  ===========================  =========  =========
device  function                     iso0p_1    iso0p_2
======  ===========================  =========  =========
XMN0    sleep inverter, n            0.42/0.18  0.42/0.18
XMP0    sleep inverter, p            0.42/0.30  0.42/0.65
XMN1    NAND, gate A                 0.42/0.18  0.42/0.18
XMN2    NAND, gate sleep_b           0.42/0.18  0.42/0.18
XMP1    NAND pull-up, gate A         0.42/0.30  0.42/0.65
XMP2    NAND pull-up, gate sleep_b   0.42/0.30  0.42/0.65
XMN3    output nfet, first finger    0.42/0.15  0.46/0.15
XMN4    output nfet, second finger              0.46/0.15
XMP3    output pfet, first finger    1.00/0.17  1.00/0.17
XMP4    output pfet, second finger              1.00/0.17
======  ===========================  =========  =========

2. Testbench
------------

The static bench is that of the clamp sizing study. A and SLEEP are driven from ideal sources at 0 V or VDD in
all four states, VGND and VNB are tied to 0 V, and VPWR and VPB of each instance are fed from one source whose
current is the figure. The cell's figure is the largest value over the four states. The decks load the combined
models of the PDK (``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``), set ``.option gmin=1e-15`` and
run with the PDK's ngspice start-up file beside each deck, as sign-off does.

The conditions are listed below. The ff condition sets no limit and is given for information.

=========  =======  =======  ===========
condition  process  VDD (V)  temperature
=========  =======  =======  ===========
tt25       tt       1.80     25 C
tt100      tt       1.80     100 C
ss100      ss       1.60     100 C
ff100      ff       1.95     100 C
=========  =======  =======  ===========

The study netlists carry junction areas (AD, AS, PD, PS) as in the clamp sizing study. Each source or drain
region is 0.29 um long along the channel, and a region shared by two devices takes the wider device's width and
is split equally. The diffusion strips assumed are those of iso0p_1 with the second output finger added beside
the first, as listed below.

=====  ==================================================================
strip  order
=====  ==================================================================
n      sleep_b XMN0 VGND
n      nand XMN1 mid XMN2 VGND XMN3 X XMN4 VGND
p      sleep_b XMP0 VPWR XMP2 nand XMP1 VPWR XMP3 X XMP4 VPWR
=====  ==================================================================

The kit cell lpflow_isobufsrc_2 is simulated in the same runs twice. Its schematic netlist is read from the
kit's ``libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`` and has no junction areas. Its extracted netlist
is written by ``signoff extract`` and carries the junctions of the kit's layout. The limits were derived from
the extracted netlist, which is therefore the comparison for the limits. The schematic netlist is compared with
the study's cell without junction areas (``iso0p_2_bare``).

The delay bench holds SLEEP low and drives A with a straight ramp of 0.1 ns from 20% to 80%, at tt, 1.80 V and
25 C. X is loaded by a capacitor at each of the seven loads of the Liberty grid (0.5 fF to 130 fF), and the
delay is taken from 50% of A to 50% of X. The slope at the largest load is the difference of the delays at 130
fF and 75 fF divided by 55 fF, and the drive requirement is met when the slope of iso0p_2 is at most 0.55 times
that of iso0p_1 on both edges.

Unless a section names another command, the figures of this document were printed on 2026-12-20 by
``build/venv/bin/python study/iso0p_2_sizing/iso0p_2_sizing.py STEP``, run from the project root, where STEP is
named beside the figure. The decks (``static.sp``, ``delay.sp`` and ``device.sp``) and the benches
(``bench.py``) sit beside the script and also serve the iso0n_1 study. Runs are written under
``build/study/iso0p_2_sizing/``, at most three ngspice processes at once. All figures of iso0p_2 and iso0p_1 are
schematic-level.

3. Calibration against the kit
------------------------------

The extracted kit cell reads the figures from which the limits were derived, as shown below (step ``final``,
pA).

=========  =========  ==========  =====
condition  this run   kit figure  limit
=========  =========  ==========  =====
tt25       3.04       3.05        2.7
tt100      40.46      40.46       36.4
ss100      14.75      14.75       13.3
=========  =========  ==========  =====

4. Leakage of an off hvt pfet with its drain low
------------------------------------------------

An hvt pfet of 0.42 um with its gate, source and body at VDD and its drain at 0 V was simulated at each length
(step ``device``). The current from VDD is shown below (pA), with a drain region of 0.29 um. Lengths from 0.40
um to 0.60 um lie in the broken model bin and are not simulated.

======  ======  ======  ======  ======
L (um)  tt25    tt100   ss100   ff100
======  ======  ======  ======  ======
0.15    2.253   4.940   1.772   47.78
0.18    1.802   3.479   1.659   11.74
0.30    1.418   2.582   1.498   4.51
0.32    1.296   2.449   1.472   4.20
0.61    0.637   1.752   1.261   2.71
0.65    0.643   1.757   1.260   2.74
0.80    0.660   1.771   1.258   2.82
1.00    0.675   1.784   1.261   2.89
======  ======  ======  ======  ======

At the long lengths this current grows only about threefold from 25 C to 100 C at tt, against a hundredfold or
more for channel leakage (clamp sizing study, section 4), which marks it as gate-induced drain leakage. At tt
and 25 C it is more than halved from 0.30 um to 0.61 um, and beyond 0.61 um it rises slowly with L.

5. Search over the pull-up lengths
----------------------------------

The lengths of XMP0 and of XMP1 and XMP2 together were stepped over 0.30, 0.32, 0.65, 0.70, 0.80 and 1.00 um
with the other sizes of iso0p_1 and two output fingers of iso0p_1 (step ``search``). Part of that grid is shown
below (worst state, pA).

=====  ===========  =====  =====  =====  ===========
XMP0   XMP1, XMP2   tt25   tt100  ss100  worst share
=====  ===========  =====  =====  =====  ===========
0.30   0.30         2.90   11.94  4.55   1.076
0.30   0.65         2.79   10.29  4.55   1.033
0.32   0.32         2.67   11.67  4.52   0.988
0.65   0.32         2.66   11.67  4.31   0.985
0.65   0.65         2.01   10.28  4.31   0.746
0.80   0.80         2.03   10.31  4.31   0.752
1.00   1.00         2.05   10.34  4.31   0.758
=====  ===========  =====  =====  =====  ===========

The tt25 row is met with margin only when all three pull-ups leave the short bins. At 0.65 um the worst state is
at 0.75 times the limit, and longer devices only add leakage and delay.

6. Output stage
---------------

With the output nfets of iso0p_1 (0.42/0.15) the rising slope is 0.500 times that of iso0p_1, but the falling
slope is 0.529 times, which leaves 4% against 0.55. The slow rise of nand through the long pull-ups into the
doubled gate load is the reason. The width of both output nfets was stepped as shown below (step ``output``,
slope ratios to iso0p_1, fall delay at 0.5 fF in ps, worst states in pA).

=========  ==========  ==========  =====  =====  =====  =====
XMN3/XMN4  rise ratio  fall ratio  fall   tt25   tt100  ss100
=========  ==========  ==========  =====  =====  =====  =====
0.42/0.15  0.500       0.529       427.2  2.01   10.29  4.31
0.46/0.15  0.501       0.490       430.2  2.01   12.48  4.31
0.50/0.15  0.501       0.459       434.1  2.01   14.45  4.31
0.54/0.15  0.501       0.434       438.5  2.01   16.12  5.57
=========  ==========  ==========  =====  =====  =====  =====

0.46 um was chosen. It leaves 9% of margin on the rising edge and 11% on the falling edge and keeps tt100 under
the stretch figure of 20.2 pA with 38% margin. The project's contact budget (``sleepshift.contacts.budget``,
step ``budget``) allows each terminal of an output nfet of 0.46/0.15 198.8 ohm, 3% of its on resistance of 6627
ohm. A terminal of that width holds one ndc cut of 185.0 ohm. One cut column therefore meets the budget with 7%
to spare. The 0.54 um nfet of release 1 needed a second column (clamp sizing study, section 10). The generator
itself was not run on this cell.

7. Static current of the chosen sizes
-------------------------------------

The committed schematic and the kit cell were simulated in every state in the same run (step ``final``). The
states are written as A SLEEP, and the figures are shown below (pA).

=======================  =========  =====  =====  =====  =====  =====  =====
netlist                  condition  00     01     10     11     worst  limit
=======================  =========  =====  =====  =====  =====  =====  =====
iso0p_2                  tt25       1.37   2.01   1.38   2.01   2.01   2.7
iso0p_2                  tt100      7.25   7.36   12.48  8.21   12.48  36.4
iso0p_2                  ss100      3.39   3.57   3.40   4.31   4.31   13.3
iso0p_2                  ff100      33.44  28.57  53.99  31.46  53.99
isobufsrc_2, extracted   tt25       3.04   3.04   2.71   2.40   3.04
isobufsrc_2, extracted   tt100      18.94  11.28  40.46  18.52  40.46
isobufsrc_2, extracted   ss100      3.01   2.84   14.75  7.07   14.75
isobufsrc_2, extracted   ff100      406.5  54.26  203.6  282.5  406.5
iso0p_2_bare             tt25       1.41   2.05   1.43   2.07   2.07
iso0p_2_bare             tt100      4.59   4.44   10.08  4.75   10.08
iso0p_2_bare             ss100      0.73   0.79   1.00   0.84   1.00
isobufsrc_2, schematic   tt25       3.07   3.07   2.76   2.46   3.07
isobufsrc_2, schematic   tt100      17.41  7.73   37.70  13.02  37.70
isobufsrc_2, schematic   ss100      1.49   0.86   11.99  1.51   11.99
=======================  =========  =====  =====  =====  =====  =====  =====

iso0p_2 is at 0.74, 0.34 and 0.32 times its limits at tt25, tt100 and ss100, and meets the stretch figure of
20.2 pA at tt100. With the margin of up to about 10% by which the extracted release-1 cells read above their
schematics, tt25 would reach about 2.2 pA against 2.7 pA. The worst tt25 states are those with SLEEP high, where
XMP0 and both output pfets sit off with their drains low. Without junction areas the cell reads 0.67, 0.27 and
0.08 times the kit's schematic netlist at tt25, tt100 and ss100.

8. Delay
--------

The delay from A to X at each load is shown below (step ``delay``, ps).

==================  =====  =====  =====  =====  =====  =====  ======  ============
cell, edge          0.5    2      6      15     35     75     130 fF  slope ps/fF
==================  =====  =====  =====  =====  =====  =====  ======  ============
iso0p_1, rise       97.9   113.0  146.8  218.2  374.9  687.5  1117.2  7.811
iso0p_1, fall       175.2  190.3  219.5  271.6  376.3  581.9  863.9   5.128
iso0p_2, rise       121.7  132.3  153.7  193.0  273.0  429.9  645.0   3.910
iso0p_2, fall       430.3  448.7  481.6  529.5  603.6  718.4  856.5   2.512
isobufsrc_2, rise   93.5   106.2  138.2  208.3  361.5  665.3  1081.8  7.573
isobufsrc_2, fall   151.4  159.4  174.5  197.8  237.0  304.7  393.7   1.619
==================  =====  =====  =====  =====  =====  =====  ======  ============

The slope of iso0p_2 is 0.501 times that of iso0p_1 on the rising edge and 0.490 times on the falling edge, so
the drive requirement of 0.55 is met in schematic simulation. The price is the falling delay at light load, 430
ps against 175 ps for iso0p_1 and 151 ps for the kit cell, because nand rises through a pull-up of 0.42/0.65
into two output fingers. The kit's isobufsrc_2 rises through two series pfets and has about the rising slope of
iso0p_1.

The slopes were checked by hand. An output device that discharges the load at its saturation current Idsat moves
X to 50% in C (VDD / 2) / Idsat, so the slope is VDD / (2 Idsat). The model screen gives Idsat at tt and 25 C as
185.4 uA for the nfet 0.42/0.15, 203.7 uA for 0.46/0.15 and 123.7 uA for the hvt pfet 1.00/0.17. The comparison
is shown below (ps/fF).

================  ====  =========  ==========
edge              hand  simulated  difference
================  ====  =========  ==========
iso0p_1, fall     4.86  5.128      +5.6%
iso0p_1, rise     7.28  7.811      +7.3%
iso0p_2, fall     2.21  2.512      +13.7%
iso0p_2, rise     3.64  3.910      +7.4%
================  ====  =========  ==========

The hand ratios are 0.455 on the falling edge and 0.500 on the rising edge, against 0.490 and 0.501 simulated.
The larger excess of the falling edge of iso0p_2 is the slow nand edge that section 6 describes.

The delay from SLEEP to X with A high was run on the same bench, with SLEEP ramped in place of A (step
``sleep``, ps). X falls when SLEEP rises and rises when SLEEP falls.

==================  =====  =====  =====  =====  =====  =====  ======  ============
cell, X edge        0.5    2      6      15     35     75     130 fF  slope ps/fF
==================  =====  =====  =====  =====  =====  =====  ======  ============
iso0p_1, rise       219.5  234.9  268.9  340.4  497.0  809.6  1239.2  7.811
iso0p_1, fall       217.1  232.6  262.5  315.3  420.6  626.6  909.1   5.136
iso0p_2, rise       435.8  447.2  469.5  509.4  589.8  746.9  962.0   3.911
iso0p_2, fall       517.9  538.1  573.2  622.9  698.3  814.2  953.1   2.526
isobufsrc_2, rise   77.3   91.0   122.6  191.9  344.7  648.6  1065.2  7.576
isobufsrc_2, fall   32.9   39.0   51.6   71.9   105.2  169.8  258.2   1.608
==================  =====  =====  =====  =====  =====  =====  ======  ============

The SLEEP arcs of iso0p_2 are two to two and a half times as slow as those of iso0p_1 at light load, because
sleep_b rises through XMP0 and nand rises through XMP2, both of 0.42/0.65. The kit cell gates its output
directly with SLEEP and is six to sixteen times faster on these arcs at light load. The slopes at the largest
load follow the output stage, as on the A arc.

9. Model screen and the project's static bench
----------------------------------------------

``build/venv/bin/python -m sleepshift.screen --jobs 3 --out build/screen_records`` was run on 2026-12-20 over
every CDL file of ``cells/``, including this cell. It passed on all 11 sizes, among them the two new sizes, hvt
pfet 0.42/0.65 and nfet 0.46/0.15. At 0.65 um the hvt pfet keeps its on current in the order ss < tt < ff at all
three temperatures (11.9, 14.5 and 17.4 uA at 25 C). ``build/venv/bin/python -m pytest -q
tests/test_model_screen.py tests/test_cdl.py`` passed on the same day with both new schematics in ``cells/`` (59
tests).

The project's static bench (``sleepshift.benches.static``) was run on the study netlist of iso0p_2 with the
states of its cell record (step ``bench``). It printed 2.014, 12.480, 4.310 and 53.990 pA at tt25, tt100, ss100
and ff100, the worst states of section 7 to within 0.01%. That run shares the models and netlist of the study,
so it checks the study's deck and the record's states, not the models.

10. Floating input
------------------

The project's floating bench (``sleepshift.benches.floating``) was run on the study netlist with SLEEP high and
A swept from 0 V to VPWR and back in both directions (step ``floating``). Its figures are shown below.

=========  ===============  ===========  ==============
condition  current (pA)     at A (V)     X error (V)
=========  ===============  ===========  ==============
tt, -40 C  2.010            1.799        below 0.00001
tt, 25 C   2.016            1.799        below 0.00001
tt, 100 C  8.208            1.799        below 0.00001
ss, -40 C  0.288            1.599        below 0.00001
ss, 25 C   0.290            1.599        below 0.00001
ss, 100 C  4.311            1.599        below 0.00001
=========  ===============  ===========  ==============

The largest current is drawn with A at the rail, not between the rails, and equals the static figure of that
state. A floating A therefore draws no crowbar current. The rows allow 36.4 pA and 0.05 V.

11. What was not run
--------------------

No layout of iso0p_2 exists yet. No extracted figure, rcheck or cut census was therefore run, and the floating
bench ran on the schematic only. The delay bench ran at tt only, and on the SLEEP arcs with A high only. The
study did not model the nwell junction or the real diffusion lengths of a layout. The figures of the extracted
cell will come from the static and floating benches of sign-off once the cell is drawn.
