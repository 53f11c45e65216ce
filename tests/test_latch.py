# ----------------------------------------------------------------------------
# test_latch.py  latch decks, readings, tables and views
# ----------------------------------------------------------------------------
import dataclasses
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from sleepshift import cdl, record
from sleepshift.char import __main__ as char_main
from sleepshift.char import latch, sim
from sleepshift.char.corners import Corner, load, spice_options
from sleepshift.views import liberty, verilog

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases" / "char"
CELL   = "sleepshift__isolatch_1"
TT     = Corner("tt", "tt", 1.80, 25.0)
SLEWS  = latch.CONSTRAINT_SLEWS


def case(name):
    return (CASES / name).read_text()


def found():
    return record.get(CELL)


def states():
    return [state for state in found().states if state.domain]


# ----------------------------------------------------------------------------
# What the characteriser takes
# ----------------------------------------------------------------------------
def test_the_record_latch_is_taken():
    gate = latch.check(found())
    assert (gate.data, gate.enable, gate.transparent) == ("D", "SLEEP_B", 1)


def test_a_cell_without_a_latch_is_refused():
    with pytest.raises(sim.CharError, match="has no latch"):
        latch.check(record.get("sleepshift__iso0n_1"))


def test_a_latch_open_while_its_enable_is_low_is_refused():
    closed = dataclasses.replace(found().latch, transparent=0)
    with pytest.raises(sim.CharError, match="while the enable is high"):
        latch.check(dataclasses.replace(found(), latch=closed))


def test_a_latch_with_a_third_input_is_refused():
    wider = dataclasses.replace(found(), ports=found().ports + (record.Port("R", "input", "VPWR", ()),))
    with pytest.raises(sim.CharError, match="not the latch's data and enable alone"):
        latch.check(wider)


def test_committed_constraint_slews_pass():
    latch.check_slews()


@pytest.mark.parametrize("slews, message", [
    ((0.01,), "two or more"),
    ((0.2, 0.01, 1.5), "two or more rising"),
    ((0.01, 0.01, 1.5), "two or more rising"),
    ((0.01, 0.21, 1.5), "not points of the delay grid"),
], ids=["one", "swapped", "repeated", "off-grid"])
def test_bad_constraint_slews_fail(slews, message):
    with pytest.raises(sim.CharError, match=message):
        latch.check_slews(slews)


# ----------------------------------------------------------------------------
# Brackets and their times
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("related, constrained", [(0.01, 0.01), (0.01, 1.5), (1.5, 0.01), (1.5, 1.5)])
def test_setup_and_hold_brackets_hold_both_ends_clear_of_the_edges(kind, related, constrained):
    trial = latch.bracket(kind, related, constrained)
    rr, rc = related * sim.RAMP * 1e-9, constrained * sim.RAMP * 1e-9
    assert trial.low < trial.high
    head, tail = latch.HEAD_NS * 1e-9, latch.TAIL_NS * 1e-9

    # the data edge ends HEAD_NS before the enable edge starts where the data is taken, and starts
    # TAIL_NS after it ends where the old value is kept
    ahead, behind = (trial.high, -trial.low) if kind == "setup" else (-trial.low, trial.high)
    assert ahead - (rr + rc) / 2 == pytest.approx(head)
    assert behind - (rr + rc) / 2 == pytest.approx(tail)

    # every edge of every offset lies inside the run, the earliest at START_NS
    data = [trial.enable - offset if kind == "setup" else trial.enable + offset for offset in (trial.low, trial.high)]
    starts = [time - rc / 2 for time in data] + [trial.enable - rr / 2]
    ends = [time + rc / 2 for time in data] + [trial.enable + rr / 2]
    assert min(starts) == pytest.approx(sim.START_NS * 1e-9)
    assert trial.stop - max(ends) == pytest.approx(latch.AFTER_NS * 1e-9)


@pytest.mark.parametrize("related", [0.01, 1.5])
def test_width_bracket_starts_just_past_its_own_edges(related):
    trial = latch.bracket("width", related, latch.QUICK_NS)
    ramp = related * sim.RAMP * 1e-9
    assert ramp < trial.low < ramp * 1.01
    assert trial.high == pytest.approx(ramp + latch.WIDTH_NS * 1e-9)
    assert trial.stop == pytest.approx(trial.enable + trial.high + ramp / 2 + latch.AFTER_NS * 1e-9)


def test_unknown_bracket_kind_fails():
    with pytest.raises(sim.CharError, match="no constraint kind"):
        latch.bracket("recovery", 0.01, 0.01)


# ----------------------------------------------------------------------------
# Constraint logs
# ----------------------------------------------------------------------------
def test_setup_log_reads_the_least_passing_offset():
    found_ = latch.read_constraints(case("constraint_setup.txt"), "setup", 1, 3)
    assert found_[("rise", 0)] == pytest.approx(0.166746)
    assert found_[("fall", 2)] == pytest.approx(0.641277)
    assert len(found_) == 6


def test_width_floor_is_taken_where_the_narrowest_pulse_passes():
    assert latch.read_constraints(case("constraint_width_floor.txt"), "width", 1, 1) == {
        ("rise", 0): pytest.approx(0.3336667), ("fall", 0): pytest.approx(0.3336667)}
    assert latch.read_constraints(case("constraint_width.txt"), "width", 0, 1)[("fall", 0)] == pytest.approx(0.195517)


def first(text):
    return next(line for line in text.splitlines() if line.startswith("constraint"))


@pytest.mark.parametrize("change, message", [
    (lambda t: t.replace("top=1", "top=0", 1), "fails at the passing end"),
    (lambda t: t.replace("bottom=0", "bottom=1", 1), "passes at the failing end"),
    (lambda t: t.replace("high=1.66746E-10", "high=1.6657E-10"), "closed the wrong way"),
    (lambda t: t.replace("low=1.66572E-10", "low=1.66572E-1O"), "unread value"),
    (lambda t: t.replace(" floor=-6.750000e-10", "", 1), "values"),
    (lambda t: t.replace(first(t) + "\n", ""), "1 of 6 brackets have no reading"),
    (lambda t: t + first(t) + "\n", "read twice"),
    (lambda t: t.replace("setup rise 1 0", "hold rise 1 0"), "not a line of this run"),
    (lambda t: t.replace("setup rise 1 0", "setup rise 2 0"), "not a line of this run"),
    (lambda t: t.replace("setup rise 1 0", "setup edge 1 0"), "not a line of this run"),
    (lambda t: t.replace("setup rise 1 2", "setup rise 1 3"), "lies outside 3"),
    (lambda t: "", "6 of 6 brackets have no reading"),
], ids=["top-fails", "bottom-passes", "closed-wrong", "garbled", "short", "missing", "twice", "other-kind",
        "other-related", "other-edge", "index-past", "empty"])
def test_faulty_setup_log_fails(change, message):
    with pytest.raises(sim.CharError, match=message):
        latch.read_constraints(change(case("constraint_setup.txt")), "setup", 1, 3)


@pytest.mark.parametrize("widths", [{"rise": 0.12, "fall": 0.20}, {"fall": 0.20, "rise": 0.12},
                                    {"rise": 0.20, "fall": 0.12}, {"fall": 0.12, "rise": 0.20}],
                         ids=["fall-wider", "fall-wider-first", "rise-wider", "rise-wider-second"])
def test_widest_takes_the_larger_width_in_either_order(widths):
    assert latch.widest(widths) == 0.20


def test_widest_of_one_edge_fails():
    with pytest.raises(sim.CharError, match="not of both data edges"):
        latch.widest({"rise": 0.12})


class _Job:
    def __init__(self, log):
        self.log = log


def constraint_results(kind, values):
    """Constraint jobs at every related index from {(edge, i, j): ns}."""
    results = {}
    for i in range(len(SLEWS)):
        lines = []
        for edge in latch.EDGES:
            for j in range(1 if kind == "width" else len(SLEWS)):
                high = values[(edge, i, j)] * 1e-9
                lines.append(f"constraint {kind} {edge} {i} {j} top=1 bottom=0 low={high - 1e-13:.6e} "
                             f"high={high:.6e} floor=-1e-9")
        results[("cell", "tt", kind, (("related", i),))] = _Job("\n".join(lines))
    return results


def test_constraint_tables_put_the_related_slew_on_rows():
    values = {(edge, i, j): 0.1 * i + 0.01 * j + (0.001 if edge == "fall" else 0)
              for edge in latch.EDGES for i in range(3) for j in range(3)}
    tables = char_main.constraint_tables("setup", "cell", TT, constraint_results("setup", values))
    assert tables["rise"][2][0] == pytest.approx(0.2)
    assert tables["rise"][0][2] == pytest.approx(0.02)
    assert tables["fall"][1][1] == pytest.approx(0.111)


@pytest.mark.parametrize("rise, fall", [(0.3, 0.2), (0.2, 0.3)], ids=["rise-wider", "fall-wider"])
def test_width_table_takes_the_wider_edge_at_each_slew(rise, fall):
    values = {(edge, i, 0): (rise if edge == "rise" else fall) + i for edge in latch.EDGES for i in range(3)}
    table = char_main.constraint_tables("width", "cell", TT, constraint_results("width", values))
    assert table == pytest.approx([0.3, 1.3, 2.3])


# ----------------------------------------------------------------------------
# Leakage with a held value
# ----------------------------------------------------------------------------
def test_leakage_log_reads_with_the_output_at_each_level():
    readings = latch.read_leakage(case("latch_leakage.txt"), TT, found().latch, states())
    assert len(readings) == 6
    assert readings[3]["x"] == pytest.approx(1.8)


def test_output_level_follows_the_data_while_open_and_the_stored_value_while_held():
    gate = found().latch
    assert [latch.output_level(gate, state) for state in states()] == [0, 1, 0, 1, 0, 1]


@pytest.mark.parametrize("volts, good", [(0.179, True), (0.181, False)], ids=["inside", "just-past"])
def test_held_output_just_past_its_share_fails(volts, good):
    # state 2 holds 0
    text = case("latch_leakage.txt").replace("x=1.58803E-09", f"x={volts}", 2)
    if good:
        latch.read_leakage(text, TT, found().latch, states())
    else:
        with pytest.raises(sim.CharError, match="leakage state 0"):
            latch.read_leakage(text, TT, found().latch, states())


def test_high_output_just_past_its_share_fails():
    text = case("latch_leakage.txt").replace("VNB=3.5425E-14 x=1.8", "VNB=3.5425E-14 x=1.619", 1)
    with pytest.raises(sim.CharError, match="leakage state 3"):
        latch.read_leakage(text, TT, found().latch, states())


@pytest.mark.parametrize("change, message", [
    (lambda t: "Warning : Nodeset on non-existent node - xdut2.store, ignored\n" + t, "ignored a node set"),
    (lambda t: t.replace("VPB=-1.34304E-12", "VPB=-1.343O4E-12"), "unread value"),
    (lambda t: "\n".join(line for line in t.splitlines() if not line.startswith("state 5")), "5 of 6 states"),
], ids=["nodeset-ignored", "garbled", "missing-state"])
def test_faulty_latch_leakage_log_fails(change, message):
    with pytest.raises(sim.CharError, match=message):
        latch.read_leakage(change(case("latch_leakage.txt")), TT, found().latch, states())


def test_leakage_entries_name_the_output_and_key_the_open_states():
    readings = latch.read_leakage(case("latch_leakage.txt"), TT, found().latch, states())
    entries, currents = char_main.latch_leakage(readings, TT, found().latch, states(), "Q")
    whens = [entry["when"] for entry in entries]
    assert whens[::2] == ["!D&!Q&SLEEP_B", "D&Q&SLEEP_B", "!D&!Q&!SLEEP_B", "!D&Q&!SLEEP_B", "D&!Q&!SLEEP_B",
                          "D&Q&!SLEEP_B"]
    assert sorted(currents) == [(("D", 0), ("SLEEP_B", 1)), (("D", 1), ("SLEEP_B", 1))]
    assert entries[1]["pg"] == "VPB" and entries[1]["power"] == pytest.approx(1.8 * 1.99571e-12 * 1e9)


# ----------------------------------------------------------------------------
# Enable opening on the held value
# ----------------------------------------------------------------------------
def test_enable_point_reads_both_openings():
    point = latch.read_enable(case("enable_point.txt"), TT, chosen=[(0, 0)])[(0, 0)]
    assert point.t_out[0] - point.t_in[0] == pytest.approx(0.08839e-9, rel=1e-3)
    assert point.charge_in[0] == pytest.approx((7.5499e-15 + 5.03808e-15) / 2)
    assert point.charge_in[1] == pytest.approx(-(6.7769e-15 + 5.84588e-15) / 2)


@pytest.mark.parametrize("volts, good", [(0.179, True), (0.181, False)], ids=["inside", "just-past"])
def test_output_that_did_not_hold_before_opening_fails(volts, good):
    text = case("enable_point.txt").replace("xstart1=6.73999E-07", f"xstart1={volts}")
    if good:
        latch.read_enable(text, TT, chosen=[(0, 0)])
    else:
        with pytest.raises(sim.CharError, match="before enable edge 1"):
            latch.read_enable(text, TT, chosen=[(0, 0)])


def test_output_that_did_not_hold_one_before_the_second_opening_fails():
    text = case("enable_point.txt").replace("xstart2=1.8", "xstart2=1.619")
    with pytest.raises(sim.CharError, match="before enable edge 2"):
        latch.read_enable(text, TT, chosen=[(0, 0)])


@pytest.mark.parametrize("change, message", [
    (lambda t: t.replace(" qfall2=5.84588E-15", ""), "no value of qfall2"),
    (lambda t: t.replace("xstart2=1.8", "xstart2=1.8x"), "unread measure"),
    (lambda t: "", "1 grid points have no reading"),
], ids=["missing", "garbled", "empty"])
def test_faulty_enable_log_fails(change, message):
    with pytest.raises(sim.CharError, match=message):
        latch.read_enable(change(case("enable_point.txt")), TT, chosen=[(0, 0)])


def test_enable_times_are_in_order_and_leave_each_window():
    times = latch.enable_times(1.5, 0.13)
    order = ["tf1", "td1", "t1", "tf2", "td2", "t2", "stop"]
    assert [times[name] for name in order] == sorted(times[name] for name in order)
    settle = sim.settle_ns(0.13) * 1e-9
    assert times["tf2"] - times["t1"] == pytest.approx(times["ramp"] + settle)
    assert times["stop"] - times["t2"] == pytest.approx(times["ramp"] + settle)


# ----------------------------------------------------------------------------
# Liberty and Verilog of a latch
# ----------------------------------------------------------------------------
def latch_cell():
    table = [[0.1 + 0.01 * i + 0.02 * j for j in range(7)] for i in range(7)]
    setup = [[0.17 + 0.1 * i + 0.01 * j for j in range(3)] for i in range(3)]
    hold = [[-0.13 - 0.1 * i - 0.01 * j for j in range(3)] for i in range(3)]
    timings = [liberty.Timing("D", "positive_unate", table, table, table, table, table, table),
               liberty.Timing("SLEEP_B", "non_unate", table, table, table, table, table, table, kind="rising_edge")]
    inputs = [liberty.InputPin("D", 0.0012, 0.0012, "isolation_cell_data_pin", constraints=[
                  liberty.Constraint("SLEEP_B", "setup_falling", setup, [row[::-1] for row in setup]),
                  liberty.Constraint("SLEEP_B", "hold_falling", hold, hold)]),
              liberty.InputPin("SLEEP_B", 0.0035, 0.0035, "isolation_cell_enable_pin", clock=True, constraints=[
                  liberty.Constraint("SLEEP_B", "min_pulse_width", [[0.2, 0.33, 2.5]])])]
    entries = [{"when": "!D&!Q&SLEEP_B", "pg": "VPWR", "power": 0.001}]
    return liberty.CellData(CELL, 17.5, "Q", "IQ", inputs, timings, entries, isolation=True,
                            latch={"state": "IQ", "inverted": "IQ_N", "data_in": "D", "enable": "SLEEP_B"})


def block(text, head):
    start = text.index(head)
    depth = 0
    for position in range(start, len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0 and text[position] == "}":
            return text[start:position + 1]
    raise AssertionError(f"{head} is not closed")


def test_liberty_of_a_latch():
    corner = Corner("tt", "tt", 1.80, 25.0, lib="lib/sleepshift__tt_025C_1v80.lib")
    text = liberty.library(corner, sim.SLEWS, sim.LOADS, [latch_cell()], SLEWS)
    assert text.count("{") == text.count("}")
    assert 'lu_table_template ("constraint_3x3")' in text and 'lu_table_template ("width_3")' in text
    cell = block(text, f'cell ("{CELL}")')
    assert re.search(r'latch \("IQ", "IQ_N"\) \{\s*data_in : "D";\s*enable : "SLEEP_B";\s*\}', cell)
    data, enable, output = (block(cell, f'pin ("{name}")') for name in ("D", "SLEEP_B", "Q"))
    assert 'clock : "true";' in enable and "clock" not in data
    assert 'isolation_cell_enable_pin : "true";' in enable and 'isolation_cell_data_pin : "true";' in data
    assert data.count('timing_type : "setup_falling"') == 1 and data.count('timing_type : "hold_falling"') == 1
    assert 'timing_type : "min_pulse_width"' in enable and "fall_constraint" not in enable
    assert 'function : "IQ";' in output and 'timing_type : "rising_edge";' in output

    # rows follow the related slew, and the fall table is its own
    setup = block(data, 'timing () {\n                related_pin : "SLEEP_B";\n                timing_type : "setup_falling"')
    rise = re.search(r'rise_constraint \("constraint_3x3"\) \{\s*values \(([^;]*)\);', setup).group(1)
    fall = re.search(r'fall_constraint \("constraint_3x3"\) \{\s*values \(([^;]*)\);', setup).group(1)
    assert re.findall(r'"([^"]+)"', rise)[2] == "0.370000, 0.380000, 0.390000"
    assert re.findall(r'"([^"]+)"', fall)[2] == "0.390000, 0.380000, 0.370000"
    assert '"0.200000, 0.330000, 2.500000"' in enable


def test_liberty_without_constraints_has_no_constraint_template():
    corner = Corner("tt", "tt", 1.80, 25.0, lib="lib/sleepshift__tt_025C_1v80.lib")
    cell = latch_cell()
    for pin in cell.inputs:
        pin.constraints = []
    text = liberty.library(corner, sim.SLEWS, sim.LOADS, [cell], SLEWS)
    assert "constraint_3x3" not in text and "width_3" not in text and "timing_type : \"setup" not in text


def test_liberty_with_constraints_and_no_slews_fails():
    corner = Corner("tt", "tt", 1.80, 25.0, lib="lib/sleepshift__tt_025C_1v80.lib")
    with pytest.raises(ValueError, match="no constraint slews"):
        liberty.library(corner, sim.SLEWS, sim.LOADS, [latch_cell()])


def test_specify_checks_read_the_tables_at_the_specify_slew():
    checks = char_main.specify_checks(latch_cell())
    u = (0.1 - 0.01) / (0.2 - 0.01)
    rise = [[0.17 + 0.1 * i + 0.01 * j for j in range(3)] for i in range(3)]
    assert checks["setup"]["rise"] == pytest.approx(char_main.interpolate(rise, SLEWS, SLEWS, 0.1, 0.1))
    assert checks["setup"]["rise"] != pytest.approx(checks["setup"]["fall"] + 0.001)
    assert checks["width"] == pytest.approx(0.2 + u * (0.33 - 0.2))
    assert char_main.specify_checks(liberty.CellData("x", 1, "X", "A", [], [])) is None


def test_specify_checks_without_a_width_fail():
    cell = latch_cell()
    cell.inputs[1].constraints = []
    with pytest.raises(sim.CharError, match="not setup, hold and width"):
        char_main.specify_checks(cell)


CHECKS = {"setup": {"rise": 0.174, "fall": 0.216}, "hold": {"rise": -0.132, "fall": -0.190}, "width": 0.202}


def test_verilog_model_of_a_latch():
    subckt = cdl.read(ROOT / "cells" / f"{CELL}.cdl", CELL)
    text = verilog.cell_model(subckt, {"D": (0.139, 0.380), "SLEEP_B": (0.161, 0.415)}, CHECKS)
    assert "    Q, D, SLEEP_B\n" in text
    assert "        if (SLEEP_B) IQ <= D;\n    assign Q = IQ;\n" in text
    assert "(D => Q) = (0.139, 0.380);" in text
    assert "(posedge SLEEP_B => (Q +: D)) = (0.161, 0.415);" in text
    assert "$setuphold(negedge SLEEP_B, posedge D, 0.174, -0.132);" in text
    assert "$setuphold(negedge SLEEP_B, negedge D, 0.216, -0.190);" in text
    assert "$width(posedge SLEEP_B, 0.202);" in text
    assert "with delays and checks from sleepshift.char" in text


def test_verilog_model_of_a_latch_compiles(tmp_path):
    command = shutil.which("iverilog")
    assert command, "iverilog is not on PATH"
    subckt = cdl.read(ROOT / "cells" / f"{CELL}.cdl", CELL)
    (tmp_path / "cell.v").write_text(verilog.cell_model(subckt, {"D": (0.139, 0.380), "SLEEP_B": (0.161, 0.415)},
                                                        CHECKS))
    done = subprocess.run([command, "-g2012", "-o", str(tmp_path / "cell.vvp"), str(tmp_path / "cell.v")],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0 and not done.stderr, done.stderr


def test_checks_for_a_cell_without_a_latch_fail():
    subckt = cdl.read(ROOT / "cells" / "sleepshift__iso0n_1.cdl", "sleepshift__iso0n_1")
    with pytest.raises(ValueError, match="timing checks are for a latch"):
        verilog.cell_model(subckt, {"A": (0.1, 0.2), "SLEEP_B": (0.1, 0.2)}, CHECKS)


def test_checks_without_an_edge_fail():
    subckt = cdl.read(ROOT / "cells" / f"{CELL}.cdl", CELL)
    with pytest.raises(KeyError):
        verilog.cell_model(subckt, {"D": (0.1, 0.2), "SLEEP_B": (0.1, 0.2)},
                           {**CHECKS, "hold": {"rise": -0.132}})


# ----------------------------------------------------------------------------
# Decks run on the schematic
# ----------------------------------------------------------------------------
def ngspice():
    command = shutil.which("ngspice")
    assert command, "ngspice is not on PATH; the characteriser cannot run without it"
    return command


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    """The record's schematic as the netlist, and the tt corner of the specification."""
    ngspice()
    netlist = ROOT / "cells" / f"{CELL}.cdl"
    return netlist, sim.read_ports(netlist, CELL), load()["tt"], spice_options()


def test_leakage_deck_holds_each_stored_value(schematic, tmp_path):
    netlist, ports, corner, options = schematic
    deck = latch.leakage_deck(CELL, ports, netlist, corner, options, found().latch, states(), "Q")
    readings = latch.read_leakage(sim.run(deck, tmp_path), corner, found().latch, states())
    assert [round(readings[k]["x"] / corner.vdd) for k in range(6)] == [0, 1, 0, 1, 0, 1]


def test_setup_deck_brackets_its_figure(schematic, tmp_path):
    netlist, ports, corner, options = schematic
    deck = latch.constraint_deck("setup", CELL, ports, netlist, corner, options, found().latch, "Q", 0, steps=6)
    found_ = latch.read_constraints(sim.run(deck, tmp_path), "setup", 0, len(SLEWS))
    # six halvings of a 2.517 ns bracket leave 39 ps; the schematic's figures lie near 0.1 to 0.2 ns
    assert 0.05 < found_[("rise", 0)] < 0.3 and 0.05 < found_[("fall", 0)] < 0.3
    assert found_[("rise", 2)] > found_[("rise", 0)]


def test_deck_with_no_bisection_step_fails(schematic):
    netlist, ports, corner, options = schematic
    with pytest.raises(sim.CharError, match="0 bisection steps"):
        latch.constraint_deck("hold", CELL, ports, netlist, corner, options, found().latch, "Q", 0, steps=0)


def test_deck_past_the_related_slews_fails(schematic):
    netlist, ports, corner, options = schematic
    with pytest.raises(sim.CharError, match="related slew index 3"):
        latch.constraint_deck("hold", CELL, ports, netlist, corner, options, found().latch, "Q", 3)


# ----------------------------------------------------------------------------
# Shared parts that the latch widened
# ----------------------------------------------------------------------------
def test_arc_deck_names_its_output_and_keeps_x_by_default(schematic):
    netlist, ports, corner, options = schematic
    plain = sim.arc_deck(CELL, ports, netlist, corner, options, "D", {"SLEEP_B": 1}, points=[(0, 0)])
    named = sim.arc_deck(CELL, ports, netlist, corner, options, "D", {"SLEEP_B": 1}, points=[(0, 0)], output="X")
    latched = sim.arc_deck(CELL, ports, netlist, corner, options, "D", {"SLEEP_B": 1}, points=[(0, 0)], output="Q")
    assert plain == named
    assert "cload x 0 {cl}" in plain and "v(q)" not in plain
    assert "cload q 0 {cl}" in latched and "v(x)" not in latched and latched.count("v(q)") == 8


def test_edge_figures_take_the_leakage_of_the_given_state():
    arc = char_main.Arc("SLEEP_B", "Q", "positive_unate", [{}])
    point = sim.Point(0.01, 0.0005, (1e-9, 5e-9), (1.1e-9, 5.3e-9), (2e-11, 3e-11), (1e-15, 1e-15),
                      (1e-14, 1e-14), (1.8, 0.0))
    opened = {"D": 1, "SLEEP_B": 1}
    currents = {tuple(sorted(opened.items())): {"VPWR": 1e-12, "VPB": 1e-12, "VGND": 0, "VNB": 0}}
    edge, (delay, _, energy) = char_main.edge_figures(arc, {}, point, 0, TT, currents, after=opened)
    assert edge == "rise" and delay == pytest.approx(0.1)
    window = (sim.settle_ns(0.0005) + 0.01 * sim.RAMP) * 1e-9
    assert energy == pytest.approx((1e-14 - 1.8 * 2e-12 * window - 0.0005e-12 * 1.8 ** 2) * 1e12)
    with pytest.raises(KeyError):
        char_main.edge_figures(arc, {}, point, 0, TT, currents)
