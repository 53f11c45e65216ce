# ----------------------------------------------------------------------------
# test_magic_network.py  Magic network reader, solver and runner
# ----------------------------------------------------------------------------
import re
import shutil
from collections import Counter

import pytest

from conftest import ROOT, generate_cell
from sleepshift import cdl
from sleepshift.contacts import magic
from sleepshift.contacts.magic import Graph, MagicError, NetworkError, Node

CELL      = "sleepshift__iso1p_1"
ROLES     = ("gate", "source", "drain")
SIZE_UM   = 0.001
PLACE_UM  = 0.006


# ----------------------------------------------------------------------------
# Cell generated and extracted at test time
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    generate_cell(folder, CELL)
    return folder / "gds" / f"{CELL}.gds"


@pytest.fixture(scope="module")
def pair(gds, tmp_path_factory):
    """The (res_ext, ext) pair of the generated cell, nominal style."""
    return magic.extract(gds, CELL, "ngspice()", tmp_path_factory.mktemp("extracted"))


@pytest.fixture(scope="module")
def schematic():
    return cdl.read(ROOT / "cells" / f"{CELL}.cdl", CELL)


def copied(pair, tmp_path, change=None):
    """A copy of the extracted pair, the .res.ext text optionally changed."""
    res_ext, ext = tmp_path / f"{CELL}.res.ext", tmp_path / f"{CELL}.ext"
    text = pair[0].read_text()
    res_ext.write_text(change(text) if change else text)
    shutil.copy(pair[1], ext)
    return res_ext, ext


def chain(*resistors):
    nodes = {name: Node(name, "n", 0.0, 0.0, 0.0) for a, b, _ in resistors for name in (a, b)}
    return Graph("n", nodes, list(resistors))


def far_ends(network, terminal):
    """The port of the terminal's net, else every other source or drain node on it."""
    if terminal.net in network.ports:
        return {terminal.net}
    return {t.node for device in network.devices for role, t in device.terminals.items()
            if role != "gate" and t.net == terminal.net and t.node != terminal.node}


# ----------------------------------------------------------------------------
# Line edits of a Magic file
# ----------------------------------------------------------------------------
def find(text, key, test=lambda tokens: True):
    """Index and tokens of the first line starting with key that passes test."""
    for index, line in enumerate(text.splitlines()):
        tokens = magic.TOKEN.findall(line)
        if tokens and tokens[0] == key and test(tokens):
            return index, tokens
    pytest.fail(f"no {key} line to edit")


def rewritten(text, index, tokens=None):
    """The text with one line replaced by tokens, or removed."""
    lines = text.splitlines()
    if tokens is None:
        del lines[index]
    else:
        lines[index] = " ".join(tokens)
    return "\n".join(lines) + "\n"


def unit_um(text):
    _, tokens = find(text, "scale")
    return float(tokens[3]) / magic.LAMBDA_FACTOR / 100.0


def net_of(node):
    return magic.SUFFIX.match(node).group("net")


# .res.ext device line: device msubckt model x y x2 y2 body, then gate, source, drain triples
GATE = 8


# ----------------------------------------------------------------------------
# Broken variants of the extracted .res.ext
# ----------------------------------------------------------------------------
def garbled_value(text):
    index, tokens = find(text, "resist")
    tokens[3] = tokens[3][:1] + "x" + tokens[3][2:]
    return rewritten(text, index, tokens), re.escape(f"{tokens[3]!r} is not a number")


def missing_value(text):
    index, tokens = find(text, "resist")
    return rewritten(text, index, tokens[:3]), r"unparsed line starting 'resist'"


def unquoted_name(text):
    index, tokens = find(text, "rnode")
    tokens[1] = tokens[1].strip('"')
    return rewritten(text, index, tokens), re.escape(f"{tokens[1]} is not a quoted name")


def stray_line(text):
    return text + "fet nfet 1 2 3 4\n", r"unparsed line starting 'fet'"


def missing_node(text):
    # a labelled node can have two rnode lines: take a node written once
    written = Counter(magic.TOKEN.findall(line)[1] for line in text.splitlines() if line.startswith("rnode"))
    _, tokens = find(text, "resist", lambda tokens: written[tokens[1]] == 1)
    index, _ = find(text, "rnode", lambda rnode: rnode[1] == tokens[1])
    return (rewritten(text, index),
            re.escape(f"resistor to node {tokens[1][1:-1]}, which has no rnode line"))


def no_scale(text):
    index, _ = find(text, "scale")
    return rewritten(text, index), r"line before the scale line"


def small_scale(text):
    index, tokens = find(text, "scale")
    tokens[3] = "0.5"
    return rewritten(text, index, tokens), r"outside"


def lost_gate(text):
    index, tokens = find(text, "device")
    net = net_of(tokens[GATE][1:-1])
    lost = next(f"{net}.t{n}" for n in range(100, 200) if f'"{net}.t{n}"' not in text)
    tokens[GATE] = f'"{lost}"'
    return rewritten(text, index, tokens), re.escape(f"gate node {lost} is in no network")


def foreign_gate(text):
    index, tokens = find(text, "device")
    net = net_of(tokens[GATE][1:-1])
    _, other = find(text, "device", lambda device: net_of(device[GATE][1:-1]) != net)
    tokens[GATE] = other[GATE]
    foreign = net_of(other[GATE][1:-1])
    return (rewritten(text, index, tokens),
            re.escape(f"gate is on {foreign} in the network but {net} in the .ext file"))


def moved_device(text):
    index, tokens = find(text, "device")
    tokens[3] = str(int(tokens[3]) + 1)
    x, y = (int(t) * unit_um(text) for t in tokens[3:5])
    return (rewritten(text, index, tokens),
            re.escape(f"device {tokens[2]} at ({x:.3f}, {y:.3f}) is not in the .ext file"))


# ----------------------------------------------------------------------------
# Solver against hand figures
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("first, second", [(100.0, 300.0), (300.0, 100.0)])
def test_series_and_parallel(first, second):
    series = chain(("a", "m", first), ("m", "b", second))
    assert magic.resistance(series, "a", "b") == pytest.approx(400.0)
    assert magic.resistance(series, "b", "a") == pytest.approx(400.0)

    parallel = chain(("a", "b", first), ("b", "a", second))
    assert magic.resistance(parallel, "a", "b") == pytest.approx(75.0)
    assert magic.resistance(parallel, "b", "a") == pytest.approx(75.0)


def test_shorted_far_end_and_bridge():
    fork = chain(("a", "b", 100.0), ("a", "c", 300.0), ("b", "c", 50.0))
    assert magic.resistance(fork, "a", {"b", "c"}) == pytest.approx(75.0)
    assert magic.resistance(fork, {"b", "c"}, "a") == pytest.approx(75.0)
    # a to b: 100 in parallel with 300 + 50
    assert magic.resistance(fork, "a", "b") == pytest.approx(100.0 * 350.0 / 450.0)


def test_solver_refusals():
    split = chain(("a", "b", 10.0), ("c", "d", 10.0))
    with pytest.raises(NetworkError, match="not connected"):
        magic.resistance(split, "a", "d")
    with pytest.raises(NetworkError, match="no node z"):
        magic.resistance(split, "a", "z")
    with pytest.raises(NetworkError, match="both ends"):
        magic.resistance(split, {"a", "b"}, "b")
    with pytest.raises(NetworkError, match="empty node set"):
        magic.resistance(split, "a", set())


# ----------------------------------------------------------------------------
# Extracted network
# ----------------------------------------------------------------------------
def test_extracted_network(pair, schematic, tmp_path):
    network = magic.read_network(*copied(pair, tmp_path))
    assert network.unit_um == pytest.approx(0.005)
    assert network.unextracted() == []
    internal = set(network.nets) - set(schematic.ports)
    assert set(schematic.ports) <= set(network.nets)
    assert len(internal) == len(set(schematic.nets()) - set(schematic.ports)) == 2
    assert len(network.devices) == len(schematic.devices) == 6

    # output pair: the widest device of each type, sized as in the schematic
    nor = set()
    for name, rail in (("XMP2", "VPWR"), ("XMN2", "VGND")):
        drawn = schematic.device(name)
        device = max((d for d in network.devices if d.model == drawn.model), key=lambda d: d.w)
        assert (device.w, device.l) == pytest.approx((drawn.w, drawn.l), abs=SIZE_UM), name
        gate = device.terminals["gate"]
        assert gate.net in internal, name
        assert {t.net for t in device.terminals.values()} == {gate.net, rail, "X"}, name
        assert magic.SUFFIX.match(gate.node).group("kind") == "t", name
        assert gate.node in network.graph(gate.net).nodes, name
        nor.add(gate.net)
    assert len(nor) == 1

    # stack node: one resistor between the facing terminals of two series pfets
    (mid,) = internal - nor
    stack = network.graph(mid)
    users = sorted(((d, t.node) for d in network.devices for t in d.terminals.values() if t.net == mid),
                   key=lambda use: use[0].x)
    assert [d.model for d, _ in users] == [schematic.device("XMP0").model] * 2
    assert len(stack.resistors) == 1
    first, second, ohms = stack.resistors[0]
    assert {first, second} == {node for _, node in users}
    assert ohms > 0.0
    assert magic.resistance(stack, first, second) == pytest.approx(ohms)
    for (device, node), edge in zip(users, (users[0][0].x + users[0][0].l, users[1][0].x)):
        assert stack.nodes[node].x == pytest.approx(edge, abs=PLACE_UM), node
        assert device.y <= stack.nodes[node].y <= device.y + device.w, node

    # every terminal reaches its far end
    for device in network.devices:
        for role in ROLES:
            terminal = device.terminals[role]
            ohms = magic.resistance(network.graph(terminal.net), terminal.node, far_ends(network, terminal))
            assert 50.0 < ohms < 2000.0, (terminal.node, ohms)


@pytest.mark.parametrize("change", [garbled_value, missing_value, unquoted_name, stray_line, missing_node,
                                    no_scale, small_scale, lost_gate, foreign_gate, moved_device],
                         ids=lambda change: change.__name__)
def test_broken_network_fails(pair, tmp_path, change):
    changed, message = change(pair[0].read_text())
    res_ext, ext = copied(pair, tmp_path, lambda text: changed)
    assert res_ext.read_text() != pair[0].read_text()
    with pytest.raises(NetworkError, match=message):
        magic.read_network(res_ext, ext)


def test_missing_files_fail(pair, tmp_path):
    res_ext, ext = copied(pair, tmp_path)
    with pytest.raises(NetworkError, match="no such file"):
        magic.read_network(tmp_path / "absent.res.ext", ext)
    with pytest.raises(NetworkError, match="no such file"):
        magic.read_network(res_ext, tmp_path / "absent.ext")


def test_garbled_ext_fails(pair, tmp_path):
    res_ext, ext = copied(pair, tmp_path)
    text = ext.read_text()
    index, tokens = find(text, "device")
    position = next(i for i, token in enumerate(tokens) if token.startswith("w="))
    tokens[position] = tokens[position].replace("=", "", 1)
    ext.write_text(rewritten(text, index, tokens))
    with pytest.raises(NetworkError, match=re.escape(f"{tokens[position]!r} is not a parameter")):
        magic.read_network(res_ext, ext)


# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------
def test_real_extraction_nominal(pair, schematic):
    network = magic.read_network(*pair)
    assert network.unextracted() == []
    assert len(set(network.nets) - set(schematic.ports)) == 2
    assert len(network.devices) == 6
    for device in network.devices:
        for role in ROLES:
            terminal = device.terminals[role]
            assert network.graph(terminal.net).resistors, terminal.net
            ohms = magic.resistance(network.graph(terminal.net), terminal.node, far_ends(network, terminal))
            assert 50.0 < ohms < 2000.0, (terminal.node, ohms)


def test_runner_refusals(gds, tmp_path):
    with pytest.raises(MagicError, match="unknown extraction style"):
        magic.extract(gds, CELL, "ngspice(nokit)", tmp_path / "style")
    with pytest.raises(MagicError, match="no such GDS"):
        magic.extract(tmp_path / "absent.gds", CELL, "ngspice()", tmp_path / "absent")
    with pytest.raises(MagicError, match="no cell nocell in the GDS"):
        magic.extract(gds, "nocell", "ngspice()", tmp_path / "nocell")
    with pytest.raises(MagicError, match="timed out"):
        magic.extract(gds, CELL, "ngspice()", tmp_path / "slow", timeout=0.05)


def test_runner_without_kit_fails(gds, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(MagicError, match=r"no kit at .*nokit \(PDK_ROOT=.*, PDK=nokit\)"):
        magic.extract(gds, CELL, "ngspice()", tmp_path / "nokit")


# ----------------------------------------------------------------------------
# lsup_1: a diode, and two VGND rails made unique
# ----------------------------------------------------------------------------
LSUP  = "sleepshift__lsup_1"
DIODE = "sky130_fd_pr__diode_pw2nd_05v5"


@pytest.fixture(scope="module")
def lsup_pair(tmp_path_factory):
    """lsup_1 generated and extracted at test time, nominal style."""
    folder = tmp_path_factory.mktemp("lsup_cells")
    generate_cell(folder, LSUP)
    return magic.extract(folder / "gds" / f"{LSUP}.gds", LSUP, "ngspice()", tmp_path_factory.mktemp("lsup_ext"))


def lsup_copied(lsup_pair, tmp_path, res_change=None, ext_change=None):
    paths = []
    for source, change in zip(lsup_pair, (res_change, ext_change)):
        text = source.read_text()
        path = tmp_path / source.name
        path.write_text(change(text) if change else text)
        paths.append(path)
    return paths


def test_diode_is_read_by_its_model(lsup_pair):
    network = magic.read_network(*lsup_pair)
    schematic = cdl.read(ROOT / "cells" / f"{LSUP}.cdl", LSUP)
    (diode,) = network.diodes
    (drawn,) = schematic.diodes
    assert diode.model == drawn.model == DIODE
    assert diode.area == pytest.approx(drawn.area, abs=1e-4)
    assert diode.perim == pytest.approx(drawn.perim, abs=SIZE_UM)
    assert {role: t.net for role, t in diode.terminals.items()} == {"cathode": drawn.cathode,
                                                                    "anode": drawn.anode}
    assert len(network.devices) == len(schematic.devices)
    assert all(device.model != DIODE for device in network.devices)


def test_vgnd_rails_are_two_pieces_of_one_port(lsup_pair):
    network = magic.read_network(*lsup_pair)
    pieces = sorted(port for port in network.ports if magic.port_name(port) == "VGND")
    assert len(pieces) == 2 and "VGND" in pieces
    for piece in pieces:
        assert network.graph(piece).extracted


@pytest.mark.parametrize("net, name", [("VGND_uq0", "VGND"), ("VGND_uq12", "VGND"), ("VGND", "VGND"),
                                       ("X_uqa", "X_uqa"), ("_uq3", "_uq3")])
def test_port_name(net, name):
    assert magic.port_name(net) == name


def diode_line(text):
    return find(text, "device", lambda tokens: tokens[2] == DIODE)


def diode_without_area(text):
    index, tokens = diode_line(text)
    return rewritten(text, index, [t for t in tokens if not t.startswith("a=")]), "no area and perimeter"


def unknown_model(text):
    index, tokens = diode_line(text)
    tokens[2] = "sky130_fd_pr__res_xhigh_po_0p35"
    return rewritten(text, index, tokens), "unknown kind"


def diode_with_three_terminals(text):
    index, tokens = diode_line(text)
    return rewritten(text, index, tokens + tokens[-3:]), "needs cathode, anode terminals"


@pytest.mark.parametrize("change", [diode_without_area, unknown_model, diode_with_three_terminals])
def test_broken_diode_line_in_ext_fails(lsup_pair, tmp_path, change):
    text = lsup_pair[1].read_text()
    _, message = change(text)
    res_ext, ext = lsup_copied(lsup_pair, tmp_path, ext_change=lambda text: change(text)[0])
    with pytest.raises(NetworkError, match=message):
        magic.read_network(res_ext, ext)


def test_diode_with_mos_terminals_in_res_ext_fails(lsup_pair, tmp_path):
    """The .res.ext diode line given a MOS device's body and three terminals."""
    def change(text):
        index, tokens = diode_line(text)
        _, mos = find(text, "device", lambda tokens: tokens[2] != DIODE)
        return rewritten(text, index, tokens[:7] + mos[7:])
    res_ext, ext = lsup_copied(lsup_pair, tmp_path, res_change=change)
    with pytest.raises(NetworkError, match="needs cathode, anode terminals"):
        magic.read_network(res_ext, ext)


def test_script_splits_rails_only_when_asked():
    split = magic.script_text("/x/a.gds", "cell", "ngspice()")
    merged = magic.script_text("/x/a.gds", "cell", "ngspice()", unique=False)
    assert "extract unique" in split.splitlines()
    assert "extract unique" not in merged
    assert merged.replace("extract all", "") != merged
