Cell record
===========

1. Purpose
----------

Each cell of the library is described once, in a record ``cells/<cell>.toml`` beside its schematic
``cells/<cell>.cdl``. The record holds what the tools need to know about the cell and cannot read from the
schematic. It is plain TOML and is read by ``sleepshift.record``. The records of iso0p_1, iso1p_1, lsup_1 and
lsupiso0_1 hold the values of the tables that the generator, characteriser and benches kept by hand before they
read the records, and those of iso0p_2 and iso0n_1 follow their sizing studies.

2. Keys
-------

The keys of the top level are listed below. A key marked optional may be left out, with the meaning given.

=============  ==============  ========  ======================================================================
key            type            required  meaning
=============  ==============  ========  ======================================================================
function       string          yes       output function in the form of ``sleepshift.logic`` (``A & !SLEEP``);
                                         for a latch, the output while it is transparent (``D``)
output         string          yes       the output port that the function drives
drive          integer         yes       drive strength, 1 or more
height         string          yes       ``single`` (2.72 um) or ``double`` (5.44 um)
kit            list of string  yes       kit cells whose static figures set the limits
ports          list of tables  yes       the ports in the order of the ``.SUBCKT`` line (section 3)
placement      table           yes       ``family`` (``clamps``, ``shifters`` or ``latches``) and ``draw``, the
                                         function of ``sleepshift/cells/<family>.py`` that places the cell
enable         table           optional  ``pin`` and ``asserted`` (0 or 1), the level that isolates the output
                                         (left out for a cell without an enable)
char           table           optional  ``settle_ns``, the characteriser's settling time after an edge
                                         (left out for its default)
latch          table           optional  the storage of a latch (section 5), left out for a cell without state
shifter        table           optional  ``direction`` (``up`` or ``down``) and ``config``, the sign-off
                                         configuration that judges the cell (``sleepshift`` or
                                         ``sleepshift_dn``); required for a cell with VPWRIN, refused for
                                         any other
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

A latch's states also carry ``stored``, the output level it holds (0 or 1). It is given exactly in the states
whose latch enable is at its holding level, and each such input vector is listed twice, once with each stored
value. The loader compares states over the input vector, the domain, the pair and the stored value together.

5. Latches
----------

The ``latch`` table describes the storage of a sequential cell with the keys shown below. A record with it must
have the family ``latches``, and a record of that family must have it.

===========  ==============  ==========================================================================
key          type            meaning
===========  ==============  ==========================================================================
data         string          the input that the output follows while the latch is transparent
enable       string          the input that opens and closes the latch, not the data input
transparent  integer         the level of the enable at which the output follows the data (0 or 1)
follows      list of string  internal nodes at the output's level while the latch holds
inverts      list of string  internal nodes at the opposite level while the latch holds
===========  ==============  ==========================================================================

The function of a latch reads every input except the enable. If the record has an ``enable`` table, it must
name the latch's enable at its holding level, and ``clamp()`` returns nothing, because the output holds its
stored value rather than a fixed level. The storage nodes must be listed in ``bench.internal``, and a bench
starts a stored state by setting each of them from ``Latch.nodes``.

6. Checks of the loader
-----------------------

``sleepshift.record.load`` refuses a record that is not TOML, that lacks a required key, that holds a key the
format does not name, or whose value has the wrong type or lies outside its allowed values. It also refuses a
record whose ports differ from the ``.SUBCKT`` line of the schematic in name or order, whose roles disagree with
the schematic's ``*.PININFO`` line, or whose internal nodes are not internal nets of the schematic. Each error
names the file and the key, for example ``ports[6].role``. ``sleepshift.record.load_all`` reads every record of
``cells/`` and refuses a schematic without a record. The tests are in ``tests/test_record.py``, with their cases
in ``tests/cases/record/``.

7. Use
------

Every tool of the library takes its list of cells and its knowledge of each cell from the records, as shown in
the table below.

=================================  =====================================================================
tool                               what it reads from the record
=================================  =====================================================================
``sleepshift.generate``            the cell list and ``placement.draw`` of ``placement.family``
``sleepshift.logic``               ``function`` and ``output``
``sleepshift.char``                the cell list, the input supply and the inputs on it, ``char``, the
                                   Liberty roles of each input, ``enable`` (``is_isolation_cell``), and
                                   ``latch`` with the stored states (latch group, arcs and constraints)
``sleepshift.benches.static``      the inputs, their supplies, the pair, the internal nodes and the states,
                                   and a latch's storage nodes for each stored value
``sleepshift.benches.floating``    ``enable`` (the pin held at its asserted level), the clamp level and
                                   ``bench.floating``; for a latch, the data pin and the storage nodes
                                   from which each sweep starts
``sleepshift.benches.rcheck``      the cell list
``sleepshift.views.datasheet``     the cell list and ``kit``, compared with the comparison's kit cell, and
                                   ``latch``, compared with the Liberty's latch group
``sleepshift.config``              the cell list, the input supply, the port order and the benches of each
                                   cell
``Makefile``                       the cell list (the names of ``cells/*.toml``)
``block/checks.py``                the clamps with an enable, the shifters with an input supply, and the
                                   data pin of each (its Liberty role)
``block/latches.py``               the latches, their data pin, enable and transparent level
=================================  =====================================================================

``python3 -m sleepshift.config`` writes ``signoff/sleepshift.toml`` and ``block/cells.mk`` from the records whose
configuration is ``sleepshift``; a down-shifter names ``sleepshift_dn``, which has corners of its own.
The configuration holds the ``[library]`` cell list, a ``[[cell]]`` entry for each cell with an input supply,
and the benches of each cell (``static`` for every cell, ``floating`` for a cell with an enable, ``vpwrin_min``
for a cell with an input supply and ``rcheck`` for every cell). The hand-written parts (``[spice]``,
``[[rebuilt]]``, ``[routed]`` and ``[[fault]]``) are kept in ``signoff/parts.toml`` and copied in. The
make variables of ``block/cells.mk`` give the routed block its LEF and GDS files and the shifter list of its
Tcl scripts. ``tests/test_config.py`` compares both committed files with a fresh generation.

A new cell therefore needs its schematic, its record and its placement function. The instances of the
routed block are written in ``block/rtl/sleepshift_block.v``, and their least counts in ``block/checks.py``,
which refuses a record without a count. The test of a sixth clamp in ``tests/test_config.py`` copies the
tree, adds a clamp drawn by the placement of iso0p_1, and finds it in the generator's output, the
characteriser's cell list, the static and floating bench tables, the configuration and the Makefile's list.
It does not characterise the clamp or run its benches.

The active-low enable of iso0n_1 is given by ``asserted = 0``. The floating bench holds SLEEP_B at 0 V, and
the Liberty of iso0n_1 marks SLEEP_B with ``isolation_cell_enable_pin`` and A with
``isolation_cell_data_pin``. The sense is carried by the function ``(A & SLEEP_B)``, as in the kit's
lpflow_inputiso0n_1, which has no other attribute for it.
