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
    "latch":     (dict, False),
    "shifter":   (dict, False),
}
PORT      = {"name": (str, True), "role": (str, True), "supply": (str, False), "liberty": (list, False)}
PLACEMENT = {"family": (str, True), "draw": (str, True)}
ENABLE    = {"pin": (str, True), "asserted": (int, True)}
CHAR      = {"settle_ns": (float, True)}
SHIFTER   = {"direction": (str, True), "config": (str, True)}
LATCH     = {"data": (str, True), "enable": (str, True), "transparent": (int, True),
             "follows": (list, True), "inverts": (list, True)}
BENCH     = {"states": (list, True), "pair": (list, False), "internal": (list, False),
             "floating": (list, False)}
STATE     = {"levels": (dict, True), "domain": (str, True), "pair": (str, False),
             "undriven": (list, False), "stored": (int, False)}

ROLES     = ("input", "output", "power", "ground", "body")
SUPPLIES  = ("VPWR", "VPWRIN", "VGND")
DOMAINS   = ("VPWR", "VPWRIN")
HEIGHTS   = ("single", "double")
FAMILIES  = ("clamps", "shifters", "latches")
DIRECTION = ("up", "down")
CONFIGS   = ("sleepshift", "sleepshift_dn")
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
    stored:   object = None    # a latch's held output, 0 or 1, or None


@dataclass(frozen=True)
class Latch:
    data:        str
    enable:      str
    transparent: int           # level of the enable at which the output follows the data
    follows:     tuple         # internal nodes at the output's level
    inverts:     tuple         # internal nodes at the opposite level

    def nodes(self, stored):
        """Level of each storage node while the latch holds stored."""
        levels = {node: stored for node in self.follows}
        levels.update({node: 1 - stored for node in self.inverts})
        return levels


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
    latch:     object = None   # Latch, or None for a cell without state
    direction: str = ""        # a shifter's direction, up or down; '' for a cell on one supply
    config:    str = "sleepshift"   # the sign-off configuration that judges the cell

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

    @property
    def sequential(self):
        return self.latch is not None

    def clamp(self):
        """Level of the output with the enable asserted.

        None for a cell without an enable, and for a latch, whose output
        then holds its stored value.
        """
        if self.enable is None or self.latch is not None:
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


def _states(path, raw, inputs, pair, internal, powered_inputs, latch=None):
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
        stored = entry.get("stored")
        holds = latch is not None and levels[latch.enable] != latch.transparent
        if stored is None and holds:
            raise RecordError(f"{path}: {where}.stored: missing key (the latch holds in this state)")
        if stored is not None and not holds:
            raise RecordError(f"{path}: {where}.stored: the cell does not hold a value in this state")
        if stored is not None and stored not in (0, 1):
            raise RecordError(f"{path}: {where}.stored: '{stored}' is not 0 or 1")
        states.append(State({name: levels[name] for name in inputs}, domain, state_pair, undriven, stored))

    # every input vector with the domain on once, and a holding latch's twice
    seen = [tuple(state.levels.values()) + (state.domain, state.pair, state.stored) for state in states]
    if len(set(seen)) != len(seen):
        raise RecordError(f"{path}: bench.states: lists a state twice")
    order = lambda item: item[:-1] + (-1 if item[-1] is None else item[-1],)
    on = sorted((tuple(state.levels.values()) + (state.stored,) for state in states if state.domain), key=order)
    every = []
    for k in range(2 ** len(inputs)):
        vector = tuple((k >> (len(inputs) - 1 - j)) & 1 for j in range(len(inputs)))
        holding = latch is not None and vector[inputs.index(latch.enable)] != latch.transparent
        every += [vector + (stored,) for stored in ((0, 1) if holding else (None,))]
    if on != sorted(every, key=order):
        raise RecordError(f"{path}: bench.states: the powered states are not every input vector once"
                          + (", with both stored values where the latch holds" if latch else ""))
    return tuple(states)


def _latch(path, raw, inputs):
    if raw["data"] not in inputs:
        raise RecordError(f"{path}: latch.data: {raw['data']} is not an input")
    if raw["enable"] not in inputs or raw["enable"] == raw["data"]:
        raise RecordError(f"{path}: latch.enable: {raw['enable']} is not an input apart from the data")
    if raw["transparent"] not in (0, 1):
        raise RecordError(f"{path}: latch.transparent: {raw['transparent']} is not 0 or 1")
    follows = _strings(path, "latch.follows", raw["follows"], names=True)
    inverts = _strings(path, "latch.inverts", raw["inverts"], names=True)
    if not follows + inverts:
        raise RecordError(f"{path}: latch: names no storage node")
    if set(follows) & set(inverts):
        raise RecordError(f"{path}: latch: a node both follows and inverts the output")
    return Latch(raw["data"], raw["enable"], raw["transparent"], follows, inverts)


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
    latch = _table(path, "latch", raw["latch"], LATCH) if "latch" in raw else None
    shifter = _table(path, "shifter", raw["shifter"], SHIFTER) if "shifter" in raw else None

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
    if latch is not None:
        latch = _latch(path, latch, inputs)
    reads = sorted(inputs) if latch is None else sorted(set(inputs) - {latch.enable})
    if sorted(function.inputs) != reads:
        raise RecordError(f"{path}: function: reads {function.inputs}, the input ports are {sorted(inputs)}"
                          + (f" less the latch enable {latch.enable}" if latch else ""))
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
    if (family == "latches") != (latch is not None):
        raise RecordError(f"{path}: placement.family: {family} is for "
                          + ("a cell without state" if latch is not None else "latches, and the record has no latch"))
    if not NAME.fullmatch(placement["draw"]):
        raise RecordError(f"{path}: placement.draw: '{placement['draw']}' is not a function name")
    if enable is not None:
        if enable["pin"] not in inputs or ports[names.index(enable["pin"])].supply != "VPWR":
            raise RecordError(f"{path}: enable.pin: {enable['pin']} is not an input on VPWR")
        if enable["asserted"] not in (0, 1):
            raise RecordError(f"{path}: enable.asserted: {enable['asserted']} is not 0 or 1")
        enable = (enable["pin"], enable["asserted"])
        if latch is not None and enable != (latch.enable, 1 - latch.transparent):
            raise RecordError(f"{path}: enable: a latch isolates on its own enable {latch.enable} at "
                              f"{1 - latch.transparent}")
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
    states = _states(path, bench["states"], inputs, pair, internal, powered, latch)
    if latch is not None:
        for node in latch.follows + latch.inverts:
            if node not in internal:
                raise RecordError(f"{path}: latch: {node} is not in bench.internal")

    direction, configuration = "", "sleepshift"
    if ("VPWRIN" in names) != (shifter is not None):
        raise RecordError(f"{path}: shifter: " + ("missing table (the cell has VPWRIN)" if shifter is None
                                                   else "a cell without VPWRIN is not a shifter"))
    if shifter is not None:
        direction = _choice(path, "shifter.direction", shifter["direction"], DIRECTION)
        configuration = _choice(path, "shifter.config", shifter["config"], CONFIGS)

    record = Record(name, Path(path), function, raw["output"], raw["drive"], height, kit, ports, family,
                    placement["draw"], enable, settle, pair, internal, floating, states, latch, direction,
                    configuration)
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
