==================================
Contact and terminal resistance
==================================

1. Design
=========

Contacts in SKY130 are costly, so the generator chooses the cuts of every terminal and proves what it drew.
Each source and drain gets a full column of diffusion contacts.
The contacts of a source or drain may add at most 3% of the device's effective on resistance, 0.75 VDD / Idsat at tt and 25 C in the nominal extraction style, where Idsat is the model screen's on current at a gate-source and drain-source voltage of 1.8 V in magnitude.
Where one column misses that budget a second column is added, and where two miss it the generator stops with an error that names the device.
In both clamps every contact takes one column; the 0.54 um output nfets of the first sizing took two.

The values of each contact per cut and of each layer per square are parsed from the extract section of the installed Magic tech file, for the styles ngspice(), ngspice(hrhc) and ngspice(lrlc) (``sleepshift/contacts/techfile.py``).
The parsed nominal mcon value gives 9.3 ohm for one cut and 1.03 ohm for a 3 by 3 array, the figures of "Contact resistance in SkyWater layouts".

2. Terminal plan
================

The generator writes ``build/gds/<cell>.plan.json`` beside each GDS.
It lists every device terminal with its cuts (type, count, columns and positions), its diffusion (gate edge, W and the slot's height), its li1 strip, the port, rail or drains it reaches and its share of the on resistance in each style, together with the li1, mcon and met1 shapes of every net and the pins.
A run of li1 from a terminal's cuts to its pin longer than 2 um is an error, so longer runs are drawn on met1.

3. Calculator
=============

The calculator (``sleepshift/contacts/calc.py``) builds a resistor network of each net from the plan and solves it.
A source or drain terminal is a node at the middle of its gate edge, as in Magic.
Each column of cuts is one contact region at the column's centre, because Magic merges cuts at the rule pitch into one region.
The diffusion joins each region to the terminal across the gap to the gate edge, through the slot's full height except one poly.4 step beside a narrower gate, and along W, as a ladder step, where the column sits off the middle of the gate edge.
Where a terminal has two columns, only the nearer column is joined to the gate edge in this way.
The farther column is joined to the nearer one through the slot's full height across the column pitch, because the current to the farther column must cross the diffusion between the gate edge and the nearer column, which both columns share.
``test_two_columns_by_hand`` in ``tests/test_rcheck.py`` checks this against a hand calculation for one two-column source.
li1, mcon and met1 carry the current along each rectangle's long axis to the port or rail, taken as the whole pin shape, or to the other drains of an internal net.
Where two rectangles of one layer overlap, the middle and both ends of the overlap are nodes of both.
Each rectangle is wired as a chain along its centre line.
Of the nodes at one place along the axis, the one nearest the centre line is the link of the chain, and the others hang off it across the width.
A li1 strip that lands on a rail across its width therefore joins the rail at the middle of the overlap, over the rail mcon under the strip, and the ends of the overlap carry part of the current into the rail on either side.
``test_strip_lands_on_the_rail_at_the_overlap_by_hand`` in ``tests/test_rcheck.py`` checks this against a hand calculation of a strip on a rail with two mcons, one of them under the strip.
A gate terminal is a node at the channel's centre, joined through poly to its poly contact.
An array's share of a terminal is the terminal's resistance less the same with that contact type at zero.

4. Checker
==========

The checker (``sleepshift/contacts/measured.py``) extracts each cell with Magic in the three styles (``extract unique``, ``extract do resistance``, ``extract all``, ``extresist all``), once as drawn and once for each contact type with that type's resistance set to zero in a copy of the tech file.
Magic writes no contact as a resistor of its own, so an array's share is read as the difference between the two extractions, in the same way as the calculator takes it.
Plan terminals are tied to Magic's terminal nodes by device size and position, and sources and drains by the side of the gate edge, because Magic's source and drain labels are arbitrary.
A plan terminal without a Magic node, a Magic device without a plan device, or a net that Magic did not extract is a failure.
The bench ``rcheck_CELL`` (``python3 -m sleepshift.benches.rcheck CELL``) prints ``tol_ratio``, the worst error over the larger of 20% and 2 ohm, ``tight_ratio`` with 10% and 1 ohm, and the worst element.

The checker also takes a census of the cuts (``sleepshift/contacts/census.py``).
Every licon cut of the terminals and diodes of the plan and every mcon and via shape of its nets must be drawn in the GDS as a rectangle of the same size at the same place, and every licon, mcon and via rectangle of the GDS must be one of them.
Coordinates are compared in whole nanometres with no tolerance.
The bench prints each cut that is missing, extra or drawn twice, and their number as ``cut_errors``.
A plan entry that cannot be read, a coordinate off the 1 nm grid, a cut that is not a rectangle, or a GDS without a cut layer that the plan lists stops the bench with an error instead of giving a count.
The plan lists the licon cut of the antenna diode of the shifters under ``diodes``, since the diode has no terminal.

5. Probe cases
==============

A single hvt pfet 1.0/0.15 whose drain keeps three, two or one of its licon cuts was drawn and extracted (``tests/cases/rprobe/draw_probes.py`` and ``probe_network.py``).
Magic's drain resistance to a li1 pin above the cuts is shown below (ohm).

===================  ======  ======  ======
drain cuts           nom     hrhc    lrlc
===================  ======  ======  ======
3                    230.3   322.2   144.6
2, centre pair       357.6   496.5   227.2
2, end pair          422.8   573.0   282.0
1, at the centre     613.7   873.4   369.1
1, at an end         852.0   1154.5  569.3
===================  ======  ======  ======

With the pdc resistance set to zero the differences are 197.9, 292.6, 292.6, 585.0 and 585.0 ohm, the per-cut value over the count.
The position of a single cut moves the terminal by 238 ohm, which the calculator's ladder step along W models.
The calculator was not run on the probe layouts, which have no plan.

6. Results
==========

The results below were made on 2026-12-20 by ``make cells`` followed by ``build/venv/bin/python -m sleepshift.benches.rcheck CELL`` for each cell, with the junction rule of section 3.

=============  =========  ===========  ==========  ====================================================================================
cell           tol_ratio  tight_ratio  cut_errors  worst element
=============  =========  ===========  ==========  ====================================================================================
iso0p_1        0.41       0.81         0           XMP3 drain, ngspice(lrlc): 144.4 ohm planned, 157.2 ohm extracted
iso1p_1        0.86       1.73         0           XMP2 drain, ngspice(lrlc): 144.4 ohm planned, 174.6 ohm extracted
lsup_1         0.47       0.95         0           XN2 gate, ngspice(lrlc): 224.4 ohm planned, 205.0 ohm extracted
lsupiso0_1     0.58       1.17         0           ndc share of the source of XNI, ngspice(lrlc): 47.5 ohm planned, 53.8 ohm extracted
=============  =========  ===========  ==========  ====================================================================================

Every cell meets its limit of 1.0 on ``tol_ratio`` and of 0 on ``cut_errors``.
iso1p_1 and lsupiso0_1 miss the stretch limit of 1.0 on ``tight_ratio``, on the elements named in the table.
The calculator of the previous revision, which joined the strip to the rail at the end of the overlap that sorted last, gave ``tol_ratio`` 1.25, 1.17, 1.34 and 1.34 and ``tight_ratio`` 2.50, 2.34, 2.68 and 2.68 for the four cells with the same bench on the same build, each on the rail mcon share of a source.
The rail mcon share of the source of XMN1 in iso1p_1 in ngspice(hrhc) went from 11.5 ohm to 14.8 ohm against Magic's 15.0 ohm, and the source of XN2 in lsup_1 in ngspice(lrlc) went from 0.30 to 0.13 of its tolerance.
Of the elements that the bench prints, the largest rise is the gate of XP3 in lsup_1 in ngspice(lrlc), from 0.28 to 0.37 of its tolerance (347.6 ohm planned, 375.6 ohm extracted).

Four cut faults of a random draw on copies of the built GDS are kept as cases in ``tests/test_census.py``, which removes each cut from a copy of the generated GDS and runs the bench on it.
The figures below come from ``build/venv/bin/python -m pytest -s tests/test_census.py``.

=======================================================  ==========  =========  ==========
cut removed                                              cell        tol_ratio  cut_errors
=======================================================  ==========  =========  ==========
licon of the drain of XMP2 at x 1.895 um, y 1.560 um     iso1p_1     1.99       1
VGND rail mcon at x 0.605 um, y -0.085 um                iso0p_1     0.41       1
VGND rail mcon at x 1.985 um, y -0.085 um                iso0p_1     0.63       1
top VGND rail mcon at x 2.445 um, y 5.355 um             lsup_1      0.47       1
=======================================================  ==========  =========  ==========

Only the first case is caught by ``tol_ratio``, and the census catches all four.
The coordinates are the lower left corners of the 0.17 um cuts.

7. Up-shifter lsup_1
====================

lsup_1 is a double-height cell, so its plan holds the terminals of both halves, the upper half mirrored about the VPWR rail.
The gates of XN3 and XP3 in the lower half reach their poly contact through the middle, and the plan lists the poly of that gate net, which the calculator wires like li1.
VPWRIN reaches its met2 pin through a via, and the plan holds the via and met2 shapes of that net.
The two VGND rails are not joined inside the cell, and ``extract unique`` gives them two names, which the checker takes as two pieces of one port.
The antenna diode XD1 is read from Magic's network and from the extracted netlist by its model, with its area and perimeter, and is paired with the schematic's diode, but it has no terminal in the plan.
In the extracted netlist a device of any other model fails, and in Magic's network any other device line without W and L fails.

The figures below were made on 2026-12-20 by ``make cells`` followed by ``build/venv/bin/python -m sleepshift.benches.rcheck sleepshift__lsup_1``.
The fault figures come from ``build/venv/bin/python -m pytest -s tests/test_faults_lsup.py`` on the same day, which plants each patch of ``tests/faults`` in a copy of the tree.

===================================  =========  ===========  ==========  ==========================================================================
layout                               tol_ratio  tight_ratio  cut_errors  worst element
===================================  =========  ===========  ==========  ==========================================================================
lsup_1                               0.47       0.95         0           XN2 gate, ngspice(lrlc): 224.4 ohm planned, 205.0 ohm extracted
lsup_1, one source cut of XP3        3.55       7.10         2           XP3 source, ngspice(lrlc): 167.0 ohm planned, 575.5 ohm extracted
lsup_1, one VPWR rail mcon kept      2.72       5.45         14          mcon share of the VPWR contact of XP1 and XP2, ngspice(hrhc): 10.5 ohm planned, 23.0 ohm extracted
===================================  =========  ===========  ==========  ==========================================================================

Both faults are caught by ``tol_ratio`` and by the census.
