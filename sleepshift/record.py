# ----------------------------------------------------------------------------
# record.py  cell records beside the schematics, read and checked
# ----------------------------------------------------------------------------
"""One record per cell, cells/<cell>.toml, beside its schematic."""

import functools
import importlib
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from sleepshift import cdl, logic
from sleepshift.rules import ROOT

# ----------------------------------------------------------------------------
# Format
# ----------------------------------------------------------------------------
# key: (type, required)
TOP = {
    "function":  (str, True),
    "output":    (str, True),
    "drive":     (int, True),
    "height":    (str, True),
    "kit":       (list, True),
    "ports":     (list, True),
    "placement": (dict, True),
    "bench":     (dict, True),
    "enable":    (dict, False),
    "char":      (dict, False),
}
PORT      = {"name": (str, True), "role": (str, True), "supply": (str, False), "liberty": (list, False)}
PLACEMENT = {"family": (str, True), "draw": (str, True)}
ENABLE    = {"pin": (str, True), "asserted": (int, True)}
CHAR      = {"settle_ns": (float, True)}
BENCH     = {"states": (list, True), "pair": (list, False), "internal": (list, False),
             "floating": (list, False)}
STATE     = {"levels": (dict, True), "domain": (str, True), "pair": (str, False),
             "undriven": (list, False)}

ROLES     = ("input", "output", "power", "ground", "body")
SUPPLIES  = ("VPWR", "VPWRIN", "VGND")
DOMAINS   = ("VPWR", "VPWRIN")
HEIGHTS   = ("single", "double")
FAMILIES  = ("clamps", "shifters")
LIBERTY   = ("isolation_cell_data_pin", "isolation_cell_enable_pin", "level_shifter_data_pin")
PAIR      = {"set": True, "reset": False}
PININFO   = {"input": "I", "output": "O", "power": "I", "ground": "I", "body": "I"}
KIT       = "sky130_fd_sc_hd__"
NAME      = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class RecordError(ValueError):
    """A record that cannot be read or disagrees with its schematic."""


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Port:
    name:    str
    role:    str
    supply:  str
    liberty: tuple


@dataclass(frozen=True)
class State:
    levels:   dict
    domain:   bool             # input domain powered
    pair:     object           # True: first pair node high, False: low, None: no pair
    undriven: tuple


@dataclass(frozen=True)
class Record:
    name:      str
    path:      Path
    function:  logic.Function
    output:    str
    drive:     int
    height:    str
    kit:       tuple
    ports:     tuple
    family:    str
    draw:      str
    enable:    object          # (pin, asserted level) or None
    settle_ns: object          # float or None for the characteriser's default
    pair:      tuple
    internal:  tuple
    floating:  tuple
    states:    tuple

    def port(self, name):
        for port in self.ports:
            if port.name == name:
                return port
        raise KeyError(name)

    @property
    def port_names(self):
        return tuple(port.name for port in self.ports)

    @property
    def inputs(self):
        return tuple(port.name for port in self.ports if port.role == "input")

    @property
    def input_supply(self):
        """The input domain's supply pin, or '' when every input is on VPWR."""
        return "VPWRIN" if any(port.name == "VPWRIN" for port in self.ports) else ""

    def domain_of(self, name):
        return self.port(name).supply

    def clamp(self):
        """Level of the output with the enable asserted, or None for a cell without an enable."""
        if self.enable is None:
            return None
        pin, asserted = self.enable
        levels = set()
        for state in self.function.states():
            if state[pin] == asserted:
                levels.add(self.function(state))
        if len(levels) != 1:
            raise RecordError(f"{self.path}: enable: the output is not held at one level while {pin} is "
                              f"{asserted}")
        return levels.pop()


# ----------------------------------------------------------------------------
# Checks of the raw table
# ----------------------------------------------------------------------------
def _typed(value, kind):
    if kind is float:
        return isinstance(value, (int, float)) and not isinstance(value, bool)
    if kind is int:
        return isinstance(value, int) and not isinstance(value, bool)
    return isinstance(value, kind)


def _table(path, where, table, format):
    """Refuse unknown keys, missing required keys and wrong types of one table."""
    if not isinstance(table, dict):
        raise RecordError(f"{path}: {where}: is not a table")
    for key in table:
        if key not in format:
            raise RecordError(f"{path}: {_join(where, key)}: unknown key")
    for key, (kind, required) in format.items():
        if key not in table:
            if required:
                raise RecordError(f"{path}: {_join(where, key)}: missing key")
            continue
        if not _typed(table[key], kind):
            raise RecordError(f"{path}: {_join(where, key)}: is a {type(table[key]).__name__}, "
                              f"not a {kind.__name__}")
    return table


def _join(where, key):
    return f"{where}.{key}" if where else key


def _strings(path, where, values, allowed=None, names=False):
    for k, value in enumerate(values):
        if not isinstance(value, str):
            raise RecordError(f"{path}: {where}[{k}]: is a {type(value).__name__}, not a str")
        if allowed is not None and value not in allowed:
            raise RecordError(f"{path}: {where}[{k}]: '{value}' is not one of {', '.join(allowed)}")
        if names and not NAME.fullmatch(value):
            raise RecordError(f"{path}: {where}[{k}]: '{value}' is not a net name")
    if len(set(values)) != len(values):
        raise RecordError(f"{path}: {where}: names a value twice")
    return tuple(values)


def _choice(path, where, value, allowed):
    if value not in allowed:
        raise RecordError(f"{path}: {where}: '{value}' is not one of {', '.join(allowed)}")
    return value


# ----------------------------------------------------------------------------
# Parts
# ----------------------------------------------------------------------------
def _ports(path, raw):
    ports = []
    for k, entry in enumerate(raw):
        where = f"ports[{k}]"
        _table(path, where, entry, PORT)
        role = _choice(path, f"{where}.role", entry["role"], ROLES)
        signal = role in ("input", "output", "body")
        if signal and "supply" not in entry:
            raise RecordError(f"{path}: {where}.supply: missing key")
        if not signal and "supply" in entry:
            raise RecordError(f"{path}: {where}.supply: a {role} pin has no supply")
        supply = ""
        if signal:
            supply = _choice(path, f"{where}.supply", entry["supply"], DOMAINS if role == "input" else SUPPLIES)
        liberty = _strings(path, f"{where}.liberty", entry.get("liberty", []), LIBERTY)
        if liberty and role != "input":
            raise RecordError(f"{path}: {where}.liberty: only inputs have Liberty roles")
        ports.append(Port(entry["name"], role, supply, liberty))
    names = [port.name for port in ports]
    if len(set(names)) != len(names):
        raise RecordError(f"{path}: ports: names a port twice")
    return tuple(ports)


def _states(path, raw, inputs, pair, internal, powered_inputs):
    states = []
    for k, entry in enumerate(raw):
        where = f"bench.states[{k}]"
        _table(path, where, entry, STATE)
        levels = entry["levels"]
        if set(levels) != set(inputs):
            raise RecordError(f"{path}: {where}.levels: gives {sorted(levels)}, the inputs are {sorted(inputs)}")
        for name in inputs:
            if not _typed(levels[name], int) or levels[name] not in (0, 1):
                raise RecordError(f"{path}: {where}.levels.{name}: '{levels[name]}' is not 0 or 1")
        domain = _choice(path, f"{where}.domain", entry["domain"], ("on", "off")) == "on"
        if not domain and not powered_inputs:
            raise RecordError(f"{path}: {where}.domain: a cell without an input supply has no off state")
        if not domain and any(levels[name] for name in powered_inputs):
            raise RecordError(f"{path}: {where}.levels: an input of the input domain is high with the domain off")
        if pair and "pair" not in entry:
            raise RecordError(f"{path}: {where}.pair: missing key")
        if not pair and "pair" in entry:
            raise RecordError(f"{path}: {where}.pair: the cell has no pair")
        state_pair = PAIR[_choice(path, f"{where}.pair", entry["pair"], tuple(PAIR))] if pair else None
        undriven = _strings(path, f"{where}.undriven", entry.get("undriven", []), internal)
        states.append(State({name: levels[name] for name in inputs}, domain, state_pair, undriven))

    # every input vector with the domain on, once
    seen = [tuple(state.levels.values()) + (state.domain, state.pair) for state in states]
    if len(set(seen)) != len(seen):
        raise RecordError(f"{path}: bench.states: lists a state twice")
    on = sorted(tuple(state.levels.values()) for state in states if state.domain)
    every = sorted(tuple((k >> (len(inputs) - 1 - j)) & 1 for j in range(len(inputs)))
                   for k in range(2 ** len(inputs)))
    if on != every:
        raise RecordError(f"{path}: bench.states: the powered states are not every input vector once")
    return tuple(states)


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------
def pininfo(path):
    """Direction of each port from the schematic's *.PININFO line."""
    lines = [line for line in Path(path).read_text().splitlines() if line.startswith("*.PININFO")]
    if len(lines) != 1:
        raise RecordError(f"{path}: {len(lines)} *.PININFO lines, not one")
    found = {}
    for word in lines[0].split()[1:]:
        name, _, direction = word.partition(":")
        if direction not in ("I", "O", "B"):
            raise RecordError(f"{path}: unread *.PININFO entry '{word}'")
        found[name] = direction
    return found


def check_schematic(record, schematic):
    """Ports of the record against the .SUBCKT line and *.PININFO of the schematic."""
    path = record.path
    try:
        sub = cdl.read(schematic, record.name)
    except cdl.CdlError as error:
        raise RecordError(f"{path}: ports: {error}") from None
    if list(sub.ports) != list(record.port_names):
        raise RecordError(f"{path}: ports: {' '.join(record.port_names)} disagree with the schematic's "
                          f"{' '.join(sub.ports)}")
    directions = pininfo(schematic)
    for k, port in enumerate(record.ports):
        if directions.get(port.name) != PININFO[port.role]:
            raise RecordError(f"{path}: ports[{k}].role: {port.name} is {port.role}, the schematic gives "
                              f"{directions.get(port.name, 'nothing')}")
    nets = set(sub.nets())
    for key in ("pair", "internal", "floating"):
        for node in getattr(record, key):
            if node not in nets or node in record.port_names:
                raise RecordError(f"{path}: bench.{key}: {node} is not an internal net of the schematic")


# ----------------------------------------------------------------------------
# Loading
# ----------------------------------------------------------------------------
def parse(text, path, name):
    """A record from TOML text; the schematic is not read."""
    try:
        raw = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: not TOML ({error})") from None
    _table(path, "", raw, TOP)
    placement = _table(path, "placement", raw["placement"], PLACEMENT)
    bench = _table(path, "bench", raw["bench"], BENCH)
    enable = _table(path, "enable", raw["enable"], ENABLE) if "enable" in raw else None
    char = _table(path, "char", raw["char"], CHAR) if "char" in raw else None

    # ports and function
    ports = _ports(path, raw["ports"])
    names = [port.name for port in ports]
    inputs = [port.name for port in ports if port.role == "input"]
    outputs = [port.name for port in ports if port.role == "output"]
    for pin, role in (("VGND", "ground"), ("VNB", "body"), ("VPB", "body"), ("VPWR", "power")):
        if pin not in names or ports[names.index(pin)].role != role:
            raise RecordError(f"{path}: ports: no {role} pin {pin}")
    if outputs != [raw["output"]]:
        raise RecordError(f"{path}: output: '{raw['output']}' is not the one output port of {outputs}")
    try:
        function = logic.Function(raw["function"])
    except logic.LogicError as error:
        raise RecordError(f"{path}: function: {error}") from None
    if sorted(function.inputs) != sorted(inputs):
        raise RecordError(f"{path}: function: reads {function.inputs}, the input ports are {sorted(inputs)}")
    powered = [port.name for port in ports if port.role == "input" and port.supply == "VPWRIN"]
    if powered and "VPWRIN" not in names:
        raise RecordError(f"{path}: ports: an input is on VPWRIN and the cell has no VPWRIN pin")
    if "VPWRIN" in names and ports[names.index("VPWRIN")].role != "power":
        raise RecordError(f"{path}: ports: VPWRIN is not a power pin")

    # cell
    if raw["drive"] < 1:
        raise RecordError(f"{path}: drive: {raw['drive']} is not a positive drive")
    height = _choice(path, "height", raw["height"], HEIGHTS)
    kit = _strings(path, "kit", raw["kit"])
    if not kit or any(not cell.startswith(KIT) for cell in kit):
        raise RecordError(f"{path}: kit: names no cell of the kit ({KIT}*)")
    family = _choice(path, "placement.family", placement["family"], FAMILIES)
    if not NAME.fullmatch(placement["draw"]):
        raise RecordError(f"{path}: placement.draw: '{placement['draw']}' is not a function name")
    if enable is not None:
        if enable["pin"] not in inputs or ports[names.index(enable["pin"])].supply != "VPWR":
            raise RecordError(f"{path}: enable.pin: {enable['pin']} is not an input on VPWR")
        if enable["asserted"] not in (0, 1):
            raise RecordError(f"{path}: enable.asserted: {enable['asserted']} is not 0 or 1")
        enable = (enable["pin"], enable["asserted"])
    settle = None
    if char is not None:
        settle = float(char["settle_ns"])
        if not settle > 0:
            raise RecordError(f"{path}: char.settle_ns: {settle} is not positive")
    for k, port in enumerate(ports):
        if "isolation_cell_enable_pin" in port.liberty and (enable is None or port.name != enable[0]):
            raise RecordError(f"{path}: ports[{k}].liberty: {port.name} is not the enable")
        if "level_shifter_data_pin" in port.liberty and port.supply != "VPWRIN":
            raise RecordError(f"{path}: ports[{k}].liberty: {port.name} is not on the input supply")

    # bench
    internal = _strings(path, "bench.internal", bench.get("internal", []), names=True)
    pair = _strings(path, "bench.pair", bench.get("pair", []), internal)
    if pair and len(pair) != 2:
        raise RecordError(f"{path}: bench.pair: names {len(pair)} nodes, not two")
    floating = _strings(path, "bench.floating", bench.get("floating", []), internal)
    states = _states(path, bench["states"], inputs, pair, internal, powered)

    record = Record(name, Path(path), function, raw["output"], raw["drive"], height, kit, ports, family,
                    placement["draw"], enable, settle, pair, internal, floating, states)
    record.clamp()
    return record


def load(path, schematic=None, name=None):
    """Read cells/<cell>.toml and check it against its schematic (cells/<cell>.cdl by default)."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    record = parse(path.read_text(), path, name or path.stem)
    schematic = Path(schematic) if schematic else path.with_suffix(".cdl")
    if not schematic.is_file():
        raise RecordError(f"{path}: ports: no schematic {schematic}")
    check_schematic(record, schematic)
    return record


def load_all(folder=ROOT / "cells"):
    """Every record of a folder by cell name; each schematic must have a record and each record a schematic."""
    folder = Path(folder)
    records = {path.stem: path for path in folder.glob("*.toml")}
    schematics = {path.stem for path in folder.glob("*.cdl")}
    if not records:
        raise RecordError(f"{folder}: no records")
    for name in sorted(schematics - set(records)):
        raise RecordError(f"{folder / (name + '.cdl')}: no record {name}.toml beside it")
    return {name: load(records[name]) for name in sorted(records)}


# ----------------------------------------------------------------------------
# The library, as every tool reads it
# ----------------------------------------------------------------------------
@functools.cache
def library(folder=ROOT / "cells"):
    """Every record of cells/, read once per process."""
    return load_all(folder)


def get(name):
    """The record of one cell of the library."""
    found = library()
    if name not in found:
        raise RecordError(f"{name}: no record cells/{name}.toml (cells: {', '.join(found)})")
    return found[name]


def placement(found):
    """The function of sleepshift/cells/<family>.py that the record names."""
    module = importlib.import_module(f"sleepshift.cells.{found.family}")
    draw = getattr(module, found.draw, None)
    if not callable(draw):
        raise RecordError(f"{found.path}: placement.draw: sleepshift/cells/{found.family}.py has no "
                          f"function {found.draw}")
    return draw
