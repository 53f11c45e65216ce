# ----------------------------------------------------------------------------
# test_char.py  characteriser readings, tables and Liberty writer
# ----------------------------------------------------------------------------
import re
import shutil
from pathlib import Path

import pytest

from sleepshift import logic
from sleepshift.char import __main__ as char_main
from sleepshift.char import sim
from sleepshift.char.arcs import Arc, arcs_of, slowest
from sleepshift.char.corners import Corner
from sleepshift.logic import Function, LogicError
from sleepshift.views import liberty

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "char"
TT    = Corner("tt", "tt", 1.80, 25.0)

DEVICE = "X0 a b c d sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"


def case(name):
    return (CASES / name).read_text()


def ngspice():
    command = shutil.which("ngspice")
    assert command, "ngspice is not on PATH; the characteriser cannot run without it"
    return command


# ----------------------------------------------------------------------------
# Grid bounds
# ----------------------------------------------------------------------------
def test_committed_grid_passes():
    sim.check_grid()
    assert sim.SLEWS[0] == 0.01 and sim.SLEWS[-1] == 1.5
    assert sim.LOADS[0] == 0.0005 and sim.LOADS[-1] == 0.13


@pytest.mark.parametrize("slews, loads", [
    ((0.0099,) + sim.SLEWS[1:], sim.LOADS),
    (sim.SLEWS[:-1] + (1.5001,), sim.LOADS),
    (sim.SLEWS, (0.00049,) + sim.LOADS[1:]),
    (sim.SLEWS, sim.LOADS[:-1] + (0.1301,)),
], ids=["first-slew", "last-slew", "first-load", "last-load"])
def test_grid_just_past_a_bound_fails(slews, loads):
    with pytest.raises(sim.CharError, match="lies outside"):
        sim.check_grid(slews, loads)


@pytest.mark.parametrize("slews, loads", [
    (sim.SLEWS[:6], sim.LOADS),
    (sim.SLEWS, sim.LOADS[:6]),
], ids=["six-slews", "six-loads"])
def test_six_points_fail(slews, loads):
    with pytest.raises(sim.CharError, match="6 points, not 7"):
        sim.check_grid(slews, loads)


@pytest.mark.parametrize("slews, loads", [
    ((0.01, 0.08, 0.03, 0.2, 0.45, 0.9, 1.5), sim.LOADS),
    ((0.01, 0.03, 0.03, 0.2, 0.45, 0.9, 1.5), sim.LOADS),
    (sim.SLEWS, (0.0005, 0.002, 0.006, 0.035, 0.015, 0.075, 0.13)),
], ids=["slews-swapped", "slews-repeated", "loads-swapped"])
def test_grid_not_rising_fails(slews, loads):
    with pytest.raises(sim.CharError, match="not strictly rising"):
        sim.check_grid(slews, loads)


# ----------------------------------------------------------------------------
# Arc logs
# ----------------------------------------------------------------------------
def test_complete_arc_log_reads():
    points = sim.read_arc(case("arc_complete.txt"), TT)
    assert len(points) == 49

    # point 2 3: tin1=2.66667E-10 tout1=5.27346E-10 xa1=4.39073E-10 xb1=6.39038E-10
    point = points[(2, 3)]
    assert (point.slew, point.load) == (sim.SLEWS[2], sim.LOADS[3])
    assert point.t_out[0] - point.t_in[0] == pytest.approx(5.27346e-10 - 2.66667e-10)
    assert point.slew_out[0] == pytest.approx(6.39038e-10 - 4.39073e-10)
    assert point.slew_out[1] == pytest.approx(3.37792e-09 - 3.25638e-09)
    assert point.energy[0] == pytest.approx(-1.8 * (-3.15223e-14 + 3.7537e-16))
    assert point.charge_in == pytest.approx((3.53521e-15, -3.52286e-15))
    assert point.settled == pytest.approx((1.8, 1.56616e-09))


@pytest.mark.parametrize("name, message", [
    ("arc_tout1_empty.txt",   r"point 2 3: unread measure 'tout1='"),
    ("arc_tout1_absent.txt",  r"point 2 3: no value of tout1"),
    ("arc_garbled.txt",       r"point 4 1: unread measure 'qpwr1=-7.56048E-'"),
    ("arc_missing_point.txt", r"1 grid points have no reading"),
])
def test_faulty_arc_log_fails(name, message):
    with pytest.raises(sim.CharError, match=message):
        sim.read_arc(case(name), TT)


def test_empty_arc_log_fails():
    with pytest.raises(sim.CharError, match="49 grid points have no reading"):
        sim.read_arc("", TT)


def test_point_outside_the_grid_fails_cleanly():
    lines = case("arc_complete.txt").splitlines()
    extra = [line.replace("point 6 6 ", "point 7 6 ") for line in lines if line.startswith("point 6 6 ")]
    with pytest.raises(sim.CharError, match="outside"):
        sim.read_arc("\n".join(lines + extra), TT)


def test_point_read_twice_fails():
    lines = case("arc_complete.txt").splitlines()
    extra = [line for line in lines if line.startswith("point 3 3 ")]
    with pytest.raises(sim.CharError, match="read twice"):
        sim.read_arc("\n".join(lines + extra), TT)


# ----------------------------------------------------------------------------
# Leakage logs
# ----------------------------------------------------------------------------
def test_complete_leakage_log_reads():
    states = sim.read_leakage(case("leakage_complete.txt"), 4)
    assert sorted(states) == [0, 1, 2, 3]
    assert states[2]["VPB"] == pytest.approx(-2.83505e-12)
    assert states[2]["VPWR"] == pytest.approx(-7.9492e-14)
    assert states[2]["x"] == pytest.approx(1.8)


@pytest.mark.parametrize("name, message", [
    ("leakage_missing_state.txt", r"leakage: 3 of 4 states read"),
    ("leakage_garbled.txt",       r"leakage state 1: unread value 'VPB=nan'"),
])
def test_faulty_leakage_log_fails(name, message):
    with pytest.raises(sim.CharError, match=message):
        sim.read_leakage(case(name), 4)


def test_leakage_state_without_a_supply_fails():
    text = case("leakage_complete.txt").replace(" VNB=4.80863E-15", "")
    with pytest.raises(sim.CharError, match="leakage state 2: values"):
        sim.read_leakage(text, 4)


# ----------------------------------------------------------------------------
# Arcs from functions
# ----------------------------------------------------------------------------
def shape(arcs):
    return [(arc.pin, arc.output, arc.sense, arc.sides) for arc in arcs]


def test_arcs_of_iso0p():
    output, function = logic.function_of("sleepshift__iso0p_1")
    assert shape(arcs_of(output, function)) == [
        ("A", "X", "positive_unate", [{"SLEEP": 0}]),
        ("SLEEP", "X", "negative_unate", [{"A": 1}]),
    ]


def test_arcs_of_iso1p():
    output, function = logic.function_of("sleepshift__iso1p_1")
    assert shape(arcs_of(output, function)) == [
        ("A", "X", "positive_unate", [{"SLEEP": 0}]),
        ("SLEEP", "X", "positive_unate", [{"A": 0}]),
    ]


def test_arcs_of_two_side_inputs():
    arcs = arcs_of("X", Function("A & (B | C)"))
    assert shape(arcs) == [
        ("A", "X", "positive_unate", [{"B": 0, "C": 1}, {"B": 1, "C": 0}, {"B": 1, "C": 1}]),
        ("B", "X", "positive_unate", [{"A": 1, "C": 0}]),
        ("C", "X", "positive_unate", [{"A": 1, "B": 0}]),
    ]


def test_arcs_of_inverted_input():
    assert shape(arcs_of("X", Function("!A & B"))) == [
        ("A", "X", "negative_unate", [{"B": 1}]),
        ("B", "X", "positive_unate", [{"A": 0}]),
    ]


def test_non_unate_arc_raises():
    with pytest.raises(LogicError, match="A -> X is not unate"):
        arcs_of("X", Function("A ^ B"))


# ----------------------------------------------------------------------------
# Slowest side state
# ----------------------------------------------------------------------------
S1 = {(0, 0): (0.30, 0.051), (0, 1): (0.10, 0.072)}
S2 = {(0, 0): (0.20, 0.093), (0, 1): (0.40, 0.024)}


@pytest.mark.parametrize("results", [{"s1": S1, "s2": S2}, {"s2": S2, "s1": S1}], ids=["s1-first", "s2-first"])
def test_slowest_picks_per_point_with_its_own_slew(results):
    chosen = slowest(results)
    assert chosen[(0, 0)] == (0.30, 0.051, "s1")
    assert chosen[(0, 1)] == (0.40, 0.024, "s2")


def test_slowest_on_mismatched_grids_raises():
    with pytest.raises(ValueError, match="different grids"):
        slowest({"s1": S1, "s2": {(0, 0): (0.2, 0.09)}})


def test_slowest_of_nothing_raises():
    with pytest.raises(ValueError, match="no side state"):
        slowest({})


# ----------------------------------------------------------------------------
# Tables of an arc, from hand-made points
# ----------------------------------------------------------------------------
SLEWS = (0.01, 0.5)
LOADS = (0.001, 0.1)
T_IN  = (1.0e-9, 5.0e-9)


def make_point(slew, load, delays, slews_out, energies, settled):
    """A point whose edges have the given delays and slews (ns) and energies (J)."""
    return sim.Point(slew, load, T_IN, tuple(t + d * 1e-9 for t, d in zip(T_IN, delays)),
                     tuple(s * 1e-9 for s in slews_out), (3e-15, -3e-15), energies, settled)


def grid(delays, slews_out, energies, settled):
    return {(i, j): make_point(SLEWS[i], LOADS[j], delays, slews_out, energies, settled)
            for i in range(2) for j in range(2)}


def currents(pins):
    """Leakage of every state of the pins, VPWR 1 nA and VPB 2 nA."""
    states = [dict(zip(pins, bits)) for bits in ((0, 0), (0, 1), (1, 0), (1, 1))]
    return {tuple(sorted(state.items())): {"VPWR": 1e-9, "VPB": 2e-9, "VGND": 0.0, "VNB": 0.0}
            for state in states}


def expected_energy(energy, i, j, rising):
    window = (sim.settle_ns(LOADS[j]) + SLEWS[i] * sim.RAMP) * 1e-9
    value  = energy - 1.8 * 3e-9 * window
    if rising:
        value -= LOADS[j] * 1e-12 * 1.8 ** 2
    return value * 1e12


@pytest.mark.parametrize("delays", [(0.10, 0.30), (0.30, 0.10)], ids=["fall-slower", "rise-slower"])
def test_positive_arc_tables(delays):
    arc      = Arc("A", "X", "positive_unate", [{"SLEEP": 0}])
    readings = {(("SLEEP", 0),): ({"SLEEP": 0}, grid(delays, (0.05, 0.07), (40e-15, 10e-15), (1.8, 0.0)))}
    tables   = char_main.arc_tables(arc, readings, TT, currents(("A", "SLEEP")), SLEWS, LOADS)

    # input rises first, so the first edge is the output's rise
    for i in range(2):
        for j in range(2):
            assert tables["rise"][0][i][j] == pytest.approx(delays[0])
            assert tables["fall"][0][i][j] == pytest.approx(delays[1])
            assert tables["rise"][1][i][j] == pytest.approx(0.05)
            assert tables["fall"][1][i][j] == pytest.approx(0.07)
            assert tables["rise"][2][i][j] == pytest.approx(expected_energy(40e-15, i, j, True))
            assert tables["fall"][2][i][j] == pytest.approx(expected_energy(10e-15, i, j, False))


@pytest.mark.parametrize("delays", [(0.10, 0.30), (0.30, 0.10)], ids=["rise-slower", "fall-slower"])
def test_negative_arc_tables(delays):
    arc      = Arc("SLEEP", "X", "negative_unate", [{"A": 1}])
    readings = {(("A", 1),): ({"A": 1}, grid(delays, (0.05, 0.07), (10e-15, 40e-15), (0.0, 1.8)))}
    tables   = char_main.arc_tables(arc, readings, TT, currents(("A", "SLEEP")), SLEWS, LOADS)

    # input rises first, so the first edge is the output's fall
    for i in range(2):
        for j in range(2):
            assert tables["fall"][0][i][j] == pytest.approx(delays[0])
            assert tables["rise"][0][i][j] == pytest.approx(delays[1])
            assert tables["fall"][1][i][j] == pytest.approx(0.05)
            assert tables["rise"][1][i][j] == pytest.approx(0.07)
            assert tables["fall"][2][i][j] == pytest.approx(expected_energy(10e-15, i, j, False))
            assert tables["rise"][2][i][j] == pytest.approx(expected_energy(40e-15, i, j, True))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["b-first", "c-first"])
def test_arc_tables_take_energy_from_the_slowest_side(order):
    arc   = Arc("A", "X", "positive_unate", [{"B": 1, "C": 0}, {"B": 0, "C": 1}])
    sides = [{"B": 1, "C": 0}, {"B": 0, "C": 1}]
    grids = [grid((0.30, 0.10), (0.05, 0.05), (40e-15, 10e-15), (1.8, 0.0)),
             grid((0.20, 0.20), (0.09, 0.09), (60e-15, 20e-15), (1.8, 0.0))]
    readings = {tuple(sorted(sides[k].items())): (sides[k], grids[k]) for k in order}
    leak = {tuple(sorted(state.items())): {"VPWR": 1e-9, "VPB": 2e-9}
            for state in Function("A & (B | C)").states()}
    tables = char_main.arc_tables(arc, readings, TT, leak, SLEWS, LOADS)

    # rise is slower with B high, fall with C high
    assert tables["rise"][0][0][0] == pytest.approx(0.30)
    assert tables["rise"][1][0][0] == pytest.approx(0.05)
    assert tables["rise"][2][0][0] == pytest.approx(expected_energy(40e-15, 0, 0, True))
    assert tables["fall"][0][0][0] == pytest.approx(0.20)
    assert tables["fall"][1][0][0] == pytest.approx(0.09)
    assert tables["fall"][2][0][0] == pytest.approx(expected_energy(20e-15, 0, 0, False))


@pytest.mark.parametrize("sense, settled, edge", [
    ("positive_unate", (1.61, 0.0),  "rise"),
    ("positive_unate", (1.8, 0.19),  "fall"),
    ("negative_unate", (0.19, 1.8),  "fall"),
    ("negative_unate", (0.0, 1.61),  "rise"),
])
def test_output_that_does_not_settle_raises(sense, settled, edge):
    pin, side = ("A", {"SLEEP": 0}) if sense == "positive_unate" else ("SLEEP", {"A": 1})
    arc      = Arc(pin, "X", sense, [side])
    readings = {tuple(sorted(side.items())): (side, grid((0.1, 0.1), (0.05, 0.05), (1e-15, 1e-15), settled))}
    with pytest.raises(sim.CharError, match=f"{pin} -> X {edge} .*X ended at"):
        char_main.arc_tables(arc, readings, TT, currents(("A", "SLEEP")), SLEWS, LOADS)


# ----------------------------------------------------------------------------
# Ports of a netlist
# ----------------------------------------------------------------------------
def test_ports_are_read(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell A SLEEP VGND VNB VPB VPWR X\n" + DEVICE + ".ends cell\n")
    assert sim.read_ports(path, "cell") == ["A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "X"]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(sim.CharError, match="no extracted netlist"):
        sim.read_ports(tmp_path / "absent.spice", "cell")


def test_netlist_without_the_subcircuit_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt other A X VGND VPWR\n" + DEVICE + ".ends other\n")
    with pytest.raises(sim.CharError, match="no complete subcircuit cell"):
        sim.read_ports(path, "cell")


def test_netlist_without_a_device_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell A X VGND VPWR\nR0 A X 100\n.ends cell\n")
    with pytest.raises(sim.CharError, match="holds no device"):
        sim.read_ports(path, "cell")


def test_empty_subcircuit_beside_a_full_one_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell A X VGND VPWR\nR0 A X 100\n.ends cell\n"
                    ".subckt other A X VGND VPWR\n" + DEVICE + ".ends other\n")
    with pytest.raises(sim.CharError):
        sim.read_ports(path, "cell")


# ----------------------------------------------------------------------------
# Running ngspice
# ----------------------------------------------------------------------------
def test_undefined_model_raises(tmp_path):
    deck = "* undefined model\nv1 a 0 1\nm1 a a 0 0 nokit_nfet w=1u l=1u\n.control\nop\n.endc\n.end\n"
    with pytest.raises(sim.CharError, match="ngspice exited"):
        sim.run(deck, tmp_path / "run", ngspice=ngspice())
    assert "nokit_nfet" in (tmp_path / "run" / "run.log").read_text()


def test_failed_measure_with_exit_zero_raises(tmp_path):
    deck = ("* measure that never crosses\nv1 a 0 pwl(0 0 1n 1)\nr1 a 0 1k\n.control\ntran 10p 2n\n"
            "meas tran high when v(a)=1.5 cross=1\necho \"point 0 0 high=$&high\"\n.endc\n.end\n")
    with pytest.raises(sim.CharError, match="(?i)error|failed"):
        sim.run(deck, tmp_path / "run", ngspice=ngspice())


def test_missing_ngspice_command_raises(tmp_path):
    with pytest.raises(sim.CharError, match="ngspice cannot be started"):
        sim.run("* nothing\n.end\n", tmp_path / "run", ngspice="no-such-ngspice")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def arguments(tmp_path, netlists, out):
    return ["--corner", "tt", "--netlists", str(netlists), "--lef", str(ROOT / "lef"),
            "--work", str(tmp_path / "work"), "--out", str(out), "--verilog", str(tmp_path / "verilog"),
            "--jobs", "2"]


def test_main_without_netlists_writes_no_liberty(tmp_path, capsys):
    empty, out = tmp_path / "netlists", tmp_path / "lib"
    empty.mkdir()
    out.mkdir()
    assert char_main.main(arguments(tmp_path, empty, out)) == 1
    assert "no extracted netlist" in capsys.readouterr().err
    assert list(out.glob("*.lib")) == []
    assert not (tmp_path / "verilog").exists()


def test_main_with_a_failing_run_writes_no_liberty(tmp_path, capsys):
    ngspice()
    netlists, out = tmp_path / "netlists", tmp_path / "lib"
    netlists.mkdir()
    out.mkdir()
    (netlists / "sleepshift__iso0p_1.spice").write_text(
        ".subckt sleepshift__iso0p_1 A SLEEP VGND VNB VPB VPWR X\n"
        "X0 X A VGND VNB sky130_fd_pr__nokit_nfet w=0.42 l=0.15\n"
        ".ends sleepshift__iso0p_1\n")
    assert char_main.main(arguments(tmp_path, netlists, out) + ["sleepshift__iso0p_1"]) == 1
    assert "sleepshift.char:" in capsys.readouterr().err
    assert list(out.glob("*.lib")) == []


# ----------------------------------------------------------------------------
# Table lookup for the specify delays
# ----------------------------------------------------------------------------
def plane(slew, load):
    return 2.0 + 3.0 * slew + 50.0 * load + 40.0 * slew * load


TABLE = [[plane(s, c) for c in sim.LOADS] for s in sim.SLEWS]


def test_lookup_at_an_index_value_returns_the_entry():
    assert char_main.interpolate(TABLE, sim.SLEWS, sim.LOADS, 0.2, 0.015) == pytest.approx(TABLE[3][3])
    assert char_main.interpolate(TABLE, sim.SLEWS, sim.LOADS, 1.5, 0.13) == pytest.approx(TABLE[6][6])
    assert char_main.interpolate(TABLE, sim.SLEWS, sim.LOADS, 0.01, 0.0005) == pytest.approx(TABLE[0][0])


def test_lookup_between_points_is_bilinear():
    # a bilinear surface is reproduced exactly
    assert char_main.interpolate(TABLE, sim.SLEWS, sim.LOADS, 0.1, 0.005) == pytest.approx(plane(0.1, 0.005))

    # a table of squares is not: the value lies on the chords
    squares = [[s * s + c * c for c in sim.LOADS] for s in sim.SLEWS]
    u, v = (0.1 - 0.08) / (0.2 - 0.08), (0.005 - 0.002) / (0.006 - 0.002)
    expected = ((1 - u) * (1 - v) * squares[2][1] + u * (1 - v) * squares[3][1]
                + (1 - u) * v * squares[2][2] + u * v * squares[3][2])
    assert char_main.interpolate(squares, sim.SLEWS, sim.LOADS, 0.1, 0.005) == pytest.approx(expected)
    assert expected != pytest.approx(0.1 ** 2 + 0.005 ** 2)


@pytest.mark.parametrize("slew, load", [(0.0099, 0.005), (1.5001, 0.005), (0.1, 0.00049), (0.1, 0.1301)])
def test_lookup_outside_the_index_raises(slew, load):
    with pytest.raises(sim.CharError, match="outside the table's index"):
        char_main.interpolate(TABLE, sim.SLEWS, sim.LOADS, slew, load)


# ----------------------------------------------------------------------------
# Liberty writer
# ----------------------------------------------------------------------------
def small_cell():
    function = Function("A & !SLEEP")
    entries  = [{"when": logic.when(state), "pg": pg, "power": 0.001 * (k + 1)}
                for k, state in enumerate(function.states()) for pg in ("VPWR", "VPB")]
    table    = [[0.1 + 0.01 * i + 0.02 * j for j in range(7)] for i in range(7)]
    timings  = [liberty.Timing("A", "positive_unate", table, table, table, table, table, table),
                liberty.Timing("SLEEP", "negative_unate", table, table, table, table, table, table)]
    inputs   = [liberty.InputPin("A", 0.0019, 0.0020, "isolation_cell_data_pin"),
                liberty.InputPin("SLEEP", 0.0021, 0.0022, "isolation_cell_enable_pin")]
    return liberty.CellData("sleepshift__iso0p_1", 10.0096, "X", function.liberty(), inputs, timings, entries,
                            isolation=True)


def group(text, head):
    """Text of the group that opens with head, up to its closing brace."""
    start = text.index(head)
    depth = 0
    for position in range(start, len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0 and text[position] == "}":
            return text[start:position + 1]
    raise AssertionError(f"{head} is not closed")


def test_liberty_text_of_a_small_cell():
    corner = Corner("tt", "tt", 1.80, 25.0, lib="lib/sleepshift__tt_025C_1v80.lib")
    text   = liberty.library(corner, sim.SLEWS, sim.LOADS, [small_cell()])

    # braces balanced and never closed early
    depth = 0
    for character in text:
        depth += {"{": 1, "}": -1}.get(character, 0)
        assert depth >= 0
    assert depth == 0

    assert text.startswith("/* Generated by sleepshift.char")
    assert 'library ("sleepshift__tt_025C_1v80")' in text
    cell = group(text, 'cell ("sleepshift__iso0p_1")')
    assert 'is_isolation_cell : "true";' in cell
    assert 'isolation_cell_enable_pin : "true";' in group(cell, 'pin ("SLEEP")')
    assert 'isolation_cell_data_pin : "true";' in group(cell, 'pin ("A")')
    assert "isolation_cell_" not in group(cell, 'pin ("X")').split("internal_power")[0]

    # one leakage group per state and supply
    found = re.findall(r'leakage_power \(\) \{\s*value : ([0-9.]+);\s*when : "([^"]+)";\s*'
                       r'related_pg_pin : "(\w+)";\s*\}', cell)
    pairs = [(when, pg) for _, when, pg in found]
    assert len(pairs) == 8 and len(set(pairs)) == 8
    assert {when for when, _ in pairs} == {"!A&!SLEEP", "!A&SLEEP", "A&!SLEEP", "A&SLEEP"}
    assert {pg for _, pg in pairs} == {"VPWR", "VPB"}
    assert "cell_leakage_power : 0.00500000;" in cell


# ----------------------------------------------------------------------------
# Input load against input transition
# ----------------------------------------------------------------------------
class _Job:
    def __init__(self, log):
        self.log = log


def _load_inputs(log):
    arc = Arc("A", "X", "positive_unate", [{"SLEEP": 0}])
    shapes = {"cell": ("X", None, [arc])}
    results = {("cell", "tt", "A", (("SLEEP", 0),)): _Job(log)}
    return shapes, results


def test_input_load_reads_each_slew_at_the_lightest_load():
    shapes, results = _load_inputs(case("arc_complete.txt"))
    rows = char_main.input_loads("cell", TT, shapes, results)
    points = sim.read_arc(case("arc_complete.txt"), TT)
    assert [row[1] for row in rows] == list(sim.SLEWS)
    for i, (pin, slew, rise, fall) in enumerate(rows):
        assert pin == "A"
        assert rise == pytest.approx(abs(points[(i, 0)].charge_in[0]) / 1.8 * 1e12)
        assert fall == pytest.approx(abs(points[(i, 0)].charge_in[1]) / 1.8 * 1e12)


def test_input_load_of_a_garbled_log_fails():
    shapes, results = _load_inputs(case("arc_garbled.txt"))
    with pytest.raises(sim.CharError):
        char_main.input_loads("cell", TT, shapes, results)


def test_input_load_text_keeps_rising_and_falling_apart():
    text = char_main.input_load_text({("cell", "tt"): [("A", 0.01, 0.0012, 0.0034)]})
    assert text.startswith(".. Generated by sleepshift.char")
    assert "A       0.01        1.200         3.400" in text


def test_input_load_table_is_as_wide_as_its_longest_pin():
    text = char_main.input_load_text({("cell", "tt"): [("SLEEP_B", 0.01, 0.0012, 0.0034), ("A", 0.01, 0.001, 0.001)]})
    lines = text.splitlines()
    rule = next(line for line in lines if line.startswith("=") and "  " in line)
    assert rule.split()[0] == "=" * 7
    assert "SLEEP_B  0.01        1.200         3.400" in text
    assert "A        0.01        1.000         1.000" in text

