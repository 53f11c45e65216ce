# ----------------------------------------------------------------------------
# datasheet.py  cell datasheets from Liberty, LEF and sign-off figures
# ----------------------------------------------------------------------------
"""Command line: python3 -m sleepshift.views.datasheet [--spec CSV] [--comparison CSV] [CELL ...]"""

import argparse
import bisect
import csv
import datetime
import fnmatch
import itertools
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from sleepshift.char import sim
from sleepshift.char.__main__ import CELLS, interpolate
from sleepshift.char.latch import QUICK_NS, bracket, output_level
from sleepshift.compare import report as comparison
from sleepshift import logic
from sleepshift.logic import Function, LogicError
from sleepshift.record import get as cell_record, library as record_library
from sleepshift.rules import ROOT

LIBERTY = (("tt", ROOT / "lib" / "sleepshift__tt_025C_1v80.lib"),
           ("ss", ROOT / "lib" / "sleepshift__ss_100C_1v60.lib"))
CONFIG  = ROOT / "signoff" / "sleepshift.toml"
PENDING = ROOT / "signoff" / "pending"
SPEC    = ROOT / "build" / "signoff" / "sleepshift" / "spec" / "values.csv"
COMPARE = ROOT / "doc" / "comparison.csv"
LOADS   = ROOT / "doc" / "input_load.rst"
OUT     = ROOT / "doc" / "cells"

# Timing points (input transition ns, load pF)
POINTS = ((0.01, 0.0005), (0.1, 0.005), (1.5, 0.13))

SPEC_COLUMNS    = ["row", "where", "value", "unit", "netlist"]
COMPARE_COLUMNS = ["cell", "kit_cell", "figure", "condition", "ours", "kit", "unit", "run"]
KIT_CONDITIONS  = (("tt_25C", "tt, 25 C"), ("tt_100C", "tt, 100 C"), ("ss_100C", "ss, 100 C"),
                   ("ff_100C_1v95", "ff, 100 C, 1.95 V"))
POWER_UNITS     = {"1pW": 1e-3, "1nW": 1.0, "1uW": 1e3}
FLOOR_NS        = 1e-5         # Liberty values carry six decimals
ARC_KINDS       = ("combinational", "rising_edge", "falling_edge")
CHECK_KINDS     = ("setup_rising", "setup_falling", "hold_rising", "hold_falling", "min_pulse_width")
WIDTH_KINDS     = ("min_pulse_width",)

# Conditions outside the benches
COLD_WORDS = ("The Liberty holds the tt and ss corners only, and they do not bound the delays at -40 C, where some "
              "arcs of the cell are slower than in the ss tables. No cold corner is characterised.")
VPWR_OFF_WORDS = ("VPWR must be on whenever VPWRIN is on and A is high, because A then drives current through XN2 "
                  "and the drain of XP2 into the n-well of the VPWR domain. With A low there is no such path.")
VPWR_OFF_RUN = "No bench of the project runs with VPWR off, so this current is neither characterised nor judged."

PG_WORDS = {
    "primary_power":  "power",
    "primary_ground": "ground",
    "nwell":          "nwell bias",
    "pwell":          "pwell bias",
}


class DatasheetError(ValueError):
    """An input of a datasheet that is missing or cannot be read."""


# ----------------------------------------------------------------------------
# Liberty reader
# ----------------------------------------------------------------------------
_TOKEN = re.compile(r'\s*(?:("(?:[^"\\]|\\.)*")|([(){}:;,])|([^\s(){}:;,"]+))')
_END   = re.compile(r"\s*\Z")


@dataclass
class Group:
    name:       str
    args:       list
    simple:     dict = field(default_factory=dict)
    complex:    dict = field(default_factory=dict)
    groups:     list = field(default_factory=list)

    def children(self, name):
        return [group for group in self.groups if group.name == name]

    def need(self, name, where):
        if name not in self.simple:
            raise DatasheetError(f"{where}: no '{name}' attribute")
        return self.simple[name]


def _tokens(text, path):
    text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group(0).count("\n"), text, flags=re.S)
    text = re.sub(r"\\\n", " \n", text)
    starts = [0] + [match.end() for match in re.finditer("\n", text)]
    tokens, position = [], 0
    while not _END.match(text, position):
        match = _TOKEN.match(text, position)
        line = bisect.bisect_right(starts, position)
        if not match:
            raise DatasheetError(f"{path}:{line}: cannot read '{text[position:position + 20].strip()}'")
        line = bisect.bisect_right(starts, match.start(match.lastindex))
        tokens.append((match.group(match.lastindex), match.lastindex == 2, line))
        position = match.end()
    return tokens


def _word(token):
    text = token[0]
    return text[1:-1] if text.startswith('"') else text


def _parse(tokens, position, path, closing):
    simple, complex_, groups = {}, {}, []
    while position < len(tokens):
        text, mark, line = tokens[position]
        if text == "}" and closing:
            return simple, complex_, groups, position + 1
        if mark:
            raise DatasheetError(f"{path}:{line}: unexpected '{text}'")
        name = text
        if position + 1 >= len(tokens):
            raise DatasheetError(f"{path}:{line}: '{name}' ends the file")
        after = tokens[position + 1][0]
        if after == ":":
            if position + 3 >= len(tokens) or tokens[position + 3][0] != ";":
                raise DatasheetError(f"{path}:{line}: attribute '{name}' has no value and ';'")
            simple[name] = _word(tokens[position + 2])
            position += 4
        elif after == "(":
            args, position = [], position + 2
            while position < len(tokens) and tokens[position][0] != ")":
                if tokens[position][0] != ",":
                    args.append(_word(tokens[position]))
                position += 1
            if position + 1 >= len(tokens):
                raise DatasheetError(f"{path}:{line}: '{name} (' is never closed")
            ending = tokens[position + 1][0]
            if ending == "{":
                inner = _parse(tokens, position + 2, path, True)
                groups.append(Group(name, args, *inner[:3]))
                position = inner[3]
            elif ending == ";":
                complex_.setdefault(name, []).append(args)
                position += 2
            else:
                raise DatasheetError(f"{path}:{line}: '{name} (...)' is followed by '{ending}', not '{{' or ';'")
        else:
            raise DatasheetError(f"{path}:{line}: '{name}' is followed by '{after}'")
    if closing:
        raise DatasheetError(f"{path}: a group is not closed at the end of the file")
    return simple, complex_, groups, position


def _number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not finite")
    return value


def _numbers(text, where):
    return [_number(word.strip(), where) for word in text.split(",")]


@dataclass
class Pin:
    name:       str
    direction:  str
    rise_cap:   float = None
    fall_cap:   float = None
    power:      str = ""
    level:      str = ""


@dataclass
class Arc:
    pin:        str
    sense:      str
    tables:     dict
    kind:       str = "combinational"


@dataclass
class Check:
    pin:        str
    related:    str
    kind:       str
    tables:     dict           # {'rise' or 'fall': (related slews, constrained slews or None, rows)}


@dataclass
class LatchGroup:
    state:      str
    inverted:   str
    data_in:    str
    enable:     str


@dataclass
class Cell:
    name:       str
    area:       float
    output:     str
    function:   str
    pins:       dict
    pg_pins:    dict
    leakage:    list
    arcs:       dict
    shifter:    bool
    isolation:  bool
    library:    object = None
    latch:      object = None
    checks:     dict = field(default_factory=dict)


@dataclass
class Library:
    path:        Path
    name:        str
    temperature: float
    voltage:     float
    voltages:    dict
    cells:       dict


def _index(group, template, key, where):
    if key in group.complex:
        return _numbers(group.complex[key][0][0], where)
    if template is None or key not in template.complex:
        raise DatasheetError(f"{where}: no {key}")
    return _numbers(template.complex[key][0][0], where)


def _table(group, templates, where):
    template = templates.get(group.args[0] if group.args else "")
    slews = _index(group, template, "index_1", f"{where} index_1")
    loads = _index(group, template, "index_2", f"{where} index_2")
    if "values" not in group.complex:
        raise DatasheetError(f"{where}: no values")
    rows = [_numbers(text, f"{where} values") for text in group.complex["values"][0]]
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise DatasheetError(f"{where}: values are not {len(slews)} by {len(loads)}")
    return slews, loads, rows


def _constraint_table(group, templates, kind, where):
    template = templates.get(group.args[0] if group.args else "")
    if template is None:
        raise DatasheetError(f"{where}: no template {group.args[0] if group.args else ''}")
    variables = [template.simple.get(f"variable_{k}") for k in (1, 2)]
    wanted = ["related_pin_transition", None if kind in WIDTH_KINDS else "constrained_pin_transition"]
    if variables != wanted:
        raise DatasheetError(f"{where}: template {group.args[0]} has variables {variables}, not {wanted}")
    related = _index(group, template, "index_1", f"{where} index_1")
    constrained = None if kind in WIDTH_KINDS else _index(group, template, "index_2", f"{where} index_2")
    if "values" not in group.complex:
        raise DatasheetError(f"{where}: no values")
    rows = [_numbers(text, f"{where} values") for text in group.complex["values"][0]]
    if constrained is None:
        if len(rows) != 1 or len(rows[0]) != len(related):
            raise DatasheetError(f"{where}: values are not one row of {len(related)}")
    elif len(rows) != len(related) or any(len(row) != len(constrained) for row in rows):
        raise DatasheetError(f"{where}: values are not {len(related)} by {len(constrained)}")
    return related, constrained, rows


def _check(group, templates, pin, where):
    related = group.need("related_pin", f"{where} timing")
    kind = group.need("timing_type", f"{where} timing from {related}")
    where = f"{where} {kind} from {related}"
    if kind not in CHECK_KINDS:
        raise DatasheetError(f"{where}: a timing group of an input that is none of {', '.join(CHECK_KINDS)}")
    tables = {}
    for edge in ("rise", "fall"):
        found = group.children(f"{edge}_constraint")
        if len(found) > 1:
            raise DatasheetError(f"{where}: {len(found)} {edge}_constraint tables")
        if found:
            tables[edge] = _constraint_table(found[0], templates, kind, f"{where} {edge}_constraint")
    if not tables:
        raise DatasheetError(f"{where}: no rise_constraint or fall_constraint table")
    return Check(pin, related, kind, tables)


def _latch_group(group, where):
    found = group.children("latch")
    if not found:
        return None
    if len(found) > 1:
        raise DatasheetError(f"{where}: {len(found)} latch groups")
    if len(found[0].args) != 2 or not all(found[0].args):
        raise DatasheetError(f"{where}: a latch group without its two state names")
    return LatchGroup(*found[0].args, found[0].need("data_in", f"{where} latch"),
                      found[0].need("enable", f"{where} latch"))


def _name(group, where):
    if len(group.args) != 1 or not group.args[0]:
        raise DatasheetError(f"{where}: a {group.name} group without one name")
    return group.args[0]


def _cell(group, templates, scale, path):
    name = _name(group, path)
    where = f"{path}: cell {name}"
    pins, output, function, arcs, checks = {}, None, None, {}, {}
    for pin_group in group.children("pin"):
        pin_name = _name(pin_group, where)
        pin_where = f"{where} pin {pin_name}"
        direction = pin_group.need("direction", pin_where)
        pin = Pin(pin_name, direction, power=pin_group.simple.get("related_power_pin", ""),
                  level=pin_group.simple.get("input_signal_level", ""))
        if direction == "input":
            pin.rise_cap = _number(pin_group.need("rise_capacitance", pin_where), f"{pin_where} rise_capacitance")
            pin.fall_cap = _number(pin_group.need("fall_capacitance", pin_where), f"{pin_where} fall_capacitance")
            for timing in pin_group.children("timing"):
                check = _check(timing, templates, pin_name, pin_where)
                if (pin_name, check.kind) in checks:
                    raise DatasheetError(f"{pin_where}: two {check.kind} groups")
                checks[(pin_name, check.kind)] = check
        elif direction == "output":
            if output:
                raise DatasheetError(f"{where}: two outputs, {output} and {pin_name}")
            output, function = pin_name, pin_group.need("function", pin_where)
            for timing in pin_group.children("timing"):
                related = timing.need("related_pin", f"{pin_where} timing")
                tables = {}
                for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    found = timing.children(kind)
                    if len(found) != 1:
                        raise DatasheetError(f"{pin_where} timing from {related}: {len(found)} {kind} tables, not 1")
                    tables[kind] = _table(found[0], templates, f"{pin_where} {related} {kind}")
                if related in arcs:
                    raise DatasheetError(f"{pin_where}: two timing groups from {related}")
                kind = timing.simple.get("timing_type", "combinational")
                if kind not in ARC_KINDS:
                    raise DatasheetError(f"{pin_where} timing from {related}: timing_type {kind} is none of "
                                         f"{', '.join(ARC_KINDS)}")
                arcs[related] = Arc(related, timing.need("timing_sense", f"{pin_where} {related}"), tables, kind)
        pins[pin_name] = pin
    if not output:
        raise DatasheetError(f"{where}: no output pin")
    pg_pins = {_name(pg, where): pg.need("pg_type", f"{where} pg_pin {pg.args[0]}") for pg in group.children("pg_pin")}
    leakage = []
    for entry in group.children("leakage_power"):
        value = _number(entry.need("value", f"{where} leakage_power"), f"{where} leakage_power value")
        pg = entry.need("related_pg_pin", f"{where} leakage_power")
        if pg not in pg_pins:
            raise DatasheetError(f"{where}: leakage_power related to {pg}, which is no pg_pin")
        leakage.append((entry.need("when", f"{where} leakage_power"), pg, value * scale))
    if not leakage:
        raise DatasheetError(f"{where}: no leakage_power groups")
    return Cell(name, _number(group.need("area", where), f"{where} area"), output, function, pins, pg_pins,
                leakage, arcs, group.simple.get("is_level_shifter") == "true",
                group.simple.get("is_isolation_cell") == "true", latch=_latch_group(group, where), checks=checks)


def read_liberty(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such Liberty file")
    tokens = _tokens(path.read_text(), path)
    simple, complex_, groups, _ = _parse(tokens, 0, path, False)
    if len(groups) != 1 or groups[0].name != "library":
        raise DatasheetError(f"{path}: holds no single library group")
    library = groups[0]
    where = f"{path}: library"
    if library.need("time_unit", where) != "1ns":
        raise DatasheetError(f"{where}: time_unit {library.simple['time_unit']}, not 1ns")
    if library.complex.get("capacitive_load_unit", [[None, None]])[0][1:] != ["pf"]:
        raise DatasheetError(f"{where}: capacitive_load_unit is not in pf")
    unit = library.need("leakage_power_unit", where)
    if unit not in POWER_UNITS:
        raise DatasheetError(f"{where}: leakage_power_unit {unit} is none of {', '.join(POWER_UNITS)}")
    voltages = {args[0]: _number(args[1], f"{where} voltage_map {args[0]}")
                for args in library.complex.get("voltage_map", [])}
    templates = {group.args[0]: group for group in library.children("lu_table_template")}
    conditions = library.children("operating_conditions")
    if len(conditions) != 1:
        raise DatasheetError(f"{where}: {len(conditions)} operating_conditions groups, not 1")
    cells = {}
    for group in library.children("cell"):
        cell = _cell(group, templates, POWER_UNITS[unit], path)
        cells[cell.name] = cell
    return Library(path, library.args[0], _number(conditions[0].need("temperature", where), f"{where} temperature"),
                   _number(conditions[0].need("voltage", where), f"{where} voltage"), voltages, cells)


def library_cell(library, name):
    if name not in library.cells:
        raise DatasheetError(f"{library.path}: no cell {name}")
    return library.cells[name]


# ----------------------------------------------------------------------------
# Figures from the Liberty
# ----------------------------------------------------------------------------
def function_of(cell):
    try:
        return Function(cell.function)
    except LogicError as error:
        raise DatasheetError(f"{cell.name}: function '{cell.function}': {error}") from None


def latch_of(cell):
    """The record's latch of a cell whose Liberty latch group agrees with it, or None for a cell without state."""
    where = f"cell {cell.name}"
    if cell.name not in record_library():
        if cell.latch is not None:
            raise DatasheetError(f"{where}: the Liberty has a latch group and the cell has no record")
        return None
    gate = cell_record(cell.name).latch
    if gate is None:
        if cell.latch is not None:
            raise DatasheetError(f"{where}: the Liberty has a latch group and the record holds no latch")
        return None
    if cell.latch is None:
        raise DatasheetError(f"{where}: the record holds a latch on {gate.data} and the Liberty has no latch group")
    enable = gate.enable if gate.transparent else f"!{gate.enable}"
    if (cell.latch.data_in, cell.latch.enable) != (gate.data, enable):
        raise DatasheetError(f"{where}: the Liberty latch takes {cell.latch.data_in} enabled by {cell.latch.enable}, "
                             f"the record {gate.data} enabled by {enable}")
    if cell.function.strip("() ") != cell.latch.state:
        raise DatasheetError(f"{where}: output function '{cell.function}' is not the latch state {cell.latch.state}")
    return gate


def latch_states(cell, gate):
    """(state of the record, Liberty condition with the output) of each state with the domain on."""
    found = cell_record(cell.name)
    return [(state, logic.when({**state.levels, cell.output: output_level(gate, state)}))
            for state in found.states if state.domain]


def conditions(cell):
    """Liberty conditions of the states that a cell's leakage must cover."""
    gate = latch_of(cell)
    if gate is None:
        return [logic.when(state) for state in function_of(cell).states()]
    return [condition for _, condition in latch_states(cell, gate)]


def cell_inputs(cell):
    """Inputs that must have a timing arc to the output."""
    gate = latch_of(cell)
    return function_of(cell).inputs if gate is None else [gate.data, gate.enable]


def leakage_currents(library, cell):
    """{when: {pg pin: pA}} from leakage power over the pin's voltage."""
    states = {}
    for condition, pg, nanowatts in cell.leakage:
        if pg not in library.voltages:
            raise DatasheetError(f"{library.path}: cell {cell.name}: no voltage_map for {pg}")
        volts = library.voltages[pg]
        if volts <= 0:
            raise DatasheetError(f"{library.path}: cell {cell.name}: {pg} at {volts} V draws no power")
        currents = states.setdefault(condition, {})
        if pg in currents:
            raise DatasheetError(f"{library.path}: cell {cell.name}: two leakage_power groups for {condition} on {pg}")
        currents[pg] = nanowatts / volts * 1000
    missing = [condition for condition in conditions(cell) if condition not in states]
    if missing:
        raise DatasheetError(f"{library.path}: cell {cell.name}: no leakage_power for {', '.join(missing)}")
    return states


def timing_point(library, cell, pin, kind, slew, load):
    if pin not in cell.arcs:
        raise DatasheetError(f"{library.path}: cell {cell.name}: no timing from {pin}")
    slews, loads, table = cell.arcs[pin].tables[kind]
    try:
        return interpolate(table, slews, loads, slew, load)
    except sim.CharError as error:
        raise DatasheetError(f"{library.path}: cell {cell.name} {pin} {kind}: {error}") from None


def closing_edge(gate):
    return "falling" if gate.transparent else "rising"


def latch_check(cell, gate, kind):
    """The setup, hold or pulse width of a latch, with the tables it needs."""
    where = f"cell {cell.name}"
    if kind == "width":
        pin, timing_type, edges = gate.enable, "min_pulse_width", ("rise" if gate.transparent else "fall",)
    else:
        pin, timing_type, edges = gate.data, f"{kind}_{closing_edge(gate)}", ("rise", "fall")
    check = cell.checks.get((pin, timing_type))
    if check is None:
        raise DatasheetError(f"{where}: pin {pin} has no {timing_type} group")
    if check.related != gate.enable:
        raise DatasheetError(f"{where}: pin {pin} {timing_type} is related to {check.related}, not {gate.enable}")
    missing = [edge for edge in edges if edge not in check.tables]
    if missing:
        raise DatasheetError(f"{where}: pin {pin} {timing_type} has no {missing[0]}_constraint table")
    return check


def width_floor(slew):
    """The narrowest pulse (ns) that the characteriser's width search tries at an enable transition."""
    return bracket("width", slew, QUICK_NS).low * 1e9


def at_floor(width, slew):
    return abs(width - width_floor(slew)) <= FLOOR_NS


def largest_check(check):
    """(ns, data edge, related slew, constrained slew) of the largest entry over both edges and the grid."""
    found = []
    for edge, (related, constrained, rows) in sorted(check.tables.items(), reverse=True):
        for i, row in enumerate(rows):
            for j, value in enumerate(row):
                found.append((value, edge, related[i], None if constrained is None else constrained[j]))
    return max(found, key=lambda entry: entry[0])


# ----------------------------------------------------------------------------
# LEF and template
# ----------------------------------------------------------------------------
@dataclass
class Abstract:
    width:  float
    height: float
    site:   str
    pins:   dict


def read_lef(path, name):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such LEF")
    text = path.read_text()
    macro = re.search(rf"^MACRO {re.escape(name)}\n(.*?)^END {re.escape(name)}$", text, re.S | re.M)
    if not macro:
        raise DatasheetError(f"{path}: no MACRO {name}")
    body = macro.group(1)
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
    site = re.search(r"^\s*SITE\s+(\S+)\s*;", body, re.M)
    if not size or not site:
        raise DatasheetError(f"{path}: MACRO {name} lacks SIZE or SITE")
    pins = {}
    for pin in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1$", body, re.S | re.M):
        direction = re.search(r"DIRECTION (\S+) ;", pin.group(2))
        layers = re.findall(r"LAYER (\S+) ;", pin.group(2))
        if not direction or not layers:
            raise DatasheetError(f"{path}: pin {pin.group(1)} lacks DIRECTION or LAYER")
        pins[pin.group(1)] = (direction.group(1), sorted(set(layers)))
    return Abstract(_number(size.group(1), f"{path} SIZE"), _number(size.group(2), f"{path} SIZE"),
                    site.group(1), pins)


def read_template(path=ROOT / "rules" / "template.toml"):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such template")
    data = tomllib.loads(path.read_text())
    try:
        return {data[key]["name"]: (data[key]["width"], data[key]["height"]) for key in ("site", "double_site")}
    except KeyError as error:
        raise DatasheetError(f"{path}: no {error} in a site") from None


# ----------------------------------------------------------------------------
# Specification rows, sign-off values and the pending list
# ----------------------------------------------------------------------------
@dataclass
class SpecRow:
    name:    str
    figure:  str
    unit:    str
    about:   str
    stretch: bool
    least:   float = None
    most:    float = None
    layout:  bool = False

    def margin(self, value):
        found = [sign * (value - bar) for sign, bar in ((1, self.least), (-1, self.most)) if bar is not None]
        if not found:
            raise DatasheetError(f"row {self.name} has no limit")
        return min(found)

    @property
    def limit(self):
        return " and ".join(f"{word} {bar:g}" for word, bar in (("at least", self.least), ("at most", self.most))
                            if bar is not None)


def spec_rows(config=CONFIG):
    """({cell: [SpecRow]} of the rows whose bench or size names the cell, {corner: (vdd, temp)})."""
    config = Path(config)
    if not config.is_file():
        raise DatasheetError(f"{config}: no such configuration")
    data = tomllib.loads(config.read_text())
    limits = config.parent.parent / data["include"] if "include" in data else None
    if limits is None or not limits.is_file():
        raise DatasheetError(f"{config}: its included limits file is missing")
    locked = tomllib.loads(limits.read_text())
    corners = {entry["name"]: (float(entry["vdd"]), float(entry["temp"])) for entry in locked.get("corner", [])}
    benches = {bench["name"]: bench for bench in data.get("bench", []) if "cell" in bench}
    cells = set(data.get("library", {}).get("cells", []))
    found = {}
    for entry in locked.get("spec", []) + data.get("spec", []):
        source = entry.get("figure", "").rpartition(".")[0]
        cell = benches[source]["cell"] if source in benches else source if source in cells else None
        if cell is None:
            continue
        if "min" not in entry and "max" not in entry:
            raise DatasheetError(f"{limits}: row {entry.get('name')} has no min or max")
        found.setdefault(cell, []).append(SpecRow(entry["name"], entry["figure"], entry.get("unit", ""),
                                                  entry.get("about", ""), bool(entry.get("stretch", False)),
                                                  entry.get("min"), entry.get("max"),
                                                  "no_corners" in benches.get(source, {})))
    return found, corners


def where_words(where, corners, timeless=False):
    """'ss temp=-40 vdd=1.95' as 'ss, 1.95 V, -40 C'."""
    words = where.split()
    if not words or words[0] not in corners:
        raise DatasheetError(f"sign-off point '{where}' names no corner of the specification")
    if timeless:
        return "layout"
    vdd, temp = corners[words[0]]
    for word in words[1:]:
        name, _, value = word.partition("=")
        if name not in ("vdd", "temp") or not value:
            raise DatasheetError(f"sign-off point '{where}': cannot read '{word}'")
        if name == "vdd":
            vdd = _number(value, f"sign-off point '{where}'")
        else:
            temp = _number(value, f"sign-off point '{where}'")
    return f"{words[0]}, {vdd:.2f} V, {temp:g} C"


def read_values(path):
    """{row: [(value, where)]} from a sign-off run's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no sign-off values; run 'signoff run signoff/sleepshift.toml' first")
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != SPEC_COLUMNS:
            raise DatasheetError(f"{path}: header {header}, not {SPEC_COLUMNS}")
        values = {}
        for number, record in enumerate(reader, start=2):
            if len(record) != len(SPEC_COLUMNS):
                raise DatasheetError(f"{path}:{number}: {len(record)} fields, not {len(SPEC_COLUMNS)}")
            row, where, value, _, netlist = record
            if netlist != "layout":
                raise DatasheetError(f"{path}:{number}: row {row} was simulated on the {netlist}, not the layout")
            values.setdefault(row, []).append((_number(value, f"{path}:{number}"), where))
    return values


def read_run(values_path):
    """(date, verdict, checks left out) of the sign-off run that wrote values_path."""
    values_path = Path(values_path)
    report = values_path.parent.parent / "report.json"
    if not report.is_file():
        raise DatasheetError(f"{report}: no report, so the sign-off run that wrote {values_path} did not finish")
    try:
        data = json.loads(report.read_text())
        verdict, left_out = data["verdict"], list(data.get("not_run") or [])
    except (ValueError, KeyError) as error:
        raise DatasheetError(f"{report}: cannot read its verdict ({error})") from None
    stamp = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d"), verdict, left_out


def read_pending(path=PENDING):
    """[(key, reason)] of the pending list."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no pending list")
    found = []
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            found.append((key, reason.strip()))
    return found


def pending_reason(pending, key):
    for pattern, reason in pending:
        if fnmatch.fnmatchcase(key, pattern):
            return reason
    return None


@dataclass
class Margin:
    row:    SpecRow
    value:  float = None
    where:  str = ""
    margin: float = None
    status: str = ""
    reason: str = ""
    stale:  bool = False


def margins(rows, values, pending, corners):
    """A Margin for each row: its worst value over the run's points and whether it is met."""
    found = []
    for row in rows:
        reason = None if row.stretch else pending_reason(pending, f"sleepshift:spec:{row.name}")
        if row.name not in values:
            if not row.stretch and not reason:
                raise DatasheetError(f"row {row.name} has no value in the sign-off run and no pending row")
            found.append(Margin(row, status="not measured" + ", pending" * bool(reason), reason=reason or ""))
            continue
        value, where = min(values[row.name], key=lambda pair: row.margin(pair[0]))
        margin = row.margin(value) + 0.0
        status = "met" if margin >= 0 else "pending" if reason else "not met"
        found.append(Margin(row, value, where_words(where, corners, row.layout), margin, status,
                            reason if margin < 0 and reason else "", margin >= 0 and bool(reason)))
    return found


# ----------------------------------------------------------------------------
# Comparison with the kit and input load
# ----------------------------------------------------------------------------
def read_comparison(path, cell):
    """(kit cell, {(figure, condition): (ours, kit, unit, run)}) of the rows a datasheet needs."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no comparison with the kit; run the comparison generator first")
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != COMPARE_COLUMNS:
            raise DatasheetError(f"{path}: header {header}, not {COMPARE_COLUMNS}")
        rows = {}
        for number, record in enumerate(reader, start=2):
            if len(record) != len(COMPARE_COLUMNS):
                raise DatasheetError(f"{path}:{number}: {len(record)} fields, not {len(COMPARE_COLUMNS)}")
            entry = dict(zip(COMPARE_COLUMNS, record))
            if entry["cell"] == cell:
                rows[(entry["figure"], entry["condition"])] = entry
    if not rows:
        raise DatasheetError(f"{path}: no row of {cell}; run the comparison generator first")
    wanted = [("area_um2", "")] + [("static_max_pa", condition) for condition, _ in KIT_CONDITIONS]
    if cell_record(cell).input_supply:
        wanted += [(figure, comparison.SHIFTER_POINT) for figure in comparison.SHIFTER_DELAYS]
    found, kits = {}, set()
    for key in wanted:
        if key not in rows:
            raise DatasheetError(f"{path}: no row of {cell} with figure {key[0]} and condition '{key[1]}'")
        entry = rows[key]
        where = f"{path}: {cell} {key[0]} {key[1]}".rstrip()
        ours, kit = _number(entry["ours"], where), _number(entry["kit"], where)
        if kit <= 0:
            raise DatasheetError(f"{where}: kit figure {kit} gives no ratio")
        if not entry["run"].strip():
            raise DatasheetError(f"{where}: no run named")
        found[key] = (ours, kit, entry["unit"], entry["run"].strip())
        kits.add(entry["kit_cell"])
    if len(kits) != 1:
        raise DatasheetError(f"{path}: {cell} is compared with {sorted(kits)}, not one kit cell")
    kit = kits.pop()
    named = [part.strip() for part in kit.split("+")]
    if named != list(cell_record(cell).kit):
        raise DatasheetError(f"{path}: {cell} is compared with {kit}, its record names "
                             f"{' + '.join(cell_record(cell).kit)}")
    return kit, found


def read_input_load(path, cell):
    """{corner: [(pin, slew ns, rising fF, falling fF)]} of doc/input_load.rst."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no input load table")
    lines = path.read_text().splitlines()
    found = {}
    for k, line in enumerate(lines):
        match = re.fullmatch(rf"{re.escape(cell)}, (\w+)", line)
        if not match:
            continue
        rows, rules = [], 0
        for text in lines[k + 2:]:
            if text.startswith("==="):
                rules += 1
                if rules == 3:
                    break
                continue
            if rules == 2:
                words = text.split()
                if len(words) != 4:
                    raise DatasheetError(f"{path}: {cell}, {match.group(1)}: cannot read '{text}'")
                rows.append((words[0], *(_number(word, f"{path}: {cell}") for word in words[1:])))
        if rules != 3 or not rows:
            raise DatasheetError(f"{path}: {cell}, {match.group(1)}: the table is not complete")
        found[match.group(1)] = rows
    if not found:
        raise DatasheetError(f"{path}: no input load of {cell}")
    return found


# ----------------------------------------------------------------------------
# reStructuredText
# ----------------------------------------------------------------------------
def table(header, rows):
    widths = [max(len(str(row[k])) for row in [header] + rows) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [rule, line(header), rule] + [line(row) for row in rows] + [rule, ""]


def heading(number, title):
    text = f"{number}. {title}"
    return [text, "-" * len(text), ""]


def _fF(picofarads):
    return f"{picofarads * 1000:.3f}"


def _pA(value):
    return f"{0.0 if abs(value) < 0.0005 else value:.3f}"


def _point(slew, load):
    return f"{slew:g} ns and {load * 1000:g} fF"


def _edge(arc, output_edge):
    if arc.kind != "combinational":
        return f"{arc.pin} {'rises' if arc.kind == 'rising_edge' else 'falls'}"
    if arc.sense not in ("positive_unate", "negative_unate"):
        raise DatasheetError(f"arc from {arc.pin}: a combinational arc that is {arc.sense}")
    rises = (arc.sense == "positive_unate") == (output_edge == "rise")
    return f"{arc.pin} {'rises' if rises else 'falls'}"


def _level(gate):
    return "high" if gate.transparent else "low"


# ----------------------------------------------------------------------------
# One datasheet
# ----------------------------------------------------------------------------
@dataclass
class Sources:
    libraries:  list
    lef:        Path
    template:   dict
    rows:       dict
    corners:    dict
    spec:       Path
    values:     dict
    run:        tuple
    pending:    list
    comparison: Path
    input_load: Path


def _function_section(number, cells):
    tt = cells["tt"]
    function = function_of(tt)
    lines = heading(number, "Function")
    sentence = f"The cell computes {tt.output} = {tt.function.strip('()')}"
    if tt.shifter:
        lines.append(sentence + ", with A taken from the input domain VPWRIN and X driven on VPWR.")
    else:
        lines.append(sentence + ", with every signal on VPWR.")
    found = cell_record(tt.name)
    if found.enable is not None:
        pin, asserted = found.enable
        lines.append(f"While {pin} is {'high' if asserted else 'low'}, X is held at {found.clamp()} whatever "
                     f"the level of A.")
    lines += ["", "The truth table is given below.", ""]
    rows = [[*(str(state[name]) for name in function.inputs), str(function(state))] for state in function.states()]
    return lines + table([*function.inputs, tt.output], rows)


def _latch_function_section(number, cells, gate):
    tt = cells["tt"]
    output, data, enable = tt.output, gate.data, gate.enable
    closed, closing = ("low", "fell") if gate.transparent else ("high", "rose")
    lines = heading(number, "Function")
    lines += ["The cell is an isolation latch with every signal on VPWR.",
              f"While {enable} is {_level(gate)}, the latch is transparent and {output} follows {data}.",
              f"While {enable} is {closed}, {output} holds the stored value whatever the level of {data}.",
              f"The stored value is the level of {data} when {enable} {closing}.",
              f"Before the domain that drives {data} powers down, {enable} must be driven {closed} with the setup "
              f"and hold of section 5 met, and it must stay {closed} until {data} is valid again.",
              f"The Liberty models the cell with a latch group ({tt.latch.state}, data_in {tt.latch.data_in}, enable "
              f"{tt.latch.enable}) whose state drives {output}.", "",
              "The function table is given below.", ""]
    rows = []
    for levels in itertools.product((0, 1), repeat=2):
        state = dict(zip((data, enable), levels))
        held = state[enable] != gate.transparent
        rows.append([str(state[data]), str(state[enable]), "stored value" if held else str(state[data])])
    return lines + table([data, enable, output], rows)


def _pin_section(number, cells, abstract):
    lines = heading(number, "Pins")
    lines += ["The pins are listed below with their layer in the committed LEF (written by ``make cells``), their "
              "supply domain and, for inputs, the rising and falling capacitance of the committed Liberty (written "
              "by ``make lib``) at tt and ss.", ""]
    rows = []
    for name, (direction, layers) in sorted(abstract.pins.items()):
        tt, ss = cells["tt"], cells["ss"]
        if name in tt.pg_pins:
            domain = PG_WORDS.get(tt.pg_pins[name], tt.pg_pins[name])
            if tt.pg_pins[name] == "primary_power":
                domain += f", {tt.library.voltages[name]:.2f} V at tt, {ss.library.voltages[name]:.2f} V at ss"
            rows.append([name, direction.lower(), ", ".join(layers), domain, "", ""])
            continue
        if name not in tt.pins or name not in ss.pins:
            raise DatasheetError(f"{tt.name}: LEF pin {name} is in neither Liberty's pins")
        pin, pin_ss = tt.pins[name], ss.pins[name]
        if pin.direction != direction.lower():
            raise DatasheetError(f"{tt.name}: pin {name} is {direction} in the LEF and {pin.direction} in the Liberty")
        caps = ["", ""]
        if pin.direction == "input":
            caps = [f"{_fF(pin.rise_cap)} / {_fF(pin.fall_cap)}", f"{_fF(pin_ss.rise_cap)} / {_fF(pin_ss.fall_cap)}"]
        rows.append([name, pin.direction, ", ".join(layers), pin.level or pin.power or "VPWR", *caps])
    missing = sorted(set(cells["tt"].pins) - set(abstract.pins))
    if missing:
        raise DatasheetError(f"{cells['tt'].name}: Liberty pins {missing} are not in the LEF")
    return lines + table(["pin", "direction", "layer", "domain", "tt rise / fall (fF)", "ss rise / fall (fF)"], rows)


def _size_section(number, name, abstract, template):
    if abstract.site not in template:
        raise DatasheetError(f"{name}: site {abstract.site} is not in the row template")
    site_width, site_height = template[abstract.site]
    sites = abstract.width / site_width
    if abs(sites - round(sites)) > 1e-6 or abs(abstract.height - site_height) > 1e-6:
        raise DatasheetError(f"{name}: {abstract.width} by {abstract.height} um does not fit site {abstract.site}")
    lines = heading(number, "Size and placement")
    lines.append(f"The cell is {abstract.width:.2f} um wide and {abstract.height:.2f} um high "
                 f"({abstract.width * abstract.height:.4f} um2) in the committed LEF.")
    lines.append(f"Its width is {round(sites)} sites of {abstract.site}, which is {site_width:.2f} um by "
                 f"{site_height:.2f} um.")
    if site_height > 2.72 + 1e-6:
        lines.append("It spans two rows, with VGND at y = 0 and 5.44 um and VPWR at y = 2.72 um, and is placed with "
                     f"``initialize_floorplan -additional_sites {abstract.site}``.")
        lines.append("VPWRIN is a vertical met2 pin on a met2 track inside the cell.")
    else:
        lines.append("It has VGND at y = 0 and VPWR at y = 2.72 um and abuts the cells of sky130_fd_sc_hd in a row.")
    lines.append("The cell contains no taps, so ``sky130_fd_sc_hd__tapvpwrvgnd_1`` must be placed in the rows.")
    return lines + [""]


def _timing_section(number, cells, gate=None):
    lines = heading(number, "Timing")
    points = ", ".join(f"({k + 1}) {_point(*point)}" for k, point in enumerate(POINTS))
    lines += [f"Delays and output transitions are read from the committed Liberty (written by ``make lib``) at "
              f"three points of input transition and load: {points}.",
              "Point 2 lies between grid points and is interpolated bilinearly, and it is the point at which the "
              "Verilog specify delays are taken.",
              "Delays are taken at 50% of each swing and transitions from 20% to 80%."]
    if gate is not None:
        output, opening = cells["tt"].output, "rising" if gate.transparent else "falling"
        lines += [f"{gate.data} to {output} is taken with {gate.enable} {_level(gate)}.",
                  f"{gate.enable} to {output} is taken at the {opening} edge of {gate.enable}, which opens the latch, "
                  f"after {gate.data} has moved to the other level while the latch held, so that {output} turns at "
                  f"that edge."]
    lines += [COLD_WORDS, ""]
    for corner, cell in cells.items():
        missing = sorted(set(cell_inputs(cell)) - set(cell.arcs))
        if missing:
            raise DatasheetError(f"{cell.library.path}: cell {cell.name}: no timing from {', '.join(missing)}")
        lines += [f"The figures at {corner} ({_corner_words(cell)}) are given below in ns.", ""]
        rows = []
        for pin, arc in sorted(cell.arcs.items()):
            for edge, delay, slew in (("rise", "cell_rise", "rise_transition"), ("fall", "cell_fall", "fall_transition")):
                figures = []
                for point in POINTS:
                    figures += [f"{timing_point(cell.library, cell, pin, delay, *point):.4f}",
                                f"{timing_point(cell.library, cell, pin, slew, *point):.4f}"]
                rows.append([_edge(arc, edge), f"{cell.output} {edge}s", *figures])
        header = ["input", "output"] + [f"{word} {k + 1}" for k in range(len(POINTS)) for word in ("delay", "slew")]
        lines += table(header, rows)
    return lines


def _checks_section(number, cells, gate):
    closing, opening = closing_edge(gate), "rising" if gate.transparent else "falling"
    data, enable, output = gate.data, gate.enable, cells["tt"].output
    lines = heading(number, "Setup, hold and pulse width")
    lines += [f"Setup and hold of {data} are taken against the {closing} edge of {enable}, which closes the latch, "
              f"and are read from the committed Liberty (written by ``make lib``) at every point of its constraint "
              f"grid ({data} setup_{closing} and hold_{closing}).",
              f"Setup is the least time from the 50% point of {data} to that of {enable} for which {output} ends at "
              f"the new level of {data}.",
              f"Hold is the least time from the 50% point of {enable} to that of {data} for which {output} keeps the "
              f"held level.",
              f"A negative setup or hold lets {data} move that long after or before the edge.",
              f"As with the delays, the two corners do not bound the setup and hold at -40 C, where the setup of "
              f"{data} is larger than in the ss tables.", ""]
    largest = []
    for corner, cell in cells.items():
        lines += [f"The setup and hold at {corner} ({_corner_words(cell)}) are given below in ns, by the edge of "
                  f"{data} and the transitions of {enable} and {data}.", ""]
        rows, columns = [], None
        for kind in ("setup", "hold"):
            check = latch_check(cell, gate, kind)
            value, edge, related, constrained = largest_check(check)
            largest.append([kind, corner, f"{value:.4f}", f"{data} {edge}s", f"{related:g}", f"{constrained:g}"])
            for edge in ("rise", "fall"):
                related, constrained, table_rows = check.tables[edge]
                if columns not in (None, constrained):
                    raise DatasheetError(f"cell {cell.name}: the setup and hold tables of {data} differ in their "
                                         f"{data} transitions")
                columns = constrained
                for slew, row in zip(related, table_rows):
                    rows.append([kind, f"{data} {edge}s", f"{slew:g}", *(f"{entry:.4f}" for entry in row)])
        header = ["check", f"{data} edge", f"{enable} (ns)", *(f"{data} {slew:g} ns" for slew in columns)]
        lines += table(header, rows)
    lines += [f"The largest setup and hold over the grid and both edges of {data} are given below, with the point at "
              f"which they occur.", ""]
    lines += table(["check", "corner", "largest (ns)", f"{data} edge", f"{enable} (ns)", f"{data} (ns)"], largest)

    widths = {}
    for corner, cell in cells.items():
        check = latch_check(cell, gate, "width")
        related, _, (row,) = check.tables["rise" if gate.transparent else "fall"]
        widths[corner] = dict(zip(related, row))
    slews = list(widths["tt"])
    if any(list(found) != slews for found in widths.values()):
        raise DatasheetError(f"cell {cells['tt'].name}: the pulse width tables of the corners have other "
                             f"{enable} transitions")
    lines += [f"The minimum width of a {_level(gate)} pulse of {enable}, from its {opening} to its {closing} 50% "
              f"point, for which {output} takes the new level of {data}, is given below in ns by the transition of "
              f"{enable}.",
              f"The Liberty holds one width for both edges of {data}, the larger of the two that the characteriser "
              f"finds."]
    rows, floors = [], False
    for slew in slews:
        row = [f"{slew:g}"]
        for corner in cells:
            width = widths[corner][slew]
            row.append(f"{width:.4f}, floor" if at_floor(width, slew) else f"{width:.4f}")
            floors |= at_floor(width, slew)
        rows.append(row)
    if floors:
        lines.append("A width marked floor is the narrowest pulse that the characteriser tries at that transition, "
                     f"whose edges just meet at full swing, and {output} took the new level of {data} even then, so "
                     "the cell may take a narrower pulse.")
    return lines + [""] + table([f"{enable} (ns)", *cells], rows)


def _corner_words(cell):
    words = f"{cell.library.voltage:.2f} V, {cell.library.temperature:g} C"
    if "VPWRIN" in cell.pg_pins:
        words += f", VPWRIN {cell.library.voltages['VPWRIN']:.2f} V"
    return words


def _latch_leakage_section(number, cells, gate):
    output = cells["tt"].output
    lines = heading(number, "Static current")
    lines += ["The current drawn from each supply pin in each state is the leakage power of that pin in the "
              "committed Liberty (written by ``make lib``) divided by the pin's voltage.",
              f"While {gate.enable} is {'low' if gate.transparent else 'high'}, each input state is given with both "
              f"stored values of {output}.",
              "The column VPWR + VPB is the sum that the static bench of sign-off judges at its largest over the "
              "states.", ""]
    for corner, cell in cells.items():
        currents = leakage_currents(cell.library, cell)
        lines += [f"The currents at {corner} ({_corner_words(cell)}) are given below in pA.", ""]
        rows = []
        for state, condition in latch_states(cell, gate):
            found = currents[condition]
            if not {"VPWR", "VPB"} <= found.keys():
                raise DatasheetError(f"{cell.library.path}: cell {cell.name}: state {condition} lacks VPWR or VPB")
            level = output_level(gate, state)
            rows.append([str(state.levels[gate.data]), str(state.levels[gate.enable]),
                         f"{level}, stored" if state.stored is not None else str(level),
                         _pA(found["VPWR"]), _pA(found["VPB"]), _pA(found["VPWR"] + found["VPB"])])
        lines += table([gate.data, gate.enable, output, "VPWR", "VPB", "VPWR + VPB"], rows)
    return lines


def _leakage_section(number, cells):
    lines = heading(number, "Static current")
    lines += ["The current drawn from each supply pin in each input state is the leakage power of that pin in the "
              "committed Liberty (written by ``make lib``) divided by the pin's voltage.",
              "The column VPWR + VPB is the sum that the static bench of sign-off judges at its largest over the "
              "states.", ""]
    for corner, cell in cells.items():
        states = leakage_currents(cell.library, cell)
        pgs = [pg for pg in ("VPWR", "VPB", "VPWRIN") if any(pg in currents for currents in states.values())]
        lines += [f"The currents at {corner} ({_corner_words(cell)}) are given below in pA.", ""]
        rows = []
        for when, currents in sorted(states.items()):
            if not {"VPWR", "VPB"} <= currents.keys():
                raise DatasheetError(f"{cell.library.path}: cell {cell.name}: state {when} lacks VPWR or VPB")
            rows.append([when, *(_pA(currents.get(pg, 0.0)) for pg in pgs), _pA(currents["VPWR"] + currents["VPB"])])
        lines += table(["state", *pgs, "VPWR + VPB"], rows)
    return lines


def _margin_section(number, name, sources):
    date, verdict, left_out = sources.run
    found = margins(sources.rows.get(name, []), sources.values, sources.pending, sources.corners)
    binding = [m for m in found if not m.row.stretch]
    stretch = [m for m in found if m.row.stretch]
    if not binding:
        raise DatasheetError(f"{name}: no binding specification row")
    lines = heading(number, "Specification margins")
    run = f"the sign-off run of {date} (``signoff run signoff/sleepshift.toml``, verdict {verdict})"
    if left_out:
        run += f", which left out {', '.join(left_out)}"
    lines += [f"The binding rows of the locked specification, which describes each of them, are listed below "
              f"with the worst value of {run}.",
              "The margin is the distance of that value from the limit, negative where the limit is missed.",
              "A missed row is pending when the pending list gives its reason.", ""]
    lines += table(["row", "worst", "at", "limit", "margin", "status"], [_margin_row(m) for m in binding])
    for m in binding:
        if m.stale:
            print(f"note: {m.row.name} is met in the sign-off run, so its pending row should be removed", file=sys.stderr)
    reasons = [m for m in binding if m.reason]
    if reasons:
        lines += ["The reasons that the pending list gives for those rows are quoted below.", ""]
        lines += table(["row", "reason"], [[m.row.name, m.reason] for m in reasons])
    if stretch:
        lines += ["The stretch rows, which gate nothing, are listed apart below.", ""]
        lines += table(["row", "worst", "at", "limit", "margin", "status"], [_margin_row(m) for m in stretch])
    return lines


def _margin_row(margin):
    row = margin.row
    if margin.value is None:
        return [row.name, "", "", f"{row.limit} {row.unit}".strip(), "", margin.status]
    return [row.name, f"{margin.value:.4g} {row.unit}".strip(), margin.where, f"{row.limit} {row.unit}".strip(),
            f"{margin.margin:+.4g}", margin.status]


def _kit_section(number, name, sources):
    found = read_comparison(sources.comparison, name)
    lines = heading(number, "Comparison with the kit")
    kit, figures = found
    runs = sorted({figure[3] for figure in figures.values()})
    lines += [f"The cell is compared below with {kit}, from ``doc/comparison.csv`` (run {', '.join(runs)}).",
              "A ratio below 1 is in favour of this cell.", ""]
    rows = []
    ours, theirs, unit, _ = figures[("area_um2", "")]
    rows.append(["area", "", f"{ours:.4g} {unit}", f"{theirs:.4g} {unit}", f"{ours / theirs:.3f}"])
    for condition, words in KIT_CONDITIONS:
        ours, theirs, unit, _ = figures[("static_max_pa", condition)]
        rows.append(["static current, VPWR + VPB", words, f"{ours:.4g} {unit}", f"{theirs:.4g} {unit}",
                     f"{ours / theirs:.3f}"])
    delays = [(figure, figures[(figure, comparison.SHIFTER_POINT)]) for figure in comparison.SHIFTER_DELAYS
              if (figure, comparison.SHIFTER_POINT) in figures]
    point = f"tt, 25 C, {comparison.SHIFTER_RAMP_NS:g} ns, {comparison.SHIFTER_LOAD_PF * 1000:g} fF"
    for figure, (ours, theirs, unit, _) in delays:
        if unit != "ns":
            raise DatasheetError(f"{sources.comparison}: {name} {figure} is in {unit}, not ns")
        edge = "rising" if figure == "delay_rise_ns" else "falling"
        rows.append([f"delay A to X, X {edge}", point, f"{ours * 1000:.1f} ps", f"{theirs * 1000:.1f} ps",
                     f"{ours / theirs:.3f}"])
    lines += table(["figure", "condition", "this cell", "kit", "ratio"], rows)
    if delays:
        slower = [figure.split("_")[1] for figure, (ours, theirs, _, _) in delays if ours > theirs]
        words = {"rise": "rising", "fall": "falling"}
        lines += [f"The delays are taken with a straight ramp on A of {comparison.SHIFTER_RAMP_NS:g} ns from 0% to "
                  f"100% of VPWRIN, VPWR at 1.80 V and VPWRIN at 1.20 V, and from 50% of A to 50% of X.",
                  "Those of this cell come from its sign-off extraction, on which its Liberty is characterised, and "
                  "those of the kit cell from its extraction with capacitors only."]
        if slower:
            lines.append(f"This cell is slower than the kit cell on the {' and '.join(words[e] for e in slower)} "
                         f"{'edge' if len(slower) == 1 else 'edges'} of X at that point.")
        else:
            lines.append("Neither edge of X of this cell is slower than that of the kit cell at that point.")
        lines.append("")
    return lines


def _input_load_section(number, name, sources):
    loads = read_input_load(sources.input_load, name)
    lines = heading(number, "Input load")
    lines += ["A of a shifter draws the contention charge of the input stage, which grows with a slower edge.",
              "The load at each input transition of the grid is given below, from ``doc/input_load.rst`` "
              "(written by ``make lib``), as charge over swing at the lightest load, in fF.", ""]
    corners = sorted(loads)
    rows = {}
    for corner in corners:
        for pin, slew, rising, falling in loads[corner]:
            rows.setdefault((pin, slew), {})[corner] = (rising, falling)
    body = []
    for (pin, slew), by_corner in sorted(rows.items()):
        if set(by_corner) != set(corners):
            raise DatasheetError(f"{sources.input_load}: {name} {pin} at {slew} ns is not given at every corner")
        body.append([pin, f"{slew:g}", *(f"{value:.3f}" for corner in corners for value in by_corner[corner])])
    return lines + table(["pin", "transition (ns)", *(f"{c} {edge}" for c in corners for edge in ("rising", "falling"))],
                         body)


def off_domain_currents(spec_folder, name):
    """{(corner, vdd, temp): pA} of i_off_domain_pa in the static bench logs of a sign-off run."""
    folder = Path(spec_folder) / f"static_{name.removeprefix('sleepshift__')}"
    logs = sorted(folder.glob("*/command.log"))
    if not logs:
        raise DatasheetError(f"{folder}: no static bench logs in the sign-off run")
    found = {}
    for log in logs:
        text = log.read_text()
        header = re.search(rf"^static bench of {re.escape(name)} at (\S+) C, VPWR (\S+) V", text, re.M)
        figure = re.findall(r"^i_off_domain_pa = (\S+)$", text, re.M)
        if not header or len(figure) != 1:
            raise DatasheetError(f"{log}: no bench header or no single i_off_domain_pa")
        corner = log.parent.name.split("_")[0]
        point = (corner, _number(header.group(2), str(log)), _number(header.group(1), str(log)))
        found[point] = _number(figure[0], str(log))
    return found


def _supply_order_section(number, name, cells, sources):
    lines = heading(number, "Supply order")
    if "SLEEP" in cells["tt"].pins:
        lines.append("Before the input domain powers down, SLEEP must be asserted, so that the input path is cut, "
                     "the pair is set to its A-low state and X is held low.")
        lines.append("SLEEP must stay high until VPWRIN and A are valid again.")
        lines.append("The static figures of section 6 include the states with VPWRIN at 0 V and SLEEP high.")
        lines += ["", VPWR_OFF_WORDS,
                  "SLEEP cannot block this path, because it is driven from the VPWR domain and is low while VPWR is "
                  "off.", VPWR_OFF_RUN]
        return lines + [""]
    currents = off_domain_currents(Path(sources.spec).parent, name)
    lines.append("With VPWRIN at 0 V the pair of this cell is held only by leakage, and its output stage can draw "
                 "far more than in operation.")
    lines.append("An input domain that powers down therefore needs sleepshift__lsupiso0_1 with SLEEP asserted "
                 "in place of this cell.")
    lines += ["", f"The largest current from VPWR and VPB over both pair states with VPWRIN and A at 0 V is given "
              f"below, as the static bench of the sign-off run of {sources.run[0]} printed it (i_off_domain_pa, "
              f"reported and not judged).", ""]
    rows = [[f"{corner}, {vdd:.2f} V, {temp:g} C", f"{value:.1f}"] for (corner, vdd, temp), value in
            sorted(currents.items())]
    return lines + table(["condition", "VPWR + VPB (pA)"], rows) + [VPWR_OFF_WORDS, VPWR_OFF_RUN, ""]


def datasheet(name, sources):
    cells = {}
    for corner, library in sources.libraries:
        cell = library_cell(library, name)
        cell.library = library
        cells[corner] = cell
    abstract = read_lef(sources.lef / f"{name}.lef", name)
    lines = [f".. Generated by sleepshift.views.datasheet from the Liberty, LEF, sign-off values and "
             f"doc/comparison.csv; do not edit.", "", "=" * len(name), name, "=" * len(name), ""]
    gate = latch_of(cells["tt"])
    if gate is not None:
        sections = [lambda n: _latch_function_section(n, cells, gate),
                    lambda n: _pin_section(n, cells, abstract),
                    lambda n: _size_section(n, name, abstract, sources.template),
                    lambda n: _timing_section(n, cells, gate),
                    lambda n: _checks_section(n, cells, gate),
                    lambda n: _latch_leakage_section(n, cells, gate),
                    lambda n: _margin_section(n, name, sources),
                    lambda n: _kit_section(n, name, sources)]
    else:
        sections = [lambda n: _function_section(n, cells),
                    lambda n: _pin_section(n, cells, abstract),
                    lambda n: _size_section(n, name, abstract, sources.template),
                    lambda n: _timing_section(n, cells),
                    lambda n: _leakage_section(n, cells),
                    lambda n: _margin_section(n, name, sources),
                    lambda n: _kit_section(n, name, sources)]
    if cells["tt"].shifter:
        sections += [lambda n: _input_load_section(n, name, sources), lambda n: _supply_order_section(n, name, cells, sources)]
    for number, section in enumerate(sections, start=1):
        lines += section(number)
    return "\n".join(lines).rstrip() + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="sleepshift.views.datasheet")
    parser.add_argument("--spec", default=str(SPEC), help="spec/values.csv of a finished sign-off run")
    parser.add_argument("--comparison", default=str(COMPARE), help="comparison with the kit (CSV)")
    parser.add_argument("--pending", default=str(PENDING), help="pending list")
    parser.add_argument("--input-load", default=str(LOADS), help="input load table (reStructuredText)")
    parser.add_argument("--lib", default=str(LIBERTY[0][1].parent), help="folder of Liberty views")
    parser.add_argument("--lef", default=str(ROOT / "lef"), help="folder of LEF views")
    parser.add_argument("--out", default=str(OUT), help="folder of datasheets")
    parser.add_argument("cells", nargs="*", help="cells (default: every cell with a record)")
    args = parser.parse_args(argv)

    try:
        libraries = [(corner, read_liberty(Path(args.lib) / path.name)) for corner, path in LIBERTY]
        sources = Sources(libraries, Path(args.lef), read_template(), *spec_rows(), Path(args.spec), read_values(args.spec), read_run(args.spec),
                          read_pending(args.pending), Path(args.comparison), Path(args.input_load))
        texts = {name: datasheet(name, sources) for name in args.cells or CELLS}
    except DatasheetError as error:
        print(f"sleepshift.views.datasheet: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (out / f"{name}.rst").write_text(text)
        print(f"{out / name}.rst: {len(text.splitlines())} lines")
    return 0


if __name__ == "__main__":
    sys.exit(main())
