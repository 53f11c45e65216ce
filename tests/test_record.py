# ----------------------------------------------------------------------------
# test_record.py  cell records and their loader
# ----------------------------------------------------------------------------
import os
import re
import shutil
from pathlib import Path

import pytest

from conftest import ROOT
from sleepshift import generate, logic, record
from sleepshift.benches import floating, static
from sleepshift.cells import clamps, shifters
from sleepshift.char import __main__ as char_main
from sleepshift.record import RecordError

CASES   = ROOT / "tests" / "cases" / "record"
TOY     = CASES / "sleepshift__toy.toml"
TOY_CDL = CASES / "sleepshift__toy.cdl"
RELEASE = ("sleepshift__iso0p_1", "sleepshift__iso1p_1", "sleepshift__lsup_1", "sleepshift__lsupiso0_1")
NEW     = ("sleepshift__iso0p_2", "sleepshift__iso0n_1")
LATCHES = ("sleepshift__isolatch_1",)
DOUBLE  = ("sleepshift__lsup_2",)
LATCH   = ROOT / "cells" / "sleepshift__isolatch_1.toml"


def toy_text():
    return TOY.read_text()


def parse(text):
    return record.parse(text, "case.toml", "sleepshift__toy")


def swap(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


# ----------------------------------------------------------------------------
# Committed records
# ----------------------------------------------------------------------------
def test_every_schematic_has_a_record():
    records = record.load_all()
    assert sorted(records) == sorted(RELEASE + NEW + LATCHES + DOUBLE)


def test_new_clamps():
    records = record.load_all()
    iso0p_2, iso0n_1 = records["sleepshift__iso0p_2"], records["sleepshift__iso0n_1"]
    assert (iso0p_2.drive, iso0p_2.enable, iso0p_2.clamp()) == (2, ("SLEEP", 1), 0)
    assert (iso0n_1.drive, iso0n_1.enable, iso0n_1.clamp()) == (1, ("SLEEP_B", 0), 0)
    assert iso0n_1.port("SLEEP_B").liberty == ("isolation_cell_enable_pin",)
    assert iso0p_2.function.text == records["sleepshift__iso0p_1"].function.text


def test_kit_cells_exist():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    netlist = Path(root) / os.environ.get("PDK", "sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "spice" / \
        "sky130_fd_sc_hd.spice"
    text = netlist.read_text()
    for name, found in record.load_all().items():
        for cell in found.kit:
            assert re.search(rf"^\.subckt {cell} ", text, re.M | re.I), (name, cell)


# ----------------------------------------------------------------------------
# Tables of the tools, taken from the records, against release 1's own
# ----------------------------------------------------------------------------
# the tables that the tools kept by hand before they read the records
FUNCTIONS = {
    "sleepshift__iso0p_1":    ("X", "A & !SLEEP"),
    "sleepshift__iso1p_1":    ("X", "A | SLEEP"),
    "sleepshift__lsup_1":     ("X", "A"),
    "sleepshift__lsupiso0_1": ("X", "A & !SLEEP"),
}
STATIC = {
    "sleepshift__iso0p_1": static.Cell(inputs=("A", "SLEEP")),
    "sleepshift__iso1p_1": static.Cell(inputs=("A", "SLEEP")),
    "sleepshift__lsup_1":  static.Cell(inputs=("A",), input_supply="VPWRIN", pair=("xb", "xh"),
                                       internal=("xb", "xh"), pair_high={(0,): True, (1,): False}),
    "sleepshift__lsupiso0_1": static.Cell(inputs=("A", "SLEEP"), input_supply="VPWRIN", pair=("xb", "xh"),
                                          internal=("xb", "xh"),
                                          pair_high={(0, 0): True, (1, 0): False, (0, 1): True, (1, 1): True},
                                          undriven={(1, 1): ("xh",)}, input_domain=("A",),
                                          off_levels={"SLEEP": 1}),
}
CLAMPS      = {"sleepshift__iso0p_1": 0, "sleepshift__iso1p_1": 1, "sleepshift__lsupiso0_1": 0}
FLOAT_NODES = {"sleepshift__lsupiso0_1": ("xh",)}
LEVELS      = {"sleepshift__lsup_1": {"A": "vpwrin"}, "sleepshift__lsupiso0_1": {"A": "vpwrin"}}
SUPPLY      = {"sleepshift__lsup_1": "VPWRIN", "sleepshift__lsupiso0_1": "VPWRIN"}
SETTLE      = {"sleepshift__lsup_1": 8.0, "sleepshift__lsupiso0_1": 8.0}
ROLES = {
    "sleepshift__iso0p_1":    {"A": "isolation_cell_data_pin", "SLEEP": "isolation_cell_enable_pin"},
    "sleepshift__iso1p_1":    {"A": "isolation_cell_data_pin", "SLEEP": "isolation_cell_enable_pin"},
    "sleepshift__lsup_1":     {"A": "level_shifter_data_pin"},
    "sleepshift__lsupiso0_1": {"A": "isolation_cell_data_pin level_shifter_data_pin",
                               "SLEEP": "isolation_cell_enable_pin"},
}
ISOLATION = {"sleepshift__iso0p_1", "sleepshift__iso1p_1", "sleepshift__lsupiso0_1"}
DRAW      = {"sleepshift__iso0p_1": ("clamps", "iso0p_1"), "sleepshift__iso1p_1": ("clamps", "iso1p_1"),
             "sleepshift__lsup_1": ("shifters", "lsup_1"), "sleepshift__lsupiso0_1": ("shifters", "lsupiso0_1")}


@pytest.fixture(scope="module")
def records():
    return record.load_all()


@pytest.mark.parametrize("name", RELEASE)
def test_release_1_tables_are_unchanged(name):
    assert logic.function_of(name)[0] == FUNCTIONS[name][0]
    assert logic.function_of(name)[1].text == FUNCTIONS[name][1]
    assert static.CELLS[name] == STATIC[name]
    assert floating.CLAMPS.get(name) == CLAMPS.get(name)
    assert floating.FLOAT_NODES.get(name) == FLOAT_NODES.get(name)
    assert char_main.LEVELS.get(name) == LEVELS.get(name)
    assert char_main.INPUT_SUPPLY.get(name) == SUPPLY.get(name)
    assert char_main.SETTLE.get(name) == SETTLE.get(name)
    assert char_main.roles(name, sorted(ROLES[name])) == ROLES[name]
    assert char_main.isolation(name) == (name in ISOLATION)
    family, draw = DRAW[name]
    assert generate.FAMILIES[name] is getattr({"clamps": clamps, "shifters": shifters}[family], draw)


def test_every_record_reaches_every_table(records):
    names = list(records)
    assert list(char_main.CELLS) == names
    assert list(static.CELLS) == names
    assert sorted(generate.FAMILIES) == names
    with_enable = [name for name in names if records[name].enable]
    assert list(floating.ENABLES) == with_enable and list(floating.CLAMPS) == with_enable


@pytest.mark.parametrize("name", RELEASE + NEW)
def test_static_states_agree(records, name):
    found, cell = records[name], static.CELLS[name]
    walked = [(state.levels, state.domain_on, state.pair_high) for state in static.states(cell)]
    listed = [(state.levels, state.domain, state.pair) for state in found.states]
    assert walked == listed
    for state in found.states:
        if state.domain:
            levels = tuple(state.levels[port] for port in cell.inputs)
            assert tuple(cell.undriven.get(levels, ())) == state.undriven, state


def test_enable_sense_of_the_new_clamps():
    assert floating.ENABLES["sleepshift__iso0n_1"] == ("SLEEP_B", 0)
    assert floating.ENABLES["sleepshift__iso0p_2"] == ("SLEEP", 1)
    assert char_main.roles("sleepshift__iso0n_1", ["A", "SLEEP_B"]) == {
        "A": "isolation_cell_data_pin", "SLEEP_B": "isolation_cell_enable_pin"}
    assert char_main.isolation("sleepshift__iso0n_1")


@pytest.mark.parametrize("name", RELEASE + NEW)
def test_height_agrees_with_the_lef(records, name):
    lef = (ROOT / "lef" / f"{name}.lef").read_text()
    height = float(re.search(r"SIZE\s+\S+\s+BY\s+(\S+)", lef).group(1))
    assert {"single": 2.72, "double": 5.44}[records[name].height] == pytest.approx(height)


def test_placement_that_is_not_drawn_fails(records):
    found = records["sleepshift__iso0p_1"]
    missing = record.Record(**{**found.__dict__, "draw": "iso0p_9"})
    with pytest.raises(RecordError, match=re.escape("placement.draw: sleepshift/cells/clamps.py has no function "
                                                    "iso0p_9")):
        record.placement(missing)


def test_unknown_cell_has_no_function():
    with pytest.raises(logic.LogicError, match="sleepshift__nocell: no function"):
        logic.function_of("sleepshift__nocell")


# ----------------------------------------------------------------------------
# Good case and broken case files
# ----------------------------------------------------------------------------
def test_toy_loads():
    found = record.load(TOY)
    assert found.port_names == ("A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "X")
    assert (found.clamp(), found.settle_ns, found.internal) == (1, 2.5, ("nor", "mid"))
    assert found.states[3].undriven == ("mid",)


@pytest.mark.parametrize("case, message", [
    ("missing_key", "drive: missing key"),
    ("unknown_key", "width: unknown key"),
    ("wrong_type", "drive: is a str, not a int"),
    ("not_toml", "not TOML"),
    ("ports_order", "ports: SLEEP A VGND VNB VPB VPWR X disagree"),
    ("ports_missing", "ports: no body pin VPB"),
    ("pair_not_in_schematic", "bench.internal: xh is not an internal net"),
])
def test_broken_case_files_fail(case, message):
    path = CASES / f"{case}.toml"
    with pytest.raises(RecordError, match=re.escape(message)) as error:
        record.load(path, TOY_CDL, "sleepshift__toy")
    assert str(error.value).startswith(f"{path}: ")


@pytest.mark.parametrize("schematic, message", [
    ("toy_order.cdl", "disagree with the schematic's A SLEEP VGND VNB VPWR VPB X"),
    ("toy_pininfo.cdl", "ports[6].role: X is output, the schematic gives B"),
    ("absent.cdl", "ports: no schematic"),
])
def test_schematic_disagreements_fail(schematic, message):
    with pytest.raises(RecordError, match=re.escape(message)):
        record.load(TOY, CASES / schematic)


def test_missing_record_and_missing_schematic_fail(tmp_path):
    with pytest.raises(RecordError, match="no such record"):
        record.load(tmp_path / "sleepshift__toy.toml")
    shutil.copy(TOY_CDL, tmp_path)
    with pytest.raises(RecordError, match="no records"):
        record.load_all(tmp_path)
    shutil.copy(TOY, tmp_path)
    assert list(record.load_all(tmp_path)) == ["sleepshift__toy"]
    shutil.copy(TOY_CDL, tmp_path / "sleepshift__other.cdl")
    with pytest.raises(RecordError, match="sleepshift__other.cdl: no record sleepshift__other.toml"):
        record.load_all(tmp_path)


# ----------------------------------------------------------------------------
# Keys, types and values
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("line, key", [
    ('function = "A | SLEEP"\n', "function"),
    ('output   = "X"\n', "output"),
    ('height   = "single"\n', "height"),
    ('kit      = ["sky130_fd_sc_hd__lpflow_inputiso1p_1"]\n', "kit"),
    ('draw   = "toy"\n', "placement.draw"),
    ('asserted = 1\n', "enable.asserted"),
    ('settle_ns = 2.5\n', "char.settle_ns"),
])
def test_each_missing_key_fails(line, key):
    with pytest.raises(RecordError, match=f"case.toml: {re.escape(key)}: missing key"):
        parse(swap(toy_text(), line, ""))


@pytest.mark.parametrize("old, new, key", [
    ('drive    = 1\n', 'drive    = 1\nfamily = "clamps"\n', "family"),
    ('role = "ground" }', 'role = "ground", pitch = 1 }', "ports[2].pitch"),
    ('draw   = "toy"\n', 'draw   = "toy"\nmirror = true\n', "placement.mirror"),
    ('asserted = 1\n', 'asserted = 1\nsense = "high"\n', "enable.sense"),
    ('settle_ns = 2.5\n', 'settle_ns = 2.5\nslew = 1\n', "char.slew"),
    ('internal = ["nor", "mid"]\n', 'internal = ["nor", "mid"]\nnodes = []\n', "bench.nodes"),
    ('A = 0, SLEEP = 0 }, domain = "on" }', 'A = 0, SLEEP = 0 }, domain = "on", hold = 1 }',
     "bench.states[0].hold"),
])
def test_unknown_keys_fail(old, new, key):
    with pytest.raises(RecordError, match=f"case.toml: {re.escape(key)}: unknown key"):
        parse(swap(toy_text(), old, new))


@pytest.mark.parametrize("old, new, message", [
    ("drive    = 1", "drive    = 1.0", "drive: is a float, not a int"),
    ("drive    = 1", "drive    = true", "drive: is a bool, not a int"),
    ('kit      = ["sky130_fd_sc_hd__lpflow_inputiso1p_1"]', 'kit      = "sky130_fd_sc_hd__lpflow_inputiso1p_1"',
     "kit: is a str, not a list"),
    ("settle_ns = 2.5", 'settle_ns = "2.5"', "char.settle_ns: is a str, not a float"),
    ("asserted = 1", 'asserted = "high"', "enable.asserted: is a str, not a int"),
    ('internal = ["nor", "mid"]', 'internal = ["nor", 3]', "bench.internal[1]: is a int, not a str"),
    ('{ A = 0, SLEEP = 0 }, domain = "on" }', '{ A = 0, SLEEP = false }, domain = "on" }',
     "bench.states[0].levels.SLEEP: 'False' is not 0 or 1"),
    ('[placement]\nfamily = "clamps"\ndraw   = "toy"\n', 'placement = "clamps"\n', "placement: is a str"),
])
def test_wrong_types_fail(old, new, message):
    with pytest.raises(RecordError, match=re.escape(message)):
        parse(swap(toy_text(), old, new))


@pytest.mark.parametrize("old, new, message", [
    ("drive    = 1", "drive    = 0", "drive: 0 is not a positive drive"),
    ("asserted = 1", "asserted = 2", "enable.asserted: 2 is not 0 or 1"),
    ("settle_ns = 2.5", "settle_ns = 0.0", "char.settle_ns: 0.0 is not positive"),
    ('height   = "single"', 'height   = "triple"', "height: 'triple' is not one of"),
    ('family = "clamps"', 'family = "gates"', "placement.family: 'gates' is not one of"),
    ('kit      = ["sky130_fd_sc_hd__lpflow_inputiso1p_1"]', 'kit      = ["nokit__inputiso1p_1"]',
     "kit: names no cell of the kit"),
    ('function = "A | SLEEP"', 'function = "A | SLEEP | B"', "function: reads ['A', 'B', 'SLEEP']"),
    ('function = "A | SLEEP"', 'function = "A | (SLEEP"', "function: 'A | (SLEEP' ends too early"),
    ('output   = "X"', 'output   = "Y"', "output: 'Y' is not the one output port"),
    ('pin      = "SLEEP"', 'pin      = "A2"', "enable.pin: A2 is not an input on VPWR"),
    ('function = "A | SLEEP"', 'function = "A ^ SLEEP"', "enable: the output is not held at one level"),
    ('"SLEEP", role = "input",  supply = "VPWR"', '"SLEEP", role = "input",  supply = "VPWRIN"',
     "ports: an input is on VPWRIN and the cell has no VPWRIN pin"),
    ('role = "ground" }', 'role = "ground", supply = "VGND" }', "ports[2].supply: a ground pin has no supply"),
    ('{ name = "X",     role = "output", supply = "VPWR" }', '{ name = "X",     role = "output" }',
     "ports[6].supply: missing key"),
    ('liberty = ["isolation_cell_data_pin"]', 'liberty = ["isolation_cell_enable_pin"]',
     "ports[0].liberty: A is not the enable"),
    ('liberty = ["isolation_cell_data_pin"]', 'liberty = ["level_shifter_data_pin"]',
     "ports[0].liberty: A is not on the input supply"),
    ('liberty = ["isolation_cell_data_pin"]', 'liberty = ["isolation_data"]', "ports[0].liberty[0]: 'isolation_data'"),
    ('undriven = ["mid"]', 'undriven = ["xh"]', "bench.states[3].undriven[0]: 'xh' is not one of"),
    ('{ A = 1, SLEEP = 1 }, domain = "on", undriven = ["mid"] }', '{ A = 1, SLEEP = 0 }, domain = "on" }',
     "bench.states: lists a state twice"),
    ('    { levels = { A = 1, SLEEP = 1 }, domain = "on", undriven = ["mid"] },\n', "",
     "bench.states: the powered states are not every input vector once"),
    ('{ A = 0, SLEEP = 0 }, domain = "on" }', '{ A = 0 }, domain = "on" }',
     "bench.states[0].levels: gives ['A'], the inputs are ['A', 'SLEEP']"),
    ('{ A = 0, SLEEP = 0 }, domain = "on" }', '{ A = 0, SLEEP = 0 }, domain = "off" }',
     "bench.states[0].domain: a cell without an input supply has no off state"),
    ('{ A = 0, SLEEP = 0 }, domain = "on" }', '{ A = 0, SLEEP = 0 }, domain = "on", pair = "set" }',
     "bench.states[0].pair: the cell has no pair"),
    ('internal = ["nor", "mid"]', 'internal = ["nor", "nor"]', "bench.internal: names a value twice"),
])
def test_wrong_values_fail(old, new, message):
    with pytest.raises(RecordError, match=re.escape(message)):
        parse(swap(toy_text(), old, new))


def test_pair_needs_two_nodes_and_a_state_each():
    text = swap(toy_text(), 'internal = ["nor", "mid"]', 'internal = ["nor", "mid"]\npair     = ["nor"]')
    with pytest.raises(RecordError, match=re.escape("bench.pair: names 1 nodes, not two")):
        parse(text)
    text = swap(toy_text(), 'internal = ["nor", "mid"]', 'internal = ["nor", "mid"]\npair     = ["nor", "mid"]')
    with pytest.raises(RecordError, match=re.escape("bench.states[0].pair: missing key")):
        parse(text)


def test_shifter_off_states():
    text = (ROOT / "cells" / "sleepshift__lsupiso0_1.toml").read_text()
    good = record.parse(text, "case.toml", "sleepshift__lsupiso0_1")
    assert [state.domain for state in good.states] == [True] * 4 + [False]
    high = swap(text, '{ A = 0, SLEEP = 1 }, domain = "off"', '{ A = 1, SLEEP = 1 }, domain = "off"')
    with pytest.raises(RecordError, match=re.escape("bench.states[4].levels: an input of the input domain is high")):
        record.parse(high, "case.toml", "sleepshift__lsupiso0_1")
    bad = swap(text, 'pair = "reset" }', 'pair = "flipped" }')
    with pytest.raises(RecordError, match=re.escape("bench.states[2].pair: 'flipped' is not one of set, reset")):
        record.parse(bad, "case.toml", "sleepshift__lsupiso0_1")


# ----------------------------------------------------------------------------
# Latches: a latch table and stored values
# ----------------------------------------------------------------------------
def latch(text):
    return record.parse(text, "case.toml", "sleepshift__isolatch_1")


def test_isolatch_1_loads():
    found = record.load(LATCH)
    assert found.sequential and found.clamp() is None
    assert (found.latch.data, found.latch.enable, found.latch.transparent) == ("D", "SLEEP_B", 1)
    assert found.latch.nodes(1) == {"fb": 1, "store": 0}
    assert found.latch.nodes(0) == {"fb": 0, "store": 1}
    held = [(state.levels["D"], state.stored) for state in found.states if state.levels["SLEEP_B"] == 0]
    assert sorted(held) == [(0, 0), (0, 1), (1, 0), (1, 1)]
    assert all(state.stored is None for state in found.states if state.levels["SLEEP_B"] == 1)


@pytest.mark.parametrize("old, new, message", [
    ('D = 0, SLEEP_B = 0 }, domain = "on", stored = 1 }', 'D = 0, SLEEP_B = 0 }, domain = "on" }',
     "bench.states[3].stored: missing key (the latch holds in this state)"),
    ('D = 0, SLEEP_B = 1 }, domain = "on" }', 'D = 0, SLEEP_B = 1 }, domain = "on", stored = 0 }',
     "bench.states[0].stored: the cell does not hold a value in this state"),
    ('D = 1, SLEEP_B = 0 }, domain = "on", stored = 1 }', 'D = 1, SLEEP_B = 0 }, domain = "on", stored = 2 }',
     "bench.states[5].stored: '2' is not 0 or 1"),
    ('D = 1, SLEEP_B = 0 }, domain = "on", stored = 1 }', 'D = 1, SLEEP_B = 0 }, domain = "on", stored = 0 }',
     "bench.states: lists a state twice"),
    ('    { levels = { D = 1, SLEEP_B = 0 }, domain = "on", stored = 1 },\n', '',
     "the powered states are not every input vector once, with both stored values where the latch holds"),
    ('transparent = 1', 'transparent = 2', "latch.transparent: 2 is not 0 or 1"),
    ('transparent = 1', 'transparent = 0', "enable: a latch isolates on its own enable SLEEP_B at 1"),
    ('data        = "D"', 'data        = "Q"', "latch.data: Q is not an input"),
    ('enable      = "SLEEP_B"', 'enable      = "D"', "latch.enable: D is not an input apart from the data"),
    ('inverts     = ["store"]', 'inverts     = ["fb"]', "latch: a node both follows and inverts the output"),
    ('follows     = ["fb"]\ninverts     = ["store"]', 'follows     = []\ninverts     = []',
     "latch: names no storage node"),
    ('inverts     = ["store"]', 'inverts     = ["nand"]', "latch: nand is not in bench.internal"),
    ('function = "D"', 'function = "D & SLEEP_B"',
     "function: reads ['D', 'SLEEP_B'], the input ports are ['D', 'SLEEP_B'] less the latch enable SLEEP_B"),
    ('family = "latches"', 'family = "clamps"', "placement.family: clamps is for a cell without state"),
    ('data        = "D"\n', '', "latch.data: missing key"),
])
def test_broken_latch_records_fail(old, new, message):
    with pytest.raises(RecordError, match=re.escape(message)):
        latch(swap(LATCH.read_text(), old, new))


def test_a_clamp_cannot_hold_values():
    text = swap(toy_text(), '{ A = 0, SLEEP = 0 }, domain = "on" }', '{ A = 0, SLEEP = 0 }, domain = "on", stored = 0 }')
    with pytest.raises(RecordError, match=re.escape("bench.states[0].stored: the cell does not hold a value")):
        parse(text)
    text = swap(toy_text(), 'family = "clamps"', 'family = "latches"')
    with pytest.raises(RecordError, match=re.escape("placement.family: latches is for latches, and the record "
                                                    "has no latch")):
        parse(text)


# ----------------------------------------------------------------------------
# Shifters: direction and configuration
# ----------------------------------------------------------------------------
def test_shifters_name_their_direction_and_configuration(records):
    for name, found in records.items():
        if found.input_supply:
            assert (found.direction, found.config) == ("up", "sleepshift"), name
        else:
            assert (found.direction, found.config) == ("", "sleepshift"), name


@pytest.mark.parametrize("old, new, message", [
    ('[shifter]\ndirection = "up"\nconfig    = "sleepshift"\n', '', "shifter: missing table (the cell has VPWRIN)"),
    ('direction = "up"', 'direction = "sideways"', "shifter.direction: 'sideways' is not one of up, down"),
    ('config    = "sleepshift"', 'config    = "nokit"', "shifter.config: 'nokit' is not one of"),
    ('config    = "sleepshift"\n', '', "shifter.config: missing key"),
])
def test_broken_shifter_tables_fail(old, new, message):
    text = (ROOT / "cells" / "sleepshift__lsup_1.toml").read_text()
    with pytest.raises(RecordError, match=re.escape(message)):
        record.parse(swap(text, old, new), "case.toml", "sleepshift__lsup_1")


def test_a_clamp_is_no_shifter():
    text = toy_text() + '\n[shifter]\ndirection = "up"\nconfig    = "sleepshift"\n'
    with pytest.raises(RecordError, match=re.escape("shifter: a cell without VPWRIN is not a shifter")):
        parse(text)

