Sizing study of the active-low clamp iso0n_1
============================================

1. Design
---------

iso0n_1 gives X = A & SLEEP_B, with the enable SLEEP_B active low. It is iso0p_1 without the sleep inverter. A
NAND2 of A and SLEEP_B drives the net nand, and an inverter on nand drives X. When SLEEP_B is low, the series
nfet XMN2 is off and XMP2 holds nand high. X is then held low, and a floating A draws no crowbar current. The
device names and internal nets are those of iso0p_1, and the port order is ``A SLEEP_B VGND VNB VPB VPWR X``.

The sizes of the committed schematic are listed below (W/L in um). They are the sizes of the same devices in
iso0p_1.

======  ===========================  =========
device  function                     W/L
======  ===========================  =========
XMN1    NAND, gate A                 0.42/0.18
XMN2    NAND, gate SLEEP_B           0.42/0.18
XMP1    NAND pull-up, gate A         0.42/0.30
XMP2    NAND pull-up, gate SLEEP_B   0.42/0.30
XMN3    output nfet                  0.42/0.15
XMP3    output pfet                  1.00/0.17
======  ===========================  =========

2. Testbench
------------

The benches, decks, conditions and junction model are those of the iso0p_2 sizing study (section 2 of that
document), with SLEEP_B in place of SLEEP and SLEEP_B held high in the delay bench. The diffusion strips assumed
are those of iso0p_1 without the sleep inverter, as listed below.

=====  ==========================================
strip  order
=====  ==========================================
n      nand XMN1 mid XMN2 VGND XMN3 X
p      VPWR XMP2 nand XMP1 VPWR XMP3 X
=====  ==========================================

The kit cell lpflow_inputiso0n_1 is simulated in the same runs, from its schematic netlist in the kit (no
junction areas) and from its netlist as written by ``signoff extract``.

Unless a section names another command, the figures of this document were printed on 2026-12-20 by
``build/venv/bin/python study/iso0n_1_sizing/iso0n_1_sizing.py STEP``, run from the project root, where STEP is
named beside the figure. The script uses the benches and decks of ``study/iso0p_2_sizing/``. Runs are written
under ``build/study/iso0n_1_sizing/``. All figures of iso0n_1 are schematic-level.

3. Search
---------

The lengths of the two NAND nfets (0.15 um or 0.18 um) and of the two NAND pull-ups (0.30 um or 0.65 um) were
stepped with the output stage of iso0p_1, using only lengths that the committed schematics already hold (step
``search``). Part of that grid is shown below (worst state, pA).

==========  ==========  =====  =====  =====  ===========
XMN1, XMN2  XMP1, XMP2  tt25   tt100  ss100  worst share
==========  ==========  =====  =====  =====  ===========
0.15, 0.15  0.30, 0.30  2.87   7.73   3.89   0.707
0.18, 0.18  0.30, 0.30  2.87   7.68   3.86   0.703
0.18, 0.18  0.30, 0.65  2.09   6.86   3.86   0.703
0.18, 0.18  0.65, 0.65  1.32   6.03   3.86   0.703
==========  ==========  =====  =====  =====  ===========

The binding condition is ss100 in all variants, and the NAND lengths do not move it. Pull-ups of 0.42/0.65 halve
the tt25 figure but add 133 ps to the falling delay at 0.5 fF (section 5). The committed schematic therefore
keeps the pull-ups of iso0p_1.

4. Static current of the chosen sizes
-------------------------------------

The committed schematic and the kit cell were simulated in every state in the same run (step ``final``). The
states are written as A SLEEP_B, and the figures are shown below (pA).

===========================  =========  =====  =====  =====  =====  =====  =====
netlist                      condition  00     01     10     11     worst  limit
===========================  =========  =====  =====  =====  =====  =====  =====
iso0n_1                      tt25       0.69   0.69   0.69   2.87   2.87   4.2
iso0n_1                      tt100      4.88   5.06   5.72   7.68   7.68   16.3
iso0n_1                      ss100      3.12   3.13   3.86   2.54   3.86   5.5
iso0n_1                      ff100      15.33  18.15  18.22  34.11  34.11
inputiso0n_1, extracted      tt25       1.51   1.54   1.53   4.62   4.62
inputiso0n_1, extracted      tt100      11.08  13.39  13.39  18.06  18.06
inputiso0n_1, extracted      ss100      3.93   3.95   4.62   6.09   6.09
inputiso0n_1, extracted      ff100      195.4  218.5  213.5  133.8  218.5
iso0n_1_bare                 tt25       0.71   0.71   0.73   2.90   2.90
iso0n_1_bare                 tt100      1.94   2.30   2.24   6.04   6.04
iso0n_1_bare                 ss100      0.33   0.37   0.38   0.90   0.90
inputiso0n_1, schematic      tt25       1.54   1.56   1.57   4.65   4.65
inputiso0n_1, schematic      tt100      7.52   10.24  9.59   16.15  16.15
inputiso0n_1, schematic      ss100      0.73   0.80   0.80   4.17   4.17
===========================  =========  =====  =====  =====  =====  =====  =====

The extracted kit cell reproduces the figures from which the limits were derived (4.62, 18.06 and 6.09 pA).
iso0n_1 is at 0.68, 0.47 and 0.70 times its limits at tt25, tt100 and ss100, and meets the stretch figure of 9.0
pA at tt100 with 15% margin. With the margin of up to about 10% by which the extracted release-1 cells read
above their schematics, all rows keep margin. Without junction areas the cell reads 0.62, 0.37 and 0.22 times
the kit's schematic netlist. The worst state at ss100 is A high with SLEEP_B low, where nand is held high and X
low.

5. Delay
--------

The delay from A to X at each load is shown below (step ``delay``, ps). The row ``iso0n_1_long`` has NAND
pull-ups of 0.42/0.65.

====================  =====  =====  =====  =====  =====  =====  ======  ============
cell, edge            0.5    2      6      15     35     75     130 fF  slope ps/fF
====================  =====  =====  =====  =====  =====  =====  ======  ============
iso0n_1, rise         98.0   113.0  146.8  218.2  374.9  687.5  1117.2  7.812
iso0n_1, fall         175.2  190.3  219.5  271.6  376.3  581.9  863.9   5.128
iso0n_1_long, rise    103.0  118.1  151.9  223.3  380.0  692.6  1122.2  7.811
iso0n_1_long, fall    307.7  329.1  367.7  431.4  546.1  755.4  1037.8  5.134
inputiso0n_1, rise    82.3   96.9   128.7  196.1  344.1  638.9  1043.8  7.361
inputiso0n_1, fall    114.1  124.8  143.9  176.8  242.5  371.2  547.8   3.211
====================  =====  =====  =====  =====  =====  =====  ======  ============

iso0n_1 has the A to X delays of iso0p_1 to within 0.1 ps. Its falling slope is 1.6 times that of the kit cell,
because its output nfet is 0.42 um wide against the kit's 0.65 um, as in iso0p_1.

The delay from SLEEP_B to X with A high was run on the same bench, with the enable ramped in place of A (step
``sleep``, ps). X of iso0n_1 and of the kit cell rises with SLEEP_B, and X of iso0p_1, shown for comparison,
falls when SLEEP rises.

====================  =====  =====  =====  =====  =====  =====  ======  ============
cell, X edge          0.5    2      6      15     35     75     130 fF  slope ps/fF
====================  =====  =====  =====  =====  =====  =====  ======  ============
iso0n_1, rise         99.7   114.8  148.6  219.9  376.6  689.1  1118.7  7.811
iso0n_1, fall         206.6  222.1  251.9  304.7  410.0  615.9  898.2   5.132
iso0n_1_long, rise    104.5  119.6  153.4  224.9  381.5  694.0  1123.5  7.810
iso0n_1_long, fall    376.9  399.7  439.7  504.5  620.4  830.5  1113.4  5.143
iso0p_1, rise         219.5  234.9  268.9  340.4  497.0  809.6  1239.2  7.811
iso0p_1, fall         217.1  232.6  262.5  315.3  420.6  626.6  909.1   5.136
inputiso0n_1, rise    82.1   96.7   128.5  196.0  343.9  638.6  1043.4  7.361
inputiso0n_1, fall    128.1  139.1  158.5  191.7  257.7  386.6  563.3   3.213
====================  =====  =====  =====  =====  =====  =====  ======  ============

Without the sleep inverter, the release of isolation (X rising) is 120 ps faster than in iso0p_1 at light load.

6. Model screen and the project's static bench
----------------------------------------------

iso0n_1 adds no new size. The model screen over every CDL file of ``cells/`` passed on 2026-12-20 (iso0p_2
sizing study, section 9).

The project's static bench (``sleepshift.benches.static``) was run on the study netlist of iso0n_1 with the
states of its cell record (step ``bench``). It printed 2.868, 7.681, 3.864 and 34.115 pA at tt25, tt100, ss100
and ff100, the worst states of section 4 to within 0.01%.

7. Floating input
-----------------

The project's floating bench (``sleepshift.benches.floating``) drives its enable to VPWR. For this study its
enable source was set to 0 V in the bench's copy lines, so that SLEEP_B is asserted, and the bench was run on
the study netlist with A swept from 0 V to VPWR and back in both directions (step ``floating``). Its figures are
shown below.

=========  ===============  ===========  ==============
condition  current (pA)     at A (V)     X error (V)
=========  ===============  ===========  ==============
tt, -40 C  0.686            1.799        below 0.00001
tt, 25 C   0.691            1.799        below 0.00001
tt, 100 C  5.722            1.799        below 0.00001
ss, -40 C  0.072            1.599        below 0.00001
ss, 25 C   0.074            1.599        below 0.00001
ss, 100 C  3.864            1.599        below 0.00001
=========  ===============  ===========  ==============

The largest current is drawn with A at the rail and equals the static figure of that state. The rows allow 16.3
pA and 0.05 V. The bench itself must learn the enable and its sense from the cell record before it can run
iso0n_1 in sign-off.

8. What was not run
-------------------

No layout of iso0n_1 exists yet. No extracted figure, rcheck or cut census was therefore run, and the floating
bench ran on the schematic only. The delay bench ran at tt only, and on the SLEEP_B arcs with A high only. The
study did not model the nwell junction or the real diffusion lengths of a layout.
