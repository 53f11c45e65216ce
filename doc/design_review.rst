sleepshift design review
========================

This document holds the faults found in the plan of the library before any cell
was designed, one row for each, with its severity, the fix taken into the plan
and the test or run that covers it. A row whose test does not exist yet names
the issue of the order of work that will build it. The figures in section 1 are
the ones printed with each finding. Findings O1, O3 and L1 were simulated again
before the plan was changed, and the others were not run again in this
repository.


1. Findings on the plan
-----------------------

The findings are grouped as in the plan's review. O marks ordinary operation,
B marks budgets and L marks limits, errors and mode changes.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - O1
     - The hvt pfet of W = 0.42 um with L = 0.5 um, first chosen for P1 and P2
       of lsup_1, conducts 438 nA off and 51 uA on at ss and 100 C. Every ss
       result taken with that bin is void, and static_lsup_1 would read
       hundreds of nA.
     - Serious
     - No hvt pfet of W = 0.42 um with L from 0.4 um to 0.6 um is used. A
       model screen simulates every (device, W, L) of the CDL at five process
       corners and three temperatures.
     - Model screen (``sleepshift/screen.py``, product test in
       ``tests/test_model_screen.py``), run on every size of the committed
       schematics. The generator refuses the window from the rule table.
       static_lsup_1 reads 7.64 pA at ss and 100 C on the extracted cell
       (signoff run, limit 19.5 pA).
   * - O2
     - If lsupiso0_1 gates only its output stage, a floating A that rises
       from 0 V with VPWRIN at 0 V lets N1 fight P1 until the pair flips.
       The peak VPWR current is in nA, and a single point at mid-rail misses it.
     - Serious
     - SLEEP_B gates the core with a footer under N1 and a pull that sets the
       pair. The floating bench sweeps A up and down from both stored states.
     - floating_lsupiso0_1 reads at most 19.8 pA (tt, 100 C) against
       76.4 pA with X at 0 V throughout (signoff run). The bench sweeps A
       by a slow transient from a forced start, because a DC sweep fell to
       the metastable point.
   * - O3
     - A double-height site whose name sorts before ``unithd`` makes OpenROAD
       build those rows first, and pdngen then draws VPWR followpins on rails
       that carry VGND, with no warning.
     - Serious
     - The site is named ``unithd_sleepshift_dbl``. A block test reads the
       final database and checks that the followpin at y = 2.72 k um is VGND
       for even k and VPWR for odd k.
     - The followpin test of the routed block (``block/checks.py`` through
       ``tests/test_block.py``) passes on the block with the clamps; planted
       copies with a ground followpin on an odd edge or a followpin 5 nm off
       an edge fail. The block places two lsup_1 on the double-height site,
       and the same test passes on it (``make block``, then
       ``tests/test_block.py``).
   * - O4
     - A contact budget of 3% of the linear on resistance cannot be met by
       N1 of lsup_1, because three ndc cuts are all that fit across W.
     - Moderate
     - As B3.
     - As B3.
   * - O5
     - Naming the cross-coupled node X, like the output, would let the NOR of
       lsupiso0_1 fight P2 on the output net.
     - Moderate
     - The node is named XH and X is only the output.
     - LVS and the logic check of lsup_1 and lsupiso0_1 pass in the signoff
       run.
   * - B1
     - The same broken bin stops ngspice at ss with a negative Dsub and a
       Pclm that is not positive, at every temperature. A check that cannot
       run must fail.
     - Serious
     - As O1.
     - Model screen (``sleepshift/screen.py``), whose tests fail a run that
       stops, a garbled log and a missing result.
   * - B2
     - An ideal source on A hides the driver. The kit's inv_1 on VPWRIN stops
       lifting A near 1.0 V at ss and -40 C and must sink N2's current, so a
       cell can meet 0.90 V with an ideal source and fail at 1.04 V in a chip.
     - Serious
     - The bench reports both figures. The binding limit of 1.02 V uses the
       kit's inv_1 as driver, and the ideal-source figure keeps 0.90 V.
     - vpwrin_min_lsup_1 and vpwrin_min_lsupiso0_1 each read 1.01 V with
       inv_1 and 0.82 V with the ideal source at ss and -40 C (signoff run).
   * - B3
     - On resistance and the number of cuts across a diffusion both scale
       with W, so no cut count meets 3% of the linear on resistance at any
       width.
     - Serious
     - Each source and drain gets a full column of cuts. The budget is 3% of
       0.75 VDD / Idsat at tt in the nominal style, a second column is added
       where one misses it, and the generator stops with the device's name
       where two miss it.
     - ``tests/test_cuts.py``: one column at the budget, two just past it,
       an error naming the device where two miss, and a shared contact taking
       the tighter device. The 0.54 um output nfets of the first clamp sizing
       got two columns; the 0.42 um ones that replaced them take one
       (``build/gds/*.plan.json`` gives each terminal's share).
   * - B4
     - A calculator that counts cuts cannot match Magic, because Magic ties
       each terminal to the middle of the gate edge and the position of the
       remaining cuts changes the result.
     - Serious
     - The calculator feeds the cuts into a diffusion ladder along W to the
       centre of the gate edge. Each element has its own tolerance of 20% or
       2 ohm, whichever is larger.
     - rcheck_iso0p_1 and rcheck_iso1p_1 run; they read 1.18 and 1.20, so
       the rows are pending with their worst elements (``doc/contact_resistance.rst``).
       The probe cases are drawn and extracted by ``tests/cases/rprobe``. Not
       built yet: the one-cut fault (issue of lsup_1).
   * - B5
     - A flat static limit of 25 pA let a cell pass with several times the
       leakage of the kit's clamp at ss and 100 C.
     - Moderate
     - Each static limit is 0.9 times the matching kit cell on the same bench
       in each condition, with a stretch of 0.5 times at tt and 100 C. The
       locked specification holds these limits.
     - static_iso0p_1, static_iso1p_1 and static_lsup_1 run in sign-off.
       iso1p_1 reads 5.28 pA at ss and 100 C against 5.2 pA and stands in the
       pending list; the other rows are met (signoff run). The bench's
       worst state of iso0p_1 agrees with the characteriser's leakage within
       2% (``tests/test_benches.py``). Not built yet: static_lsupiso0_1.
   * - B6
     - The charge that A of a shifter draws grows with a slower input edge,
       while sign-off measures capacitance at a short edge only.
     - Moderate
     - Capacitance is taken at the shortest transition and lightest load,
       and the datasheet gives the load of A at each input transition.
     - lsup_1's Liberty gives A's capacitance at the shortest edge, and
       ``doc/input_load.rst`` (written by ``make views``) gives it at every
       input transition: at tt the falling edge draws 16.2 fF at 0.01 ns and
       17.4 fF at 1.5 ns. The datasheets of lsup_1 and lsupiso0_1
       (``doc/cells``, ``make docs``) give A's load at each transition at tt
       and ss, tested in ``tests/test_datasheet.py``.
   * - L1
     - The broken region at ss spans W from 0.42 um to 0.43 um with L from
       0.40 um to 0.52 um. The neighbouring healthy bin 0.42/0.6 left the
       ideal-source floor only 10 mV inside its limit before extraction.
     - Serious
     - As O1. The rule table records the forbidden window with its reason,
       and the sizing study of lsup_1 starts from a healthy bin and widens N1
       and N2 for margin.
     - Model screen, with a case that refuses 0.42/0.5 and one that accepts
       0.42/0.6, both passing when ngspice runs with the kit's start-up file
       (HSPICE compatibility mode), as sign-off does. Without that file
       0.42/0.6 also stopped at ss. The rule table's forbidden window runs
       from 0.34 um to 0.60 um, wider than the plan's because the screen
       also refuses 0.42/0.34 and 0.42/0.35, and the generator refuses it.
       lsup_1 uses no hvt pfet in the window (``doc/lsup_sizing.rst``).
   * - L2
     - The output-only gating of O2 seen from the bench. Without a stored
       state ngspice starts at the metastable point and reads a current three
       orders of magnitude below the worst case.
     - Serious
     - As O2, and every bench runs from both stored states.
     - ``tests/cases/floating/lsupiso0_1_output_gated.spice`` (the core
       gated at its output only) reads 367 nA from XB high at tt and 25 C
       and under 1 pA from the other starts; ``tests/test_floating.py``
       checks both. ``study/floating_check/compare.py`` runs the bench
       against the sizing study's sweep on the same devices (3.03 to 3.15
       pA against 3.03 pA at tt and 25 C; 367 nA against 417 nA for the
       output-gated core, whose peak moves with the step at the flip).
   * - L3
     - Many source and gate terminals sit on unlabelled internal nets, for
       which ``extract do resistance`` alone writes no network, so rcheck had
       no second node for them.
     - Serious
     - The checker runs ``extresist all``. The far end of a terminal on an
       internal net is the driving drains shorted together, or the
       neighbouring terminal at a stack node. A terminal missing from either
       side fails.
     - ``tests/test_measured.py`` and ``tests/test_magic_network.py``: an
       unextracted net, a plan terminal with no Magic node and a Magic device
       with no plan device each fail.
   * - L4
     - One tolerance of 10% or 1 ohm over whole terminals fails a clean
       pdc-fed source that is off by 2%, and hides a lost mcon cut under the
       licon's resistance.
     - Serious
     - Each contact array is compared on its own as well as each terminal.
       The figure is the worst error over the element's own tolerance, with a
       limit of 1.0, and a second fault leaves one mcon on a licon-fed source.
     - rcheck_CELL compares each array (by a second extraction with that
       contact type at zero) and each terminal; the figures are pending as
       in B4. Not built yet: the mcon fault (issue of lsup_1).
   * - L5
     - With VPWRIN at 0 V, A at 0 V and the pair last in its A-high state, XB
       of lsup_1 drifts and its output inverter draws hundreds of pA.
     - Moderate
     - The datasheet states that an input domain that powers down needs
       lsupiso0_1. static_lsup_1 reports the VPWRIN = 0 V states without
       judging them, and every bench sets its bistable states explicitly.
     - static_lsup_1 prints the VPWRIN = 0 V figure unjudged (3.96 nA at tt
       and 25 C, signoff run), and ``tests/test_benches.py`` has a case
       where the bench refuses a bare ``.op`` that sits near the metastable
       point. The datasheet of lsup_1 states that a domain that powers down
       needs lsupiso0_1 with SLEEP asserted and quotes the unjudged figure,
       and the datasheet of lsupiso0_1 states that its static figures
       include the VPWRIN = 0 V states with SLEEP high.
   * - L6
     - The contact budget named no definition of on resistance, and with the
       linear value at 50 mV no device meets it.
     - Moderate
     - The on resistance is 0.75 VDD / Idsat at tt, the budget holds in the
       nominal style, and an unmet budget is an error that names the device.
     - As B3.


2. Second review
----------------

Five further cases were checked by the shortest simulation or reading that
would show each. The simulations are schematic-level ngspice runs of the core
that section 5 of the plan describes, since no shifter exists yet. The decks
and the driver are in ``study/review2/`` and the runs write under
``build/study/review2/``. Each command is run from the repository's root. The
runs were repeated with the PDK's ngspice start-up file beside each deck (as
sign-off runs ngspice) and gave the same figures.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case and what the run showed
     - Severity
     - Fix, or reason for none
     - Test or run
   * - S1
     - The input floor of lsup_1 is judged at VPWR = 1.60 V only, while a
       higher VPWR, or the sf models, would strengthen the cross-coupled
       pfets. ``python3 study/review2/run.py floor`` (ideal source on A with
       0.1 ns edges, 5 fF, -40 C, 10 mV steps down from 1.08 V) gave floors
       of 0.91 V at ss and 1.60 V, 0.97 V at ss and 1.95 V, 0.80 V at sf and
       1.60 V and 0.86 V at sf and 1.95 V. The edge that fails is X falling,
       where N2 pulls XH down against P2. The case holds for VPWR (60 mV
       higher) and is wrong for sf, where the floor is 110 mV lower than at ss.
     - Serious
     - The sizing study of lsup_1 and lsupiso0_1 sizes for the floor at ss
       and VPWR = 1.95 V, where the schematic core misses the 0.90 V
       ideal-source limit. The vpwrin_min bench reports that point beside the
       specified one. The floor with the kit's inv_1 driving A was not
       simulated here; the sizing study of lsup_1 found sf at 1.95 V and
       -40 C the highest with inv_1 (1.03 V in schematic,
       ``doc/lsup_sizing.rst``), so the bench runs sf too.
     - The locked rows now judge the floor at VPWR 1.60 V and 1.95 V, and
       sign-off runs the bench at each. At ss and -40 C both shifters read
       1.02 V with inv_1 at 1.95 V, on the 1.02 V limit with no margin, and
       0.88 V (lsup_1) and 0.89 V (lsupiso0_1) with the ideal source
       (signoff run of 2026-12-20). The sf models, which no row judges, give
       1.04 V with inv_1 and are printed as ``vpwrin_min_worst_v``.
   * - S2
     - The flow can insert VPWR buffers between the block's inputs and the
       clamps or shifters, which brings back the crowbar current on a gated
       input and puts a VPWR gate on a VPWRIN swing.
       ``python3 study/review2/run.py flow`` lists the lines of
       ``$FLOW_HOME/scripts`` that decide it. ``buffer_ports {*}[env_var_or_empty
       BUFFER_PORTS_ARGS]`` runs at ``global_place.tcl:20`` unless
       ``DONT_BUFFER_PORTS`` (``global_place.tcl:18``, default 0 in
       ``variables.yaml:427``) is set or ``FOOTPRINT`` is given. The comment
       at ``global_place.tcl:16`` spells it ``DONT_BUFFER_PORT``, but the code
       reads ``DONT_BUFFER_PORTS``. ``repair_design_helper`` runs at
       ``resize.tcl:25`` with no variable to skip it, and at
       ``global_route.tcl:57`` unless ``SKIP_INCREMENTAL_REPAIR`` is 1
       (``global_route.tcl:51``). ``repair_timing_helper`` runs at
       ``cts.tcl:69`` unless ``SKIP_CTS_REPAIR_TIMING`` is 1 (``cts.tcl:61``)
       and at ``global_route.tcl:74``. No flow variable sets dont_touch, and a
       hook named ``PRE_<STEP>_TCL`` (``util.tcl:300``) can. The case holds.
     - Serious
     - Fixed in the routed block: ``SYNTH_INSBUF = 0``,
       ``DONT_BUFFER_PORTS = 1`` and a ``PRE_FLOORPLAN_TCL`` hook
       (``block/dont_touch.tcl``) that puts ``set_dont_touch`` on each net
       from a gated input to its clamp. Whether the resizer honours dont_touch
       was not read in the OpenROAD source; the test judges the result.
     - ``block/checks.py``, run by ``tests/test_block.py`` on the final
       database: each gated input reaches only A pins of clamps, on a net
       that keeps dont_touch; planted copies with a flop or a SLEEP pin on
       such a net, or without dont_touch, fail. Shifter inputs join it with
       the shifters.
   * - S3
     - In sleep with VPWRIN and A at 1.2 V, the option that pulls XH to VGND
       through an nfet gated by SLEEP leaves N2 on, with its gate at VPWRIN
       and its drain at the pulled-down XH, so A drives a DC current to VGND.
       ``python3 study/review2/run.py sleep`` (tt, 25 C, VPWR 1.80 V, sleep
       device 0.42/0.15, N1 footer 1.0/0.15, ``.op`` from both stored states)
       gave 67.0 uA from A's source with the nfet option and 0.012 pA with the
       pfet from VPWR to XB gated by SLEEP_B, in both states. The case holds.
     - Serious
     - The pfet from VPWR to XB gated by SLEEP_B is taken and the nfet option
       is removed from the plan. The input-domain limit of lsupiso0_1 is 5 pA.
     - static_lsupiso0_1 reads 0.004 pA of input-domain current with SLEEP
       and A high at tt and 25 C (signoff run). Not built yet: a test case of
       the nfet option that the bench must flag.
   * - S4
     - The met2 stripe of VPWRIN reaches only N2 gates when met2 is etched.
       ``python3 study/review2/run.py antenna`` reads the technology LEF of
       sky130_fd_sc_hd (met2 ``THICKNESS 0.35``, ``ANTENNAMODEL OXIDE1``,
       ``ANTENNADIFFSIDEAREARATIO PWL ( ( 0 400 ) ( 0.0125 400 ) ( 0.0225
       2609 ) ( 22.5 11600 ) )``) and the Magic tech file (``model partial``,
       ``antenna m1,m2,m3 sidewall 400 2200 400``, met2 0.36 um thick, with a
       note that checks with diode diffusion are not modelled). The limit is
       a partial side-area ratio of 400 without a diode, rising to 2609 with
       0.0225 um2 of diode diffusion. The installed KLayout decks hold no
       antenna rule. With 0.15 um2 of gate per shifter, 85 um of 0.14 um met2
       gives 397 with 0.35 um and 409 with 0.36 um, at the limit. A 300 um
       stripe with two shifters gives 700 and 720. ``signoff help drawn``
       lists antennas as not checked. The case holds for the 300 um stripe.
     - Serious
     - VPWRIN gets an antenna diode (an n+ diffusion to VGND in the shifter,
       or the kit's diode cell on the stripe), and its leakage is counted in
       the input-domain current. Without a diode, met2 is limited to about 83 um
       per shifter gate. The block needs its own antenna check, since sign-off
       runs none.
     - lsup_1 carries a 0.25 x 0.29 um diode, and static_lsup_1 counts its
       leakage in the input-domain figure (4.00 pA at tt and 100 C, limit
       5 pA, signoff run). The routed block's VPWRIN stripe runs 59.84 um
       over two shifters, about 216 by hand. Not built yet: an antenna check
       of the VPWRIN net of the routed block.
   * - S5
     - lsdn_1 takes A from a supply above VPWR, but the locked corners give
       one vpwrin for every shifter (1.20 V with VPWR 1.80 V at tt, 1.08 V
       with 1.60 V at ss). Characterised there, lsdn_1 would see an input
       below VPWR, which is an up-shift, and its Liberty would state an input
       range that is not its use. This was judged by reasoning, with no run.
       The case holds.
     - Moderate
     - lsdn_1 needs corners with VPWRIN above VPWR (for example VPWR 1.60 V
       with VPWRIN 1.95 V), which needs a new corner parameter in the locked
       specification before release 2.
     - The lock now holds a configuration of its own for lsdn_1 (tt 1.40 V
       with VPWRIN 1.80 V, ss 1.28 V and -40 C with VPWRIN 1.60 V). Not built
       yet (pending row release2:config:sleepshift_dn).


3. Changes made while building
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - C1
     - The plan feeds VPWRIN from a pdngen stripe, but pdngen drops a met2
       stripe of VPWRIN that meets no other layer of its net (warning
       PDN-0213, no shape written), so the shifters' VPWRIN pins would be
       left open with no error from the flow.
     - Serious
     - ``block/vpwrin.tcl`` runs after pdngen and writes the met2 stripe over
       the shifter column, die edge to die edge, with a block pin at the
       bottom edge. Signal pins are kept off that part of the edges.
     - The shifter check of ``block/checks.py`` (through
       ``tests/test_block.py``) fails a planted copy without the stripe, a
       shifter moved one site off the track and one moved to an odd row
       edge. The routed block passes LVS and DRC in sign-off.
   * - C2
     - The static bench drove every input of a shifter from the input
       supply, so SLEEP of lsupiso0_1 sat at 1.2 V under a 1.8 V VPWR and its
       inverter drew 15 nA at tt and 25 C.
     - Serious
     - Each input of a shifter is marked as of the input domain or of VPWR,
       and with the input domain off SLEEP is held high.
     - ``tests/test_benches.py`` checks the levels of A and SLEEP in a
       state's deck; static_lsupiso0_1 reads 3.95 pA at tt and 25 C
       (signoff run).
   * - C3
     - In sleep with A high, XH of lsupiso0_1 is driven by nothing and sits
       near VPWRIN less a threshold (1.09 V at tt), which the bench's rail
       check took for the metastable point.
     - Moderate
     - A cell names its undriven nodes per input state; those leave the rail
       and split checks there, and the driven node of the pair must sit on
       the rail of the state it was set to.
     - ``tests/test_benches.py``: the node leaves the check in that state
       only, and the driven node fails off its rail in both directions.


4. Review of the changes made while building
--------------------------------------------

Changes C1 to C3 and the floating bench's transient sweep were read by one
reviewer against the plan and the locked specification. The reviewer read the
changed scripts, did not rerun the flow, pytest or sign-off, and ran short
decks under a scratch folder: the floating decks of
lsupiso0_1 at tt, 100 C and -40 C with 1 s and 10 s ramps and as a DC sweep,
the static bench at four conditions, and read-only queries of the routed
database. Rows without a test stand in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - The pin exclusion of 30 um to 45 um is typed by hand while the
       shifter column may move up to 40 sites right; at site 76 the stripe
       would meet the lin[0] pin and the VDD via pads near x = 45.4 um, and
       the shifter check would still pass.
     - Moderate
     - Fixed with V3c: the exclusion is computed from the placed column and
       the stripe script stops on another supply's shape within met2
       spacing.
     - ``tests/test_block.py``, as V3c.
   * - R2
     - The shifter check does not check that the VPWRIN block pin lies on
       met2, on the die edge and on the stripe.
     - Minor
     - Not fixed yet.
     - None yet (pending row review:vpwrin_pin_check).
   * - R3
     - The plan still has pdngen drawing the VPWRIN stripe, and PDN-0213
       appears in every log, so the same warning for VDD or VSS would not
       stand out.
     - Minor
     - The plan is a locked shared file and is not edited here; the block
       keeps VPWRIN as a secondary supply of the domain.
     - Pending row review:pdn_warning.
   * - R4
     - The static figure of lsupiso0_1 left out its main sleep state (input
       domain off, SLEEP high), which only fed an unjudged figure.
     - Moderate
     - Fixed: off states held by an enable count in i_max_pa; lsup_1's off
       states stay reported only.
     - ``tests/test_benches.py``: an enable-held off state just over the
       active states sets the figure, and lsup_1's off states do not.
   * - R5
     - In that off state XH is undriven too but is judged by the 50% split
       (0.869 V against 0.9 V at tt and -40 C); the SLEEP-low off states are
       not reported.
     - Minor
     - Not fixed yet.
     - None yet (pending row review:static_off_states).
   * - R6
     - A misspelt undriven node name was ignored without a word.
     - Minor
     - Fixed: a cell whose undriven names are not internal nodes is refused.
     - ``tests/test_benches.py``. Not written: a netlist without XPS that
       must fail lsupiso0_1_floating_hold.
   * - R7
     - Whether the 1 s ramp is quasi-static.
     - None
     - No fix needed: 1 s and 10 s ramps differ by at most 0.054 pA at equal
       A, and rising and falling ramps by 0.017 pA.
     - The reviewer's decks at tt, 100 C and -40 C.
   * - R8
     - The judged range of the floating sweep starts at the last hold point,
       before a forced start has settled: 19.77 pA at tt and 100 C against
       19.09 pA with a 10 s ramp and 19.04 pA from a DC sweep.
     - Minor
     - Not fixed yet: judge from the first ramp point and fail a hold that
       has not settled. The figure errs high, on the safe side.
     - None yet (pending row review:floating_settle).
   * - R9
     - The reason given for the transient sweep does not hold: with SLEEP
       high, XPS drives XB and a DC sweep lands on XB = VPWR; the split
       check misread the undriven XH. A node held only by leakage that gates
       a device with voltage across it could be missed by the transient.
     - Moderate
     - Not fixed yet: run the DC sweep as well, with undriven nodes out of
       the split check, and take the larger figure.
     - None yet (pending row review:floating_dc).



5. Review of the release-2 plan
-------------------------------

One reviewer, who had no part in the plan, read the requirements, the changed
sections of the plan (cells, sources and views, characterisation, benches,
routed block and order of work) and the locked specification, and worked the
cases below with small simulations. Its figures are the ones it printed and
were not run again in this repository.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - P1
     - Sign-off extracts each cell once, in Magic's default style, and res and
       cap "high" only select the kit's resistor and capacitor models. A
       Liberty characterised on the ngspice(hrhc) extraction fails the arcs
       check there (iso0p_1 at ss, 100 C, 0.01 ns, 0.5 fF: rise delay
       164.3 ps against 172.9 ps, rise slew 52.6 ps against 60.4 ps), and the
       extresist capacitors count coupling twice (9.16 fF against 4.76 fF).
     - Serious
     - The library's Liberty stays on sign-off's netlist. A second Liberty
       pair on the hrhc netlists, with the capacitors of the first
       extraction, is judged by a third configuration whose ``[library]
       extracted`` names those netlists (locked ``sleepshift_hrhc`` limits).
     - None yet (pending rows release2:liberty:hrhc_arcs and
       release2:config:sleepshift_hrhc).
   * - P2
     - iso0p_2 drawn as iso0p_1 with a doubled output reads 2.90 pA at tt
       25 C against its 2.7 pA row, 2.83 pA of it gate-induced drain leakage
       of the two NAND pull-ups (0.42/0.30).
     - Serious
     - None to the row. The design must change, for example NAND pull-ups of
       0.42/0.65 (0.64 pA each in the same run), subject to the model screen.
     - None yet (pending rows sleepshift:spec:iso0p_2_*).
   * - P3
     - The down-shifter's configuration has no block it can pass. The only
       block has VPWR at 1.80 V and a VPWRIN net at 1.20 V, so lsdn_1 there
       either has its VPWRIN pin open or an input supply below its row.
     - Serious
     - lsdn_1's configuration gets a small block of its own, rows on a 1.40 V
       VPWR and a VPWRIN stripe from a 1.80 V pin.
     - None yet (pending row release2:config:sleepshift_dn).

The same reviewer found the following sound. No device of lsdn_1 sees more
than VPWRIN with A at 1.8 V in a 1.28 V or 1.40 V row. The lsdn_1 rows can be
met (an nfet-input cross-coupled pair read 0.085 pA at tt 25 C in schematic
against 0.46 pA). The release-2 limits are 0.9 times the kit figures as
stated. The up-shifter floor at VPWR 1.95 V read 1.02 V against 1.02 V in
schematic, met with no margin. isolatch_1 was not simulated.


6. Review of what landed
------------------------

These faults were found by running the built library of release 1, not by
reading the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - V1
     - The rcheck calculator joins a li1 strip to the rail at an end of the
       overlap, not across it. An independent mesh solve in ngspice(hrhc)
       gives the rail mcon share of iso1p_1 XMN1's source as 14.10 to
       16.96 ohm, Magic 15.01 ohm and the calculator 11.50 ohm, below the
       mesh on exactly the failing elements.
     - Serious
     - Fixed. The calculator chains each rectangle through the point
       nearest its centre line, and the other points at the same place along
       it hang off that point across the width, so a strip lands on its rail
       at the middle of the overlap. No parameter was fitted. The rail share
       of iso1p_1 XMN1's source is now 14.8 ohm, and the mcon under the strip
       carries 67% of the current, as in the mesh.
     - ``test_strip_lands_on_the_rail_at_the_overlap_by_hand`` in
       ``tests/test_rcheck.py`` (fails on the old network with 7.22 ohm
       against 8.24 ohm). The rcheck rows read 0.41, 0.86, 0.47 and 0.58 and
       both lsup_1 faults are caught (3.55 and 2.72) in the rcheck bench and
       sign-off run of 2026-12-20.
   * - V2
     - A random layout fault draw of ten faults on built GDS copies left
       four that no check caught: a licon of a 3-cut drain of iso1p_1, two
       rail mcons of iso0p_1 and lsup_1, and the mcon under iso0p_1's VGND
       pin.
     - Serious
     - Fixed. A cut census compares every cut of the terminal plan, the
       shifters' diode included, with the GDS in whole nanometres, and the
       rcheck bench prints it as ``cut_errors`` (locked rows
       ``<cell>_cuts``).
     - ``tests/test_census.py``: the four cases on edited copies of the
       built GDS each give one census error; the mcon under iso0p_1's VGND
       pin is caught by the census alone (rcheck 0.63 after the fix of V1).
       All four cells read 0.
   * - V3
     - The shifters' LEF has no antenna diffusion area on A, so ORFS's gcd
       wrapped with the cells stops in global routing (ODB-0373 on a
       dont_touch port net after met3 ratios of 831 and 667).
     - Serious
     - Fixed. The LEF writer gives every signal pin ANTENNAGATEAREA (poly of
       its net over diffusion) and ANTENNADIFFAREA (the sources and drains
       whose contacts carry its net), measured on the drawn layout. A of
       lsup_1 now lists 0.0975 um2 of gate and 0.195 um2 of diffusion.
     - ``tests/test_lef.py`` against hand figures. The routed block is
       ORFS's gcd behind 28 iso0p_1, 2 iso0p_2, 2 iso0n_1, 2 iso1p_1, 8
       lsup_1 and 4 lsupiso0_1 at 64% core utilisation and gcd's 1.1 ns
       clock, and routes with 0 violations and 0 antenna violations
       (``make block``, block/README.rst).
   * - V3a
     - X of all four cells listed no ANTENNADIFFAREA (0.416 um2 on the
       clamps, 0.636 um2 on the shifters), so every net the cells drive was
       judged as if it had no diode.
     - Moderate
     - Fixed by the same writer.
     - ``test_iso0p_1_x_has_diffusion_only`` in ``tests/test_lef.py``.
   * - V3b
     - iso0p_1's own met1 (nets sleep_b and nand) closed a pocket around
       both li1 input pins, and the last detailed-route violations of a
       trial were met1 shorts between a data input and sleep at iso0p_1.
     - Moderate
     - Fixed. The drain of the nand nfet reaches the output gate on li1
       under the A pin, and the met1 bar is gone. Area, static current and
       rcheck of iso0p_1 did not move. A of lsup_1 and lsupiso0_1 still lies
       inside the met1 ring of xb and xh.
     - ``tests/test_access.py`` (a router's mcon on each input pin must
       reach a cell side on met1; the two shifter pins are listed misses,
       pending row review:shifter_pin_access).
   * - V3c
     - block/shifters.tcl did not check that the shifter column fits below
       the top of the core, and the pin exclusion beside the VPWRIN stripe
       was typed by hand (R1).
     - Moderate
     - Fixed. shifters.tcl stops when the column passes the core's top,
       block/pins.tcl computes the exclusion from the placed column, and
       block/vpwrin.tcl stops when the stripe comes within met2 spacing of
       another supply's shape.
     - ``tests/test_block.py`` (a column one row too tall, a column that
       just fits, the exclusion at two column sites, a supply shape 140 and
       139 dbu from the stripe).
   * - V3d
     - In the routed gcd the resizer placed the kit's buf_16, in which
       Magic's full rules flag licon.8a, and the routed check failed.
     - Minor
     - The block's configuration keeps buf_16 out of the resizer's choice.
     - The routed check of sign-off.
   * - V4
     - After a garbled rule table, an unset PDK_ROOT or a failed
       characterisation, ``signoff run --only rebuilt`` passes 11 of 11 on
       the views left in build/.
     - Moderate
     - Fixed. The generator, the extraction and the characteriser write
       each output under a temporary name and move it into place only when
       the whole step has passed. A failed step removes its own outputs and
       the views that later steps made from them, and the generator no
       longer writes the Verilog models that the characteriser owns.
     - ``tests/test_bad_input.py``: a broken generator (three cases), a
       broken extraction and a broken characterisation, each on a copy after
       a good build, then ``signoff run --only rebuilt`` fails.
   * - V5
     - After the fix of V1 the largest error left is the drain of iso1p_1's
       XMP2 in ngspice(lrlc), 144.4 ohm planned against 174.6 ohm from
       Magic. It is 0.86 of its tolerance, inside the binding row, and it is
       the reason the tight row of iso1p_1 misses (1.73).
     - Minor
     - Not investigated yet.
     - None yet (pending row release1:stretch:iso1p_1_rcheck_tight).


7. Review of the cell record
----------------------------

The cell record (``doc/cell_record.rst``) changes section 6 of the plan. One
reviewer read only the issue that asks for it, the plan, the record's format
and two example records (lsupiso0_1 and iso0n_1), ran a short TOML check and
no simulation, and hunted for faults that would let a cell be built or signed
off wrongly or make a later cell bypass the record.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - D1
     - No tool reads the records yet, and only the four release-1 records are
       compared with the tables in the code, so iso0p_2 and iso0n_1 would go
       into the hand-kept tables with nothing checking them.
     - Serious
     - Fixed. The generator, logic, characteriser, benches, datasheets, the
       clamp pairs of the comparison, the Makefile's cell list, the block's
       cell lists and the sign-off configuration (generated by
       ``sleepshift.config`` from the records and ``signoff/parts.toml``)
       read the records. iso0p_2 and iso0n_1 were added through them.
     - ``tests/test_config.py`` adds a throwaway sixth clamp in a copy of the
       tree and sees the generator draw it and every cell list take it (no
       characterisation or bench run of it). The shifter pairs of the
       comparison are still listed by hand.
   * - D2
     - isolatch_1 cannot be written as a record. A state has no key for a
       stored value, two hold states that differ only in Q are refused as
       duplicates, and nothing names the latch's enable, data pin or the edge
       that setup and hold refer to.
     - Serious
     - Fixed. A ``latch`` table names the data pin, the enable, the level at
       which the latch is transparent and the storage nodes, and a state's
       ``stored`` key gives the held output. States are unique over vector,
       domain, pair and stored value, and each holding vector is listed with
       both stored values.
     - ``tests/test_record.py`` (the latch cases); the static, floating and
       characterisation runs of isolatch_1 start each held state from the
       record's storage nodes.
   * - D3
     - lsupiso0_1's record lists xh as floating with the input domain off,
       but its one off state names no undriven node, so the same fact is held
       twice and the two copies disagree.
     - Serious
     - One source for the fact, or a loader that refuses a record whose
       floating list differs from the undriven nodes of its off states.
     - None yet (pending row review:record_floating).
   * - D4
     - The record has no shifter direction, corner set or configuration, so a
       cell list built from the records would put lsdn_1 in the library's own
       configuration as an up-shifter.
     - Serious
     - Partly fixed. A ``shifter`` table gives the direction and the
       configuration, and the loader refuses a cell with VPWRIN without it
       and a cell without VPWRIN with it. ``sleepshift.config`` writes only
       the records of the library's configuration. The Makefile, the
       characteriser and the benches still take every record.
     - ``tests/test_record.py`` (the shifter cases) and
       ``tests/test_config.py`` (a down-shifter left out of the library's
       configuration); pending row review:record_direction for the rest.
   * - D5
     - The enable is stated three times (the enable table, the port's Liberty
       role and the function) and the three can disagree. iso0n_1 with
       ``asserted = 1`` still loads. The roles lack
       ``level_shifter_enable_pin`` for lsupiso0_1's SLEEP.
     - Moderate
     - Partly fixed. The loader evaluates the function with the enable
       asserted and refuses a record whose output is not then held at one
       level, so iso0n_1 with ``asserted = 1`` is refused. The floating bench,
       the characteriser and the datasheet take the enable and its sense from
       the record. Not done: ``level_shifter_enable_pin`` for lsupiso0_1's
       SLEEP.
     - ``test_active_low_enable_is_held_low`` in ``tests/test_floating.py``,
       ``test_enable_sense_of_the_new_clamps`` and the case of an enable that
       does not hold the output in ``tests/test_record.py`` (pending row
       review:record_enable_roles).
   * - D6
     - A clamp's gated input cannot be told from an always-on one, because
       the port's supply stands for both its level and whether its domain
       switches off, and the floating bench's swept pins and start states
       are not in the record.
     - Moderate
     - A port key for the domain apart from its supply, and a table for the
       floating bench.
     - None yet (pending row review:record_domain).
   * - D7
     - The kit comparison is a bare list of cells. It does not say whether
       lsupiso0_1's anchor is the sum of its two kit cells, nor how kit pins
       map to ours (LOWLVPWR to VPWRIN).
     - Moderate
     - Kit entries with their pin map and how they combine.
     - None yet (pending row review:record_kit).
   * - D8
     - Closed value lists shut out later cells. Height is single or double
       only (no 4.07 um rows), supplies are VPWR or VPWRIN only (no retention
       supply), and the drive says nothing of the load grid or of the base
       cell that iso0p_2's slope is judged against.
     - Moderate
     - Template and site keys, supply names from the template, an explicit
       load grid and a base cell.
     - None yet (pending row review:record_open_lists).

The same reviewer found these parts sound: the loader refuses missing,
unknown, mistyped and out-of-range keys and names the file and key; ports are
checked against the schematic's subcircuit line and its pin information;
every pin has its own supply; the enable sense is an explicit level; each
state gives the pair's value; and the static limits of the two new clamps
agree with 0.9 times the kit table.


8. Found while building release 2
---------------------------------

These faults were found by building and routing the release-2 clamps and
isolatch_1, and by the schematic study of lsdn_1.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - W1
     - Synthesis of the routed gcd mapped ordinary logic onto iso0p_1 (an
       instance driving ``resp_msg[15]``), because the library's Liberty is
       read beside the kit's, and the block's least counts still passed.
     - Serious
     - The library's cells are in the flow's ``DONT_USE_CELLS``, so only the
       wrapper's instances are placed.
     - The planted case ``clamp_missing`` of ``tests/cases/block/plant.py``
       fails as it should.
   * - W2
     - Magic's full rules flag licon.8a inside the kit's a2111oi_0 in the
       routed GDS, as they did for buf_16, and the routed check failed.
     - Moderate
     - a2111oi_0 is kept out of the flow's choice with buf_16.
     - The routed check of sign-off.
   * - W3
     - A block read by the checks' ``load`` lost its design to the garbage
       collector, and every planted case of the block crashed with signal 11.
     - Moderate
     - The checks and planted cases keep the design beside its block.
     - ``tests/test_block_cases.py`` and ``tests/test_block.py``.
   * - W4
     - iso0p_2 meets its rcheck row with little margin (0.98 of its
       tolerance, on the drains of XMP3 and XMP4 in ngspice(lrlc)).
     - Minor
     - None yet. The row is met.
     - rcheck_iso0p_2 in the sign-off run.
   * - W5
     - With lsdn_1's row supply ramped to 0 V and A then rising to 1.80 V,
       XN2 sees 2.09 V from drain to source in schematic simulation, above
       the library's highest supply of 1.95 V.
     - Moderate
     - Not chosen yet: a rule that A stays low while the row is off, or a
       device that holds xh.
     - The stress step of ``study/lsdn_1_sizing`` (pending row
       review:lsdn_1_row_off).
   * - W6
     - A plain two-inverter down-shifter reads 1.09 pA at tt and 25 C
       against the 0.46 pA row of lsdn_1, from gate-induced drain leakage of
       the pfet gated by A at 1.8 V.
     - Serious
     - An nfet-input cross-coupled pair on VPWR, 0.109 pA in schematic,
       which draws nothing from VPWRIN.
     - The scan and final steps of ``study/lsdn_1_sizing``
       (``doc/lsdn_1_sizing.rst``); the cell is not built yet.
   * - W7
     - The fall delay of lsup_2 in schematic simulation grows by 29 ps for
       each fF on XB and 18 ps for each fF on XH, against a 21 ps lead over
       the kit's lsbuf_lh_isowell_tap_2 at tt, 0.1 ns and 20 fF.
     - Moderate
     - Fixed in the layout. XP2 sits over the output pfet so that XB
       crosses between the halves on poly, XB is one li1 bar over the shared
       N1 drains with no met1, and XH runs on met1. The extraction holds
       1.695 fF on XB and 1.466 fF on XH. A to X at tt, 0.1 ns and 20 fF is
       193.5 ps rising and 488.9 ps falling against 303.2 ps and 538.9 ps for
       the kit's tap_2 on a C-only extraction (``make compare`` of
       2026-12-20 on commit bdbe7ba876).
     - The study's wiring step; ``doc/comparison.rst``; the second
       simulation of lsup_2's delays in ``tests/test_second_sim.py``.
   * - W8
     - A latch of clocked inverters has about three off hvt pfets with their
       drain low in each state, each 1.4 pA to 2.3 pA at tt and 25 C at
       L = 0.15 um to 0.30 um, against the 4.1 pA row of isolatch_1.
     - Serious
     - Four pfets of the chosen latch (its feedback and enable pfets) are
       0.42/0.65, which leak 0.643 pA each at tt and 25 C. The worst state
       reads 1.98 pA in schematic simulation. The cost is a setup of 174 ps
       and 216 ps against the kit's -8 ps and 168 ps.
     - The final step of ``study/isolatch_1_sizing``
       (``doc/isolatch_1_sizing.rst``). On the extracted cell, with the
       input stack at 0.42/0.15 (W17), the worst states read 2.305, 13.30
       and 8.288 pA at tt 25 C, tt 100 C and ss 100 C (static_isolatch_1,
       sign-off run of 2026-12-20), against 4.1, 35.6 and 12.3 pA. The setup
       and hold of the extracted cell are in its datasheet.
   * - W9
     - ``make block`` after the wrapper gained iso0p_2 and iso0n_1 reran the
       flow in the old work folder, and the routed GDS held overlapping
       cells (licon.10, li.3 and poly.2 errors, vdd shorted to vss); sign-off's
       routed check failed. A fresh clone passed.
     - Moderate
     - The block rule empties its work folder before the flow starts.
     - The routed check after ``make block`` on the same tree passes 9 of 9.

   * - W10
     - The two clocked inverters of isolatch_1 gate their nfet and pfet from
       different nets (SLEEP_B and sleep), so no column order of the row
       template lines up both stacks.
     - Serious
     - A column may carry its own p gate. The poly is cut between the halves,
       the p half's contact sits above the n half's, and psdm and npc step
       round it. The rules licon.15, npc.2, npc.4, psd.1 and psd.2 joined the
       rule table. The six earlier cells are drawn as before.
     - ``tests/test_split.py``; drc and lvs of isolatch_1 in sign-off.
   * - W11
     - The router found no access point on SLEEP_B of isolatch_1. The net's
       own met1 over its li1 pin was written to the LEF as an obstruction,
       while the access test took a net's own metal as open.
     - Serious
     - A signal port's own metal on every routing layer is written in its
       LEF port. Only the LEF of isolatch_1 changed.
     - ``tests/test_lef.py``; the routed gcd block with two isolatch_1.
   * - W12
     - With the two latches in the gcd block the resizer's buffers no longer
       fitted, and detailed placement failed after global routing.
     - Moderate
     - The core was widened from 74.52 um to 80.96 um.
     - ``make block``; the routed check of sign-off.
   * - W13
     - The extracted isolatch_1 is slower than its schematic study. D to Q
       falls in 0.584 ns against the kit cell's 0.365 ns (tt 25 C, 0.08 ns,
       6 fF, ``make compare`` of 2026-12-20 on commit e49be1f7a3), against a
       ratio of about 1.5 in the study. SLEEP_B loads its driver with 5.62 fF
       against the kit's 1.65 fF, from the long pfets XMP0 and XMP6 and its
       met1 route.
     - Moderate
     - None yet. No locked row bounds the latch's delay or its enable
       capacitance. A wider output nfet and a shorter enable route are the
       next step.
     - ``doc/comparison.rst``; the Liberty of the extracted cell.
   * - W14
     - The minimum SLEEP_B high pulse at 0.2 ns and 1.5 ns edges equals the
       narrowest pulse the characteriser tries (the edges' own ramp), so
       those entries are bounds, not searched figures. Sign-off simulates
       one point of each 3 x 3 constraint table.
     - Minor
     - The datasheet marks such entries as a floor.
     - ``tests/test_datasheet.py`` (the floor cases); arcs in sign-off.
   * - W15
     - LVS of isolatch_1 first failed on the order of its ports, because the
       LEF lists pins sorted and the schematic does not.
     - Moderate
     - The configuration generator writes a ``[[cell]]`` entry with the
       schematic's port order for a cell whose ports are not sorted.
     - ``tests/test_config.py``; lvs in sign-off.
   * - W16
     - A latch's enable from a block port is not timed unless a clock
       reaches it, and the block's least counts would still pass.
     - Moderate
     - ``hold_b`` is declared a clock of the core's period. ``block/latches.py``
       requires a setup check of each latch's D against a latch clock of the
       record's sense and a timed path from its enable.
     - ``tests/test_block.py`` (the latch cases, including the constraints
       without the clock and a Liberty that closes on the rising edge).
   * - W17
     - The input stack pfets of isolatch_1 (hvt, 0.42/0.18) conduct more at
       ss and sf and -40 C than the 0.42/0.15 of lsupiso0_1, and the
       library's model screen failed. The study had screened its own
       schematics alone.
     - Moderate
     - XMP2 and XMP3 are 0.42/0.15, a size the screen already passes. The
       schematic's worst states rise from 2.048 to 2.370 pA at tt 25 C
       (``doc/isolatch_1_sizing.rst``, section 13).
     - ``tests/test_model_screen.py``.



9. Review of the isolatch_1 changes
-----------------------------------

The changes made for isolatch_1 (the record's latch table, split gate columns,
a signal's own metal in its LEF port, the latches of the routed block and their
timing, and the latch's characterisation) were reviewed by one reviewer who saw
only the plan and the changed documents and code. The findings are listed
below with what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R16-1
     - The record's use table says the floating bench judges the clamp
       level, which a latch does not have, and a record with its storage
       nodes swapped might pass unnoticed.
     - Serious
     - Partly fixed. Both benches start each held state from the record's
       storage nodes and fail unless Q settles within 10% of VDD of the
       stored value, and the floating figure is the largest move of Q from
       it, so swapped nodes fail. The static bench does not yet check Q in
       the transparent states.
     - ``tests/test_benches.py`` and ``tests/test_floating.py`` (a wrong
       start, patched into a copy of the record, fails).
   * - R16-2
     - A retention clamp that isolates on one pin and loads its value on
       another cannot be written: the loader ties the isolation enable to
       the latch enable and a cell with state to the family ``latches``.
     - Moderate
     - None yet. Release 3's isoret_1 is not designed; its record will need
       an enable apart from the latch's.
     - None (release-3 row release3:isoret_1:cell).
   * - R16-3
     - Widening the core could take the block below the plan's 55% core
       utilisation, and nothing measured it.
     - Moderate
     - Fixed. ``block/utilisation.py`` measures the logic and library cells
       (taps and fill left out) over the core after floorplan: 59.29%.
     - ``tests/test_block.py`` (the bound, a bound just above the measured
       figure, a missing database).
   * - R16-4
     - Split columns and the met1 loop of store near a cell side are not
       kept from the side by a rule of the generator, so a mirrored
       neighbour could break a spacing rule.
     - Minor
     - Sign-off's abutment check passes on isolatch_1. Whether it places the
       cell beside its own mirror image was not read.
     - The abutment check of sign-off.
   * - R16-5
     - The change named no test cases for the loader's new refusals and no
       second simulation of a setup or hold figure.
     - Minor
     - Both exist: the latch cases of the record tests and a hand-written
       deck of one setup figure.
     - ``tests/test_record.py``, ``tests/test_second_sim.py``
       (``tests/cases/second_sim/isolatch_1_setup.sp``).
   * - R16-6
     - Five 3 x 3 constraint tables by bisection could break the time
       budget of characterisation.
     - Minor
     - Each table point is one ngspice run of 14 bisection steps, and the
       runs share the cores. Characterisation of seven cells at both
       corners took 58 runs.
     - The wall time of ``make`` in the README.
   * - W18
     - The first layouts of lsup_2 read an input floor of 1.03 V with the
       kit's inv_1 as driver, against 1.02 V. At ss and -40 C the inv_1
       pull-up is subthreshold, so A's rise against the 20 ns window sets the
       floor, and a 4 um met1 run from XN2's source to the N1 gates loaded A
       with 1.34 fF.
     - Serious
     - XN2 sits beside the N1 gates, and A carries 0.78 fF. The floor reads
       1.02 V at VPWR 1.60 V and 1.95 V, on the limit with no margin.
     - vpwrin_min_lsup_2 in sign-off.
   * - W19
     - Magic places a port at the lower-left corner of its pin box, while the
       contact calculator takes any point inside the pin as the port. A pin
       over a contact strip of several cuts failed rcheck with ratios of
       about 5 on diffusion paths that the calculator does not model.
     - Moderate
     - lsup_2's pins are kept clear of the contact strips. The calculator
       was not changed.
     - rcheck_lsup_2 in sign-off (0.671).
   * - W20
     - A gate contact off the middle of XR2's 3 um gate read 315 ohm in the
       calculator against Magic's 171 ohm.
     - Minor
     - The contact sits at the middle of the gate.
     - rcheck_lsup_2 in sign-off.
   * - W21
     - lsup_2's VPWRIN pin lies one site left of lsup_1's, so the block's
       column put the pins on two met2 tracks and ``vpwrin.tcl`` stopped.
     - Moderate
     - ``shifters.tcl`` moves each shifter right by whole sites until its
       VPWRIN pin meets the others, and stops when the offset is not a whole
       number of sites.
     - ``make block`` with two lsup_2 in the column; the shifters check of
       ``block/checks.py``.

   * - W22
     - With lsup_2 in the library, the floorplan step's timing repair turned
       the six lsup_1 of the block into lsup_2. The flow sets
       ``DONT_USE_CELLS`` only in later steps, and the least counts of
       ``block/checks.py`` caught it.
     - Serious
     - ``dont_touch.tcl``, which runs before the floorplan step, sets
       ``DONT_USE_CELLS`` too. Marking the library's instances dont_touch
       was tried first and dropped: global connection then left the VPWRIN
       pins off their net, and clock tree synthesis could not reach the
       latches' enable.
     - The cells check of ``block/checks.py`` on the routed block.
   * - W23
     - With VPWR off while VPWRIN and A are high, A feeds the VPWR well of
       the up-shifters through XN2. The two Liberty corners do not bound
       delay at -40 C.
     - Moderate
     - Stated in the README and the datasheets.
     - None.
