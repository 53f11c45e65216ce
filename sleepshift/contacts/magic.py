# ----------------------------------------------------------------------------
# magic.py  Magic resistance extraction and its network
# ----------------------------------------------------------------------------
"""Runs extresist on a GDS cell and reads the .res.ext network."""

import os
import re
import shutil
import signal
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from sleepshift import kit

# ----------------------------------------------------------------------------
# Styles and limits
# ----------------------------------------------------------------------------
STYLES       = ("ngspice()", "ngspice(hrhc)", "ngspice(lrlc)")
TIME_LIMIT_S = 300
DONE_MARK    = "SLEEPSHIFT_MAGIC_DONE"
ERROR_MARK   = "SLEEPSHIFT_MAGIC_ERROR"
TECH_MARK    = "SLEEPSHIFT_MAGIC_TECH"

# extresist skips the unlabelled nets, and says only this, when no cell is selected
FATAL_LINES  = ("Couldn't find def", "Couldn't open output file")

# The kit's ngspice styles set `lambda 1E6` so that ext2spice writes microns;
# the scale line's length factor is centimicrons times that factor.
LAMBDA_FACTOR   = 1e6
UNIT_RANGE_UM   = (0.0005, 0.05)
TERMINAL_ROLES  = ("gate", "source", "drain")
# Magic writes a diode's own diffusion first, then the well around it
DIODE_ROLES     = {"sky130_fd_pr__diode_pw2nd_05v5": ("cathode", "anode")}
SUFFIX          = re.compile(r"^(?P<net>.+)\.(?P<kind>[tnr])(?P<index>\d+)$")
TOKEN           = re.compile(r'"[^"]*"|\S+')
# `extract unique` renames all but one of the unconnected pieces that share
# a label (the two VGND rails of a double-height cell) to NAME_uqN
UNIQUE          = re.compile(r"^(?P<name>.+)_uq[0-9]+$")


class MagicError(RuntimeError):
    """A Magic run that failed, timed out or left no output."""


class NetworkError(ValueError):
    """A network file that cannot be read or solved."""


# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------
def rcfile():
    try:
        return kit.path("libs.tech", "magic", f"{kit.name()}.magicrc")
    except kit.KitError as error:
        raise MagicError(str(error)) from None


def tech_commands(tech):
    """Replace the start-up file's tech by a copy of the same technology."""
    return [
        "set kit [tech name]",
        f"tech load {{{tech}}} -noprompt",
        "if {[tech name] ne $kit} {error \"tech [tech name] is not the kit's $kit\"}",
        # grid scaling as in the start-up file
        "if {[lindex [tech lambda] 1] < 2} {scalegrid 1 2}",
        f"puts \"{TECH_MARK} [tech filename]\"",
    ]


def script_text(gds, cell, style, tech=None, unique=True):
    commands = "\n".join((tech_commands(tech) if tech else []) + [
        f"gds read {{{gds}}}",
        f"if {{[lsearch -exact [cellname list allcells] {{{cell}}}] < 0}} {{error \"no cell {cell} in the GDS\"}}",
        f"load {{{cell}}}",
        "select top cell",
        f"extract style {style}",
    ] + (["extract unique"] if unique else []) + [
        "extract do resistance",
        "extract all",
        "extresist all",
    ])
    return (f"if {{[catch {{\n{commands}\n}} message]}} {{\n"
            f"    puts \"{ERROR_MARK}: $message\"\n"
            f"}} else {{\n"
            f"    puts \"{DONE_MARK}\"\n"
            f"}}\nquit -noprompt\n")


def extract(gds, cell, style, folder, timeout=TIME_LIMIT_S, tech=None, unique=True):
    """Extract one cell in one style; returns (res_ext, ext) paths.

    With tech, Magic loads that tech file in place of the kit's own after its
    start-up file, and the run fails unless Magic reports that file loaded.
    """
    if style not in STYLES:
        raise MagicError(f"unknown extraction style {style!r} (known: {', '.join(STYLES)})")
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise MagicError(f"{gds}: no such GDS")
    if tech is not None:
        tech = Path(tech).resolve()
        if not tech.is_file():
            raise MagicError(f"{tech}: no such tech file")
    if shutil.which("magic") is None:
        raise MagicError("magic is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ext = folder / f"{cell}.ext"
    res_ext = folder / f"{cell}.res.ext"
    for stale in (ext, res_ext):
        stale.unlink(missing_ok=True)

    script = folder / "extract.tcl"
    script.write_text(script_text(gds, cell, style, tech, unique))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile()), script.name]
    # Magic's launcher starts wish in a child: a time-out ends the whole group.
    process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               stdin=subprocess.DEVNULL, text=True, start_new_session=True)
    try:
        log, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired as error:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise MagicError(f"{cell} {style}: Magic timed out after {timeout} s") from error
    (folder / "magic.log").write_text(log)

    # verdict of the run
    errors = [line for line in log.splitlines() if line.startswith(ERROR_MARK)
              or line.startswith(FATAL_LINES)]
    if errors:
        raise MagicError(f"{cell} {style}: {errors[0]}")
    if process.returncode != 0:
        raise MagicError(f"{cell} {style}: Magic exited with {process.returncode}")
    if DONE_MARK not in log:
        raise MagicError(f"{cell} {style}: Magic stopped before the end of its script")
    if tech is not None:
        loaded = [line.split(maxsplit=1)[-1] for line in log.splitlines() if line.startswith(TECH_MARK)]
        if [Path(name).resolve() for name in loaded] != [tech]:
            raise MagicError(f"{cell} {style}: Magic reports tech {loaded or 'none'}, not {tech}")
    for path in (ext, res_ext):
        if not path.is_file() or path.stat().st_size == 0:
            raise MagicError(f"{cell} {style}: {path.name} was not written")
    written = _header(ext).get("style")
    if written != style:
        raise MagicError(f"{cell}: {ext.name} has style {written}, not {style}")
    return res_ext, ext


def _header(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        parts = line.split(maxsplit=1)
        if parts and parts[0] in ("tech", "style", "version", "scale"):
            values[parts[0]] = parts[1] if len(parts) > 1 else ""
    return values


# ----------------------------------------------------------------------------
# Network
# ----------------------------------------------------------------------------
def port_name(net):
    """The label of a net that `extract unique` may have renamed."""
    match = UNIQUE.match(net)
    return match.group("name") if match else net


@dataclass
class Node:
    name:  str
    net:   str
    x:     float
    y:     float
    cap:   float


@dataclass
class Terminal:
    role:  str
    node:  str
    net:   str


@dataclass
class Device:
    model:     str
    x:         float
    y:         float
    w:         float
    l:         float
    terminals: dict
    body:      str

    def terminal(self, role):
        return self.terminals[role]


@dataclass
class Diode:
    model:     str
    x:         float
    y:         float
    area:      float
    perim:     float
    terminals: dict


@dataclass
class Graph:
    """One net: its nodes and resistors (ohm)."""

    net:       str
    nodes:     dict = field(default_factory=dict)
    resistors: list = field(default_factory=list)
    extracted: bool = True

    def neighbours(self, name):
        found = []
        for a, b, ohms in self.resistors:
            if a == name:
                found.append((b, ohms))
            elif b == name:
                found.append((a, ohms))
        return found


@dataclass
class Network:
    unit_um:  float
    nets:     dict
    devices:  list
    ports:    dict
    aliases:  dict
    diodes:   list = field(default_factory=list)

    def graph(self, net):
        net = self.aliases.get(net, net)
        if net not in self.nets:
            raise NetworkError(f"no net {net} in the network")
        return self.nets[net]

    def unextracted(self):
        """Nets that Magic wrote without a resistor network."""
        return sorted(net for net, graph in self.nets.items() if not graph.extracted)

    def net_of(self, node):
        for graph in self.nets.values():
            if node in graph.nodes:
                return graph
        raise NetworkError(f"no node {node} in the network")


def _unquote(token, where):
    if len(token) < 2 or token[0] != '"' or token[-1] != '"':
        raise NetworkError(f"{where}: {token} is not a quoted name")
    return token[1:-1]


def _number(token, where):
    try:
        return float(token)
    except ValueError:
        raise NetworkError(f"{where}: {token!r} is not a number") from None


def _scale(tokens, where):
    if len(tokens) != 4:
        raise NetworkError(f"{where}: scale line needs three values")
    rscale, cscale, lscale = (_number(t, where) for t in tokens[1:])
    unit_um = lscale / LAMBDA_FACTOR / 100.0
    if not UNIT_RANGE_UM[0] <= unit_um <= UNIT_RANGE_UM[1]:
        raise NetworkError(f"{where}: length scale {tokens[3]} gives {unit_um} um, "
                           f"outside {UNIT_RANGE_UM} um")
    return rscale / 1000.0, cscale, unit_um


def _net_name(node):
    match = SUFFIX.match(node)
    return match.group("net") if match else node


def _bare(net):
    return net[:-1] if net.endswith(("#", "!")) else net


def _lines(path):
    path = Path(path)
    if not path.is_file():
        raise NetworkError(f"{path}: no such file")
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.strip():
            yield f"{path.name}:{number}", TOKEN.findall(line)


def _triples(rest, roles, where):
    if len(rest) != 3 * len(roles):
        raise NetworkError(f"{where}: device needs {', '.join(roles)} terminals")
    terminals = {}
    for role, index in zip(roles, range(0, len(rest), 3)):
        name = _unquote(rest[index], where)
        _number(rest[index + 1], where)
        if not re.fullmatch(r"[0-9]+(,[0-9]+)?", rest[index + 2]):
            raise NetworkError(f"{where}: terminal attributes {rest[index + 2]!r} are garbled")
        terminals[role] = name
    return terminals


def _device(tokens, where, unit_um, with_size):
    """A device line: model, corner, [params], body, then (name, length, attributes) triples.

    A MOS device has w and l in the .ext file; a diode is known by its model
    and has area and perimeter there (its body is written as None). A line
    with neither fails.
    """
    if len(tokens) < 8 or tokens[1] != "msubckt":
        raise NetworkError(f"{where}: device line is not an msubckt device")
    model = tokens[2]
    x, y = (_number(t, where) * unit_um for t in tokens[3:5])
    rest = tokens[7:]
    params = {}
    while rest and not rest[0].startswith('"'):
        key, equals, value = rest.pop(0).partition("=")
        if not equals:
            raise NetworkError(f"{where}: {key!r} is not a parameter")
        params[key] = _number(value, where)
    if not rest:
        raise NetworkError(f"{where}: device has no body terminal")
    body = _unquote(rest.pop(0), where)

    # diode by model name
    if model in DIODE_ROLES:
        if with_size and not {"a", "p"} <= params.keys():
            raise NetworkError(f"{where}: diode {model} has no area and perimeter")
        terminals = _triples(rest, DIODE_ROLES[model], where)
        return Diode(model, x, y, params.get("a", 0.0) * unit_um ** 2, params.get("p", 0.0) * unit_um,
                     terminals)

    # MOS device
    if with_size and not {"w", "l"} <= params.keys():
        raise NetworkError(f"{where}: device {model} is of an unknown kind: no w and l, and no known diode")
    terminals = _triples(rest, TERMINAL_ROLES, where)
    return Device(model, x, y, params.get("w", 0.0) * unit_um, params.get("l", 0.0) * unit_um,
                  terminals, body)


def _read_ext(path):
    """Ports, nets and devices of a flat .ext file."""
    scale = None
    ports, nets, devices, aliases = {}, set(), [], {}
    for where, tokens in _lines(path):
        key = tokens[0]
        if key in ("timestamp", "version", "tech", "style", "resistclasses", "parameters"):
            continue
        if key == "scale":
            scale = _scale(tokens, where)
            continue
        if scale is None:
            raise NetworkError(f"{where}: {key} line before the scale line")
        unit_um = scale[2]
        if key == "port" and len(tokens) == 8:
            name = _unquote(tokens[1], where)
            box = [_number(t, where) * unit_um for t in tokens[3:7]]
            ports[name] = (box, tokens[7])
        elif key in ("node", "substrate") and len(tokens) >= 7:
            nets.add(_unquote(tokens[1], where))
        elif key == "cap" and len(tokens) == 4:
            _number(tokens[3], where)
        elif key == "equiv" and len(tokens) == 3:
            first, second = (_unquote(t, where) for t in tokens[1:])
            aliases[second] = first
        elif key == "device":
            devices.append(_device(tokens, where, unit_um, with_size=True))
        else:
            raise NetworkError(f"{where}: unparsed line starting {key!r}")
    if scale is None:
        raise NetworkError(f"{path}: no scale line")
    return scale, ports, nets, devices, aliases


def read_network(res_ext, ext):
    """The resistor network of each net, devices with terminal nodes, and ports."""
    (rscale, _, unit_um), ports, ext_nets, ext_devices, aliases = _read_ext(ext)
    scale = None
    graphs = {}
    owner = {}
    resistors = []
    res_devices = {}
    for where, tokens in _lines(res_ext):
        key = tokens[0]
        if key == "scale":
            scale = _scale(tokens, where)
            if abs(scale[2] - unit_um) > 1e-12 or scale[0] != rscale:
                raise NetworkError(f"{where}: scale differs from the .ext file")
            continue
        if scale is None:
            raise NetworkError(f"{where}: {key} line before the scale line")
        if key == "killnode" and len(tokens) == 2:
            net = _unquote(tokens[1], where)
            if net not in ext_nets:
                raise NetworkError(f"{where}: killnode of {net}, which is no net of the .ext file")
        elif key == "rnode" and len(tokens) == 7:
            name = _unquote(tokens[1], where)
            _, cap, x, y, _ = (_number(t, where) for t in tokens[2:])
            net = _net_name(name)
            node = Node(name, net, x * unit_um, y * unit_um, cap * scale[1])
            graph = graphs.setdefault(net, Graph(net))
            if name in graph.nodes:
                # Magic writes a labelled node once per label; the copies must agree.
                known = graph.nodes[name]
                if abs(known.x - node.x) > 1e-9 or abs(known.y - node.y) > 1e-9:
                    raise NetworkError(f"{where}: node {name} written again at another place")
                known.cap += node.cap
            else:
                graph.nodes[name] = node
                owner[name] = net
        elif key == "resist" and len(tokens) == 4:
            a, b = (_unquote(t, where) for t in tokens[1:3])
            ohms = _number(tokens[3], where) * rscale
            if not ohms > 0:
                raise NetworkError(f"{where}: resistor of {ohms} ohm")
            resistors.append((where, a, b, ohms))
        elif key == "device":
            device = _device(tokens, where, unit_um, with_size=False)
            res_devices[(device.model, round(device.x, 6), round(device.y, 6))] = device
        else:
            raise NetworkError(f"{where}: unparsed line starting {key!r}")
    if scale is None:
        raise NetworkError(f"{res_ext}: no scale line")

    # resistors join declared nodes of one net
    for where, a, b, ohms in resistors:
        for name in (a, b):
            if name not in owner:
                raise NetworkError(f"{where}: resistor to node {name}, which has no rnode line")
        if owner[a] != owner[b]:
            raise NetworkError(f"{where}: resistor joins nets {owner[a]} and {owner[b]}")
        graphs[owner[a]].resistors.append((a, b, ohms))

    # nets that Magic left without a network keep their single .ext node
    for net in ext_nets:
        bare = _bare(net)
        if bare not in graphs:
            node = Node(net, bare, float("nan"), float("nan"), 0.0)
            graphs[bare] = Graph(bare, {net: node}, extracted=False)
            owner[net] = bare
        if bare != net:
            aliases[net] = bare

    # devices: size from the .ext file, terminal nodes from the .res.ext file
    matched = []
    for device in ext_devices:
        key = (device.model, round(device.x, 6), round(device.y, 6))
        matched.append((device, res_devices.pop(key, None)))
    if res_devices:
        model, x, y = next(iter(res_devices))
        raise NetworkError(f"{res_ext}: device {model} at ({x:.3f}, {y:.3f}) is not in the .ext file")

    devices, diodes = [], []
    for device, resolved in matched:
        nodes = resolved.terminals if resolved else device.terminals
        terminals = {}
        for role in device.terminals:
            node = nodes[role]
            if node not in owner:
                raise NetworkError(f"{res_ext}: {device.model} at ({device.x:.3f}, {device.y:.3f}) "
                                   f"{role} node {node} is in no network")
            net = owner[node]
            expected = aliases.get(device.terminals[role], device.terminals[role])
            if net != expected:
                raise NetworkError(f"{res_ext}: {device.model} at ({device.x:.3f}, {device.y:.3f}) "
                                   f"{role} is on {net} in the network but {expected} in the .ext file")
            terminals[role] = Terminal(role, node, net)
        if isinstance(device, Diode):
            diodes.append(Diode(device.model, device.x, device.y, device.area, device.perim, terminals))
            continue
        body = resolved.body if resolved else device.body
        devices.append(Device(device.model, device.x, device.y, device.w, device.l, terminals, body))

    return Network(unit_um, graphs, devices, ports, aliases, diodes)


# ----------------------------------------------------------------------------
# Effective resistance
# ----------------------------------------------------------------------------
def _group(graph, ends, where):
    names = {ends} if isinstance(ends, str) else set(ends)
    if not names:
        raise NetworkError(f"{graph.net}: empty node set at the {where} end")
    for name in names:
        if name not in graph.nodes:
            raise NetworkError(f"{graph.net}: no node {name}")
    return names


def resistance(graph, a, b):
    """Effective resistance (ohm) between node sets a and b, each shorted together."""
    first = _group(graph, a, "first")
    second = _group(graph, b, "second")
    if first & second:
        raise NetworkError(f"{graph.net}: nodes {sorted(first & second)} are at both ends")

    # merge each end into one node
    index = {}
    for name in graph.nodes:
        if name in first:
            index[name] = 0
        elif name in second:
            index[name] = 1
    for name in graph.nodes:
        if name not in index:
            index[name] = len(set(index.values()))

    # only the part of the net that the first end reaches
    reached = {0}
    links = [(index[p], index[q], ohms) for p, q, ohms in graph.resistors]
    for _ in range(len(graph.nodes) + 1):
        grown = reached | {q for p, q, _ in links if p in reached} | {p for p, q, _ in links if q in reached}
        if grown == reached:
            break
        reached = grown
    if 1 not in reached:
        raise NetworkError(f"{graph.net}: {sorted(first)} and {sorted(second)} are not connected")

    order = {node: position for position, node in enumerate(sorted(reached))}
    size = len(order)
    laplacian = numpy.zeros((size, size))
    for p, q, ohms in links:
        if p == q or p not in order:
            continue
        i, j = order[p], order[q]
        conductance = 1.0 / ohms
        laplacian[i, i] += conductance
        laplacian[j, j] += conductance
        laplacian[i, j] -= conductance
        laplacian[j, i] -= conductance

    # ground the second end, drive 1 A into the first
    keep = [order[node] for node in sorted(reached) if node != 1]
    reduced = laplacian[numpy.ix_(keep, keep)]
    current = numpy.zeros(len(keep))
    current[keep.index(order[0])] = 1.0
    try:
        voltage = numpy.linalg.solve(reduced, current)
    except numpy.linalg.LinAlgError as error:
        raise NetworkError(f"{graph.net}: singular network ({error})") from None
    return float(voltage[keep.index(order[0])])
