Cell record
===========

1. Purpose
----------

Each cell of the library is described once, in a record ``cells/<cell>.toml`` beside its schematic
``cells/<cell>.cdl``. The record holds what the tools need to know about the cell and cannot read from the
schematic. It is plain TOML and is read by ``sleepshift.record``. The records of iso0p_1, iso1p_1, lsup_1 and
lsupiso0_1 hold the values of the tables that the generator, characteriser and benches keep today, and those of
iso0p_2 and iso0n_1 follow their sizing studies.

2. Keys
-------

The keys of the top level are listed below. A key marked optional may be left out, with the meaning given.

=============  ==============  ========  ======================================================================
key            type            required  meaning
=============  ==============  ========  ======================================================================
function       string          yes       output function in the form of ``sleepshift.logic`` (``A & !SLEEP``)
output         string          yes       the output port that the function drives
drive          integer         yes       drive strength, 1 or more
height         string          yes       ``single`` (2.72 um) or ``double`` (5.44 um)
kit            list of string  yes       kit cells whose static figures set the limits
ports          list of tables  yes       the ports in the order of the ``.SUBCKT`` line (section 3)
placement      table           yes       ``family`` (``clamps`` or ``shifters``) and ``draw``, the function of
                                         ``sleepshift/cells/<family>.py`` that places the cell
enable         table           optional  ``pin`` and ``asserted`` (0 or 1), the level that isolates the output
                                         (left out for a cell without an enable)
char           table           optional  ``settle_ns``, the characteriser's settling time after an edge
                                         (left out for its default)
bench          table           yes       the nodes and states of the static and floating benches (section 4)
=============  ==============  ========  ======================================================================

3. Ports
--------

Each entry of ``ports`` is an inline table with the keys shown below.

=======  ==============  ======================================================================================
key      type            meaning
=======  ==============  ======================================================================================
name     string          port name of the schematic
role     string          ``input``, ``output``, ``power``, ``ground`` or ``body``
supply   string          supply pin of an input, output or body pin (an input's supply is its domain, ``VPWR``
                         or ``VPWRIN``), left out for power and ground pins
liberty  list of string  Liberty roles of an input (``isolation_cell_data_pin``, ``isolation_cell_enable_pin``,
                         ``level_shifter_data_pin``), optional
=======  ==============  ======================================================================================

Every cell has the ground pin VGND, the power pin VPWR and the body pins VNB and VPB. A cell with an input in
the VPWRIN domain has VPWRIN as a power pin.

4. Bench nodes and states
-------------------------

The ``bench`` table holds the keys shown below.

========  ==============  ========  ===================================================================
key       type            required  meaning
========  ==============  ========  ===================================================================
internal  list of string  optional  internal nets whose voltages the benches print and check
pair      list of string  optional  the two nodes of a bistable pair, both internal
floating  list of string  optional  internal nodes with no driver while the input domain is off
states    list of tables  yes       every state that the static bench walks
========  ==============  ========  ===================================================================

Each state is an inline table. ``levels`` gives 0 or 1 for every input, ``domain`` is ``on`` or ``off`` (the
input supply at its level or at 0 V), ``pair`` is ``set`` (first pair node high) or ``reset`` and is given when
the cell has a pair, and ``undriven`` lists the internal nodes left without a driver in that state. The states
with the domain on must hold every input vector once. A state with the domain off is allowed only in a cell with
an input supply, and holds the inputs of that domain low. An off state whose enable is asserted counts in the
static figure, and the others are reported only.

5. Checks of the loader
-----------------------

``sleepshift.record.load`` refuses a record that is not TOML, that lacks a required key, that holds a key the
format does not name, or whose value has the wrong type or lies outside its allowed values. It also refuses a
record whose ports differ from the ``.SUBCKT`` line of the schematic in name or order, whose roles disagree with
the schematic's ``*.PININFO`` line, or whose internal nodes are not internal nets of the schematic. Each error
names the file and the key, for example ``ports[6].role``. ``sleepshift.record.load_all`` reads every record of
``cells/`` and refuses a schematic without a record. The tests are in ``tests/test_record.py``, with their cases
in ``tests/cases/record/``.

6. Use
------

The generator, characteriser, benches, sign-off configuration, Makefile and block do not read the records yet.
Their tables are compared with the four release-1 records by ``tests/test_record.py``, so that the records can
replace them without a change of any view or figure.
