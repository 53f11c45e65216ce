# sleepshift

sleepshift is a library of isolation clamps and level shifters for power-gated SKY130 blocks.
The cells sit in the rows of sky130_fd_sc_hd, abut its cells and use its `unithd` site.
Every cell is generated from Python: the layout is drawn as gdstk rectangles from the design-rule table `rules/sky130.toml` and the row template `rules/template.toml`, and the devices and nets come from the hand-written schematics in `cells/`.

## 1. Cells

The cells built so far are listed below.
Pull-ups are `sky130_fd_pr__pfet_01v8_hvt` and pull-downs `sky130_fd_pr__nfet_01v8`, every device at least 0.42 um wide.

| cell | function | size (um) | views |
|---|---|---|---|
| sleepshift__iso0p_1 | X = A & !SLEEP, clamp to 0 while SLEEP is high | 3.68 x 2.72 | CDL, GDS, LEF, Verilog, Liberty |
| sleepshift__iso1p_1 | X = A \| SLEEP, clamp to 1 while SLEEP is high | 2.30 x 2.72 | CDL, GDS, LEF, Verilog, Liberty |
| sleepshift__iso0p_2 | X = A & !SLEEP, twice the drive of iso0p_1 | 5.52 x 2.72 | CDL, GDS, LEF, Verilog, Liberty |
| sleepshift__iso0n_1 | X = A & SLEEP_B, clamp to 0 while SLEEP_B is low | 2.76 x 2.72 | CDL, GDS, LEF, Verilog, Liberty |
| sleepshift__isolatch_1 | Q follows D while SLEEP_B is high and holds its last value while SLEEP_B is low | 6.44 x 2.72 | CDL, GDS, LEF, Verilog, Liberty |
| sleepshift__lsup_1 | X = A, A from the lower supply VPWRIN, X on VPWR | 6.90 x 5.44 | CDL, GDS, LEF, Verilog, Liberty |
| sleepshift__lsup_2 | X = A, twice the drive of lsup_1 | 5.98 x 5.44 | CDL, GDS, LEF, Verilog, Liberty |
| sleepshift__lsupiso0_1 | X = A & !SLEEP, A from VPWRIN, SLEEP from VPWR, X held low in sleep | 7.82 x 5.44 | CDL, GDS, LEF, Verilog, Liberty |

The clamps' ports are `A SLEEP VGND VNB VPB VPWR X` (iso0n_1 has SLEEP_B in place of SLEEP), with body pins VPB and VNB and no taps in the cells.
The isolation latch isolatch_1 has ports `D SLEEP_B VGND VNB VPB VPWR Q`. It is a latch of two clocked inverters whose n and p gates take SLEEP_B and its inverse in opposite order, drawn with split gate columns (`doc/isolatch_1_sizing.rst` for its sizes). Its Liberty has a `latch` group with setup and hold of D against the falling SLEEP_B, the minimum SLEEP_B high pulse and leakage in each state with both stored values.
Each cell is described once, in a record beside its schematic (`cells/<cell>.toml`, `doc/cell_record.rst`), which the generator, the characteriser, the benches, the datasheets, the Makefile, the block and the generated sign-off configuration read.
The up-shifters lsup_1 and lsup_2 have ports `A VGND VNB VPB VPWR VPWRIN X` and the shift-and-clamp lsupiso0_1 adds SLEEP; both span two rows on the double-height site `unithd_sleepshift_dbl`, take VPWRIN on met2 and carry a small n+ diode on VPWRIN.
VPWR must be on whenever VPWRIN is on and A is high, because A then drives current through XN2 and the drain of XP2 into the n-well of the VPWR domain.
This holds for lsupiso0_1 too, whose SLEEP is driven from VPWR and cannot be high while VPWR is off. With A low there is no such path, and no bench of the project runs with VPWR off.
The clamps' devices were sized for static current below 0.9 times the kit's lpflow_inputiso cells (`doc/clamp_sizing.rst`), the shifters' devices for their static current and input floor (`doc/lsup_sizing.rst`, `doc/lsupiso0_1_sizing.rst`), and every device size passes the model screen (`python3 -m sleepshift.screen`), which simulates it at five process corners and three temperatures.
The kit's `sky130_fd_sc_hd__tapvpwrvgnd_1` is placed in the rows.
Liberty is characterised at tt (1.80 V, 25 C) and ss (1.60 V, 100 C) by the project's own ngspice runs on the netlists that `signoff extract` writes (`lib/`), and the Verilog models carry specify delays taken from the tt tables at 0.1 ns and 5 fF.
The two corners do not bound the delays, or the latch's setup and hold, at -40 C, where some arcs are slower than in the ss tables. No cold corner is characterised.
Sign-off runs the project's own benches on the extracted cells (`sleepshift/benches/`): static current, floating input, input floor of the shifters, contact resistance and a census of every contact cut against the terminal plan.
The routed block (`block/`) is the gcd design of OpenROAD-flow-scripts, read where the flow installs it, with 26 iso0p_1, 2 iso0p_2, 2 iso0n_1, 2 isolatch_1, 2 iso1p_1, 6 lsup_1, 2 lsup_2 and 4 lsupiso0_1 at its inputs, at gcd's own 1.1 ns clock and 59% core utilisation after floorplan. Its gated and lower-domain inputs reach the clamps and shifters with no buffer between. The shifters stand in one column on double-height rows, and a met2 stripe from a block pin feeds VPWRIN over their pins. The LEF views carry antenna gate and diffusion areas measured on the drawn layout, and the block test fails on any antenna violation of a net that reaches one of the cells.
Each cell has a datasheet in `doc/cells/`, generated from the committed Liberty and LEF, the last sign-off run and the comparison with the kit (`make docs`).
`doc/comparison.rst` sets each cell beside the kit cell it replaces, both extracted by `signoff extract` and run on the same benches in one run (`make compare`); it is a report, not a pass mark.
lsup_2 has twice the drive of lsup_1 and a short pull-up on its pair (`doc/lsup_2_sizing.rst`); at tt, 0.1 ns and 20 fF both of its A to X delays are shorter than those of the kit's lpflow_lsbuf_lh_isowell_tap_2 (`doc/comparison.rst`).
The last cell of release 2 (lsdn_1) has a schematic sizing study only, and release 3 is not started. `signoff/pending` lists every item that is still open, with its reason.

## 2. Using the repository

Two commands serve a fresh machine of the `chip` kind.
The first builds the library into `build/` (GDS, LEF, Liberty and Verilog); the second also routes the block, runs the tests, prints the pending list and then runs the whole sign-off, whose verdict is the last line.

```
make
make check
```

`PDK_ROOT` must name the folder that holds the process kit (`PDK` selects the kit, `sky130A` when unset), and `FLOW_HOME` the flow folder of OpenROAD-flow-scripts.
A step started without them stops with one line that names the variable and the path it tried.
`make` rebuilds only the steps whose inputs changed, and a step that fails removes its own outputs and those that later steps made from them, so no stale view is left for sign-off to compare.

The wall times below were measured on 2026-12-20 from clean clones with six cells, on a machine shared with other jobs. The 2-core figures ran under `taskset -c 6,7`.

| command | cores it uses | 8 cores | 2 cores |
|---|---|---|---|
| `make` (Python packages, generator, `signoff extract`, characterisation) | the characteriser runs one single-threaded ngspice per core | 2.5 min | 5.4 min |
| `make check` from a clean clone, `make` included (block, tests, sign-off) | the block flow and `signoff run` use every core | 13.6 min | 21.2 min |

With seven cells (isolatch_1 added) `.ci/run` on a clean clone took 30.9 min on 8 cores shared with other characterisation jobs (2026-12-20), of which the tests took 14.0 min and `make` about 4 min (`make views` on the same tree took 4.3 min). The characterisation of the latch's constraint tables and the block's tests are the larger shares.

`make views` copies a fresh build of the LEF, Liberty and Verilog into the committed `lef/`, `lib/` and `verilog/`, which sign-off compares with every new build.

## 3. Tools

The build needs the tools below.
The sign-off command `signoff` is the project's sign-off: a run is signed off only when its last line reads `SIGNOFF PASS`.
A run that ends `SIGNOFF OPEN` has failed only on items of `signoff/pending`.

| tool | source | use |
|---|---|---|
| `signoff` | the chip machine image | DRC, LVS, abutment, LEF, extraction, logic, Liberty and specification checks |
| ngspice, Magic, Netgen, KLayout, Icarus Verilog | the chip machine image | simulation, extraction and checks called by `signoff` and the tests |
| OpenROAD and OpenROAD-flow-scripts | the chip machine image, at `$FLOW_HOME` | the routed block |
| sky130A process kit | the chip machine image, at `$PDK_ROOT` | models, rule decks, the kit's cells and technology LEF |
| Python 3.11 with venv | the chip machine image (`python3`) | the generator and the tests |
| gdstk, numpy, pytest | PyPI, pinned in `pyproject.toml`, installed by `make` into `build/venv` | drawing and tests |
| make, patch, rsync | Debian packages, installed by `.ci/run` when missing | the build and sign-off's fault runs |

The specification `signoff/sleepshift.limits.toml` is locked and is never edited here.

## 4. Repository

| path | holds |
|---|---|
| `rules/` | the design-rule table and the row template |
| `sleepshift/` | the Python package: rule loader, CDL reader, drawing primitives, cell placements, view writers, characteriser, model screen, contact budget and resistance checker, benches |
| `cells/` | hand-written CDL schematics |
| `lef/`, `lib/`, `verilog/` | committed views, rebuilt and compared on every sign-off |
| `block/` | the routed block: RTL, constraints, flow configuration and its checks |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | row template, sizing study, contact resistance and the review of the plan |
| `study/` | decks and scripts behind the figures of the studies in `doc/` |
| `tests/` | pytest suite with its cases and fixtures |
