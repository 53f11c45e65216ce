# ----------------------------------------------------------------------------
# test_compare.py  comparison with the kit: picks, rows, wrappers, failures
# ----------------------------------------------------------------------------
import dataclasses
import math
import shutil
from pathlib import Path

import pytest

from sleepshift import record
from sleepshift.benches import static, vpwrin_min
from sleepshift.char import corners as corner_data
from sleepshift.char import sim
from sleepshift.char.arcs import Arc
from sleepshift.compare import __main__ as compare
from sleepshift.compare import document, kit, report

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "compare"
RUN   = "sleepshift.compare 2026-12-20 case"
PAIRS = {pair.ours: pair for pair in kit.PAIRS}
TT    = corner_data.Corner("tt_25C", "tt", 1.8, 25, params={"vpwrin": 1.2})
SS    = corner_data.Corner("ss_100C", "ss", 1.6, 100, "high", "high", params={"vpwrin": 1.08})


# ----------------------------------------------------------------------------
# Largest over states
# ----------------------------------------------------------------------------
def test_largest_in_both_orders():
    assert report.largest({"a": 1.0, "b": 2.0}) == ("b", 2.0)
    assert report.largest({"b": 2.0, "a": 1.0}) == ("b", 2.0)


@pytest.mark.parametrize("values", [{}, {"a": float("nan"), "b": 1.0}, {"a": None}, {"a": "3.0"}])
def test_largest_of_nothing_or_garbage_fails(values):
    with pytest.raises(report.ReportError):
        report.largest(values)


def results_of(cell, values):
    """Static results of every state of a cell, with VPWR+VPB currents (pA) in state order."""
    chosen = static.states(cell)
    assert len(chosen) == len(values)
    return [static.Result(state, {}, value * 1e-12, 0.5e-12) for state, value in zip(chosen, values)]


def static_side(cell, values):
    results = results_of(cell, values)
    return results, static.figures(cell, results)


def row(rows, figure, condition="tt_25C"):
    found = [item for item in rows if item.figure == figure and item.condition == condition]
    assert len(found) == 1, (figure, condition, rows)
    return found[0]


@pytest.mark.parametrize("ours,theirs,want_ours,want_kit", [
    ([2.0, 5.0, 1.0, 3.0], [4.0, 7.0, 2.0, 1.0], 5.0, 7.0),
    ([5.0, 2.0, 3.0, 1.0], [7.0, 4.0, 1.0, 2.0], 5.0, 7.0),
])
def test_shifter_static_rows_take_the_greatest_on_state(ours, theirs, want_ours, want_kit):
    pair = PAIRS["sleepshift__lsup_1"]
    rows = compare.static_rows(pair, "tt_25C", static_side(static.CELLS[pair.ours], ours),
                               static_side(pair.kit, theirs), RUN)
    for figure in ("static_max_pa", "static_on_max_pa"):
        assert (row(rows, figure).ours, row(rows, figure).kit) == pytest.approx((want_ours, want_kit))
    # the off states of lsup_1 are reported apart and do not enter static_max_pa
    assert row(rows, "static_off_domain_max_pa").ours == pytest.approx(max(ours[2:]))
    assert row(rows, "static_off_domain_max_pa").kit == pytest.approx(max(theirs[2:]))


def test_stored_levels_follow_each_pair():
    pair = PAIRS["sleepshift__lsup_1"]
    rows = compare.static_rows(pair, "tt_25C", static_side(static.CELLS[pair.ours], [1.0, 1.0, 10.0, 20.0]),
                               static_side(pair.kit, [1.0, 1.0, 30.0, 40.0]), RUN)
    # ours: xb high (first state) stores X low; kit: a_620_911 high (first state) stores X high
    assert row(rows, "static_pa", "tt_25C A_low domain_off stored_low").ours == pytest.approx(10.0)
    assert row(rows, "static_pa", "tt_25C A_low domain_off stored_high").ours == pytest.approx(20.0)
    assert row(rows, "static_pa", "tt_25C A_low domain_off stored_high").kit == pytest.approx(30.0)
    assert row(rows, "static_pa", "tt_25C A_low domain_off stored_low").kit == pytest.approx(40.0)


@pytest.mark.parametrize("off", [(90.0, 3.0), (3.0, 90.0)])
def test_kit_pair_counts_both_stored_states_in_sleep(off):
    pair = PAIRS["sleepshift__lsupiso0_1"]
    ours = static_side(static.CELLS[pair.ours], [1.0, 2.0, 3.0, 4.0, 5.0])
    kit_side = static_side(pair.kit, [1.0, 2.0, 3.0, 4.0, *off])
    rows = compare.static_rows(pair, "tt_25C", ours, kit_side, RUN)
    assert [state.pair_high for state in static.states(pair.kit)][-2:] == [True, False]
    assert len(static.states(static.CELLS[pair.ours])) == 5
    assert row(rows, "static_max_pa").kit == pytest.approx(90.0)
    assert row(rows, "static_on_max_pa").kit == pytest.approx(4.0)
    assert row(rows, "static_max_pa").ours == pytest.approx(5.0)
    assert row(rows, "static_on_max_pa").ours == pytest.approx(4.0)


# ----------------------------------------------------------------------------
# Arc figures: the slowest side state
# ----------------------------------------------------------------------------
def point(delay_rise, delay_fall, settled=(1.8, 0.0)):
    return sim.Point(0.01, 0.0005, (1e-9, 5e-9), (1e-9 + delay_rise, 5e-9 + delay_fall), (20e-12, 30e-12),
                     (2e-15, -2e-15), (10e-15, 12e-15), settled)


def currents(sides):
    return {tuple(sorted({**side, "A": level}.items())): {"VPWR": 0.0, "VPB": 0.0, "VGND": 0.0, "VNB": 0.0}
            for side in sides for level in (0, 1)}


@pytest.mark.parametrize("first,second", [((0.1e-9, 0.3e-9), (0.2e-9, 0.1e-9)),
                                          ((0.2e-9, 0.1e-9), (0.1e-9, 0.3e-9))])
def test_arc_takes_the_slowest_side_per_edge(first, second):
    sides = [{"SLEEP": 0}, {"SLEEP": 1}]
    arc = Arc("A", "X", "positive_unate", sides)
    readings = {(("SLEEP", 0),): (sides[0], {(0, 0): point(*first)}),
                (("SLEEP", 1),): (sides[1], {(0, 0): point(*second)})}
    figures = compare.arc_figures("sleepshift__iso0p_1", arc, readings, TT, currents(sides), [(0, 0)])
    assert figures[("delay_rise_ns", 0, 0)] == pytest.approx(0.2)
    assert figures[("delay_fall_ns", 0, 0)] == pytest.approx(0.3)


def test_arc_edges_follow_the_sense():
    sides = [{}]
    arc = Arc("A", "X", "negative_unate", sides)
    readings = {(): ({}, {(0, 0): point(0.1e-9, 0.3e-9, settled=(0.0, 1.8))})}
    figures = compare.arc_figures("sleepshift__iso0p_1", arc, readings, TT, currents(sides), [(0, 0)])
    assert figures[("delay_fall_ns", 0, 0)] == pytest.approx(0.1)
    assert figures[("delay_rise_ns", 0, 0)] == pytest.approx(0.3)


def test_arc_that_does_not_settle_fails():
    sides = [{}]
    arc = Arc("A", "X", "positive_unate", sides)
    readings = {(): ({}, {(0, 0): point(0.1e-9, 0.3e-9, settled=(0.9, 0.0))})}
    with pytest.raises(sim.CharError):
        compare.arc_figures("sleepshift__iso0p_1", arc, readings, TT, currents(sides), [(0, 0)])


# ----------------------------------------------------------------------------
# Chosen grid points of an arc deck
# ----------------------------------------------------------------------------
def test_arc_deck_runs_only_the_chosen_points(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt kit__iso0p_1 A SLEEP VGND VNB VPB VPWR X\n.ends\n")
    deck = sim.arc_deck("kit__iso0p_1", list(kit.CLAMP_PORTS), netlist, TT, "gmin=1e-15", "A", {"SLEEP": 0},
                        points=compare.POINTS)
    assert [line.split()[2:4] for line in deck.splitlines() if line.startswith('echo "point')] == \
        [["0", "0"], ["2", "2"], ["6", "6"]]
    full = sim.arc_deck("kit__iso0p_1", list(kit.CLAMP_PORTS), netlist, TT, "gmin=1e-15", "A", {"SLEEP": 0})
    assert sum(line.startswith('echo "point') for line in full.splitlines()) == 49


@pytest.mark.parametrize("points", [[], [(0, 0), (0, 0)], [(7, 0)], [(0, -1)]])
def test_bad_grid_points_fail(points):
    with pytest.raises(sim.CharError):
        sim.grid_points(points=points)


# ----------------------------------------------------------------------------
# Shifters' delay point off the grid
# ----------------------------------------------------------------------------
SHIFTER_POINT = "tt_25C ramp_0.1ns load_20fF"


def test_grid_with_a_value_keeps_seven_rising_points():
    assert compare.grid_with(sim.SLEWS, 0.06) == ((0.01, 0.03, 0.06, 0.08, 0.2, 0.45, 0.9), 2)
    assert compare.grid_with(sim.LOADS, 0.02) == ((0.0005, 0.002, 0.006, 0.015, 0.02, 0.035, 0.075), 4)
    assert compare.grid_with(sim.SLEWS, 0.08) == (sim.SLEWS, 2)
    assert compare.grid_with(sim.SLEWS, 1.6)[0][-1] == 1.6
    with pytest.raises(sim.CharError, match="outside"):
        sim.check_grid(compare.grid_with(sim.SLEWS, 1.6)[0])


def test_shifter_point_is_a_ramp_of_0_1_ns_into_20_ff(tmp_path):
    assert report.SHIFTER_POINT == SHIFTER_POINT
    slews, loads, (i, j) = compare.shifter_point()
    assert slews[i] * sim.RAMP == pytest.approx(0.1) and loads[j] == pytest.approx(0.020)
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt kit__lsup_2 A VGND VNB VPB VPWR VPWRIN X\n.ends\n")
    deck = sim.arc_deck("kit__lsup_2", list(kit.SHIFTER_PORTS), netlist, TT, "gmin=1e-15", "A", {}, slews, loads,
                        levels={"A": "vpwrin"}, input_supply="VPWRIN", points=[(i, j)])
    assert "alterparam ramp=1.000000e-10" in deck.splitlines()
    assert "alterparam cl=2.000000e-14" in deck.splitlines()
    assert sum(line.startswith('echo "point') for line in deck.splitlines()) == 1


def test_shifter_pairs_plan_the_delay_point_and_clamps_do_not(tmp_path):
    chosen = compare.conditions()
    pairs = [PAIRS["sleepshift__lsup_2"], PAIRS["sleepshift__iso0p_1"]]
    netlists = {(side, use): {name: tmp_path / f"{name}.spice" for pair in pairs for name in (pair.ours, pair.wrapper)}
                for side in ("ours", "kit") for use in ("dc", "tran")}
    jobs = compare.plan(pairs, netlists, tmp_path, "gmin=1e-15", chosen)
    delays = [item for item in jobs if item.kind == "delay"]
    assert [(item.pair.ours, item.side, item.condition, item.pin) for item in delays] == [
        ("sleepshift__lsup_2", "ours", "tt_25C", "A"), ("sleepshift__lsup_2", "kit", "tt_25C", "A")]


def test_shifter_point_without_its_corner_fails():
    chosen = compare.conditions()
    chosen["arcs"] = {name: corner for name, corner in chosen["arcs"].items() if name != "tt_25C"}
    with pytest.raises(compare.CompareError, match="no arc corner tt_25C"):
        compare.shifter_corner(chosen)


def shifter_results(pair, ours, theirs):
    """Delay job results of both sides with (rise, fall) delays in s, and their leakage."""
    _, _, (i, j) = compare.shifter_point()
    results = {}
    for side, delays in (("ours", ours), ("kit", theirs)):
        results[("delay", pair.ours, side, "tt_25C", "A")] = {(): ({}, {(i, j): point(*delays)})}
        results[("leakage", pair.ours, side, "tt_25C", "")] = currents([{}])
    return results


@pytest.mark.parametrize("ours,theirs", [((0.17e-9, 0.38e-9), (0.24e-9, 0.40e-9)),
                                         ((0.38e-9, 0.17e-9), (0.40e-9, 0.24e-9))])
def test_shifter_rows_keep_each_edge(ours, theirs):
    pair = PAIRS["sleepshift__lsup_2"]
    tt = compare.shifter_corner(compare.conditions())
    rows = compare.shifter_rows(pair, tt, shifter_results(pair, ours, theirs), RUN)
    assert (row(rows, "delay_rise_ns", SHIFTER_POINT).ours, row(rows, "delay_rise_ns", SHIFTER_POINT).kit) == \
        pytest.approx((ours[0] * 1e9, theirs[0] * 1e9))
    assert (row(rows, "delay_fall_ns", SHIFTER_POINT).ours, row(rows, "delay_fall_ns", SHIFTER_POINT).kit) == \
        pytest.approx((ours[1] * 1e9, theirs[1] * 1e9))
    assert {item.kit_cell for item in rows} == {kit.SHIFTER2}
    assert len(rows) == 4


def test_shifter_rows_without_a_side_fail():
    pair = PAIRS["sleepshift__lsup_2"]
    tt = compare.shifter_corner(compare.conditions())
    results = shifter_results(pair, (0.17e-9, 0.38e-9), (0.24e-9, 0.40e-9))
    del results[("delay", pair.ours, "kit", "tt_25C", "A")]
    with pytest.raises(compare.CompareError, match="no delay run of the kit side"):
        compare.shifter_rows(pair, tt, results, RUN)


def test_shifter_rows_of_an_edge_that_does_not_settle_fail():
    pair = PAIRS["sleepshift__lsup_2"]
    tt = compare.shifter_corner(compare.conditions())
    results = shifter_results(pair, (0.17e-9, 0.38e-9), (0.24e-9, 0.40e-9))
    _, _, (i, j) = compare.shifter_point()
    results[("delay", pair.ours, "ours", "tt_25C", "A")] = {(): ({}, {(i, j): point(0.17e-9, 0.38e-9, (1.8, 0.9))})}
    with pytest.raises(sim.CharError, match="ended at 0.900"):
        compare.shifter_rows(pair, tt, results, RUN)


def delay_rows(rise, fall):
    return [report.Row("sleepshift__lsup_2", kit.SHIFTER2, f"delay_{edge}_ns", SHIFTER_POINT, *values, "ns", RUN)
            for edge, values in (("rise", rise), ("fall", fall))]


@pytest.mark.parametrize("rise,fall,edge", [((0.17, 0.24), (0.38, 0.40), "fall"),
                                            ((0.38, 0.40), (0.17, 0.24), "rise"),
                                            ((0.50, 0.40), (0.38, 0.40), "rise"),
                                            ((0.38, 0.40), (0.50, 0.40), "fall")])
def test_slowest_delay_in_both_orders(rise, fall, edge):
    rows = delay_rows(rise, fall)
    for order in (rows, rows[::-1]):
        assert report.slowest_delay(order).figure == f"delay_{edge}_ns"


@pytest.mark.parametrize("rows", [[], delay_rows((0.17, None), (0.38, 0.40)), delay_rows((0.17, 0.0), (0.38, 0.40))])
def test_slowest_delay_of_nothing_or_no_ratio_fails(rows):
    with pytest.raises(report.ReportError):
        report.slowest_delay(rows)


def shifter_table_rows(rise, fall):
    """Delay and slew rows of lsup_1 and lsup_2 at the shifters' point, (ours, kit) in ns."""
    rows = []
    for cell in ("sleepshift__lsup_1", "sleepshift__lsup_2"):
        for edge, values in (("rise", rise), ("fall", fall)):
            for figure in ("delay", "slew"):
                rows.append(report.Row(cell, PAIRS[cell].kit_cell, f"{figure}_{edge}_ns", SHIFTER_POINT, *values,
                                       "ns", RUN))
    return rows


@pytest.mark.parametrize("rise,fall,edge,verdict", [
    ((0.1678, 0.2430), (0.3745, 0.3955), "fall", "no slower on either edge"),
    ((0.2430, 0.1678), (0.3745, 0.3955), "rise", "slower on this edge"),
    ((0.1678, 0.2430), (0.3955, 0.3745), "fall", "slower on this edge"),
])
def test_document_names_the_slower_edge_of_each_shifter(rise, fall, edge, verdict):
    pairs = [PAIRS["sleepshift__lsup_1"], PAIRS["sleepshift__lsup_2"]]
    corner = compare.shifter_corner(compare.conditions())
    text = "\n".join(document.shifter_delays(shifter_table_rows(rise, fall), pairs, corner))
    assert "at tt and 25 C with VPWR at 1.80 V and VPWRIN at 1.20 V, a straight ramp on A of 0.1 ns from 0% to " \
        "100% of its swing (0.06 ns from 20% to 80%) and 20 fF on X" in " ".join(text.split())
    table = [line.split() for line in text.splitlines() if line.startswith("lsup_2 ") and "lpflow" in line]
    assert [words[:5] for words in table] == [
        ["lsup_2", "lpflow_lsbuf_lh_isowell_tap_2", edge_, f"{ours * 1000:.1f}", f"{theirs * 1000:.1f}"]
        for edge_, (ours, theirs) in (("rise", rise), ("fall", fall))]
    lines = [line for line in text.splitlines() if line.startswith("lsup_2 ") and "slower" in line]
    assert len(lines) == 1 and lines[0].split()[1] == edge and lines[0].endswith(verdict)


def test_document_without_a_shifter_delay_fails():
    rows = [item for item in shifter_table_rows((0.17, 0.24), (0.37, 0.40))
            if not (item.cell == "sleepshift__lsup_2" and item.figure == "delay_fall_ns")]
    pairs = [PAIRS["sleepshift__lsup_1"], PAIRS["sleepshift__lsup_2"]]
    with pytest.raises(report.ReportError, match="0 rows delay_fall_ns"):
        document.shifter_delays(rows, pairs, compare.shifter_corner(compare.conditions()))
    with pytest.raises(report.ReportError, match="no corner tt_25C"):
        document.shifter_delays(shifter_table_rows((0.17, 0.24), (0.37, 0.40)), pairs, None)


def test_wrapper_of_lsup_2_wires_the_double_drive_kit_shifter(tmp_path):
    pair = PAIRS["sleepshift__lsup_2"]
    assert pair.kit_cell == kit.SHIFTER2 and pair.shifter and not pair.floats
    text = kit.wrapper_text(pair, {kit.SHIFTER2: CASES / "kit_shifter2.spice"})
    assert ".subckt kit__lsup_2 A VGND VNB VPB VPWR VPWRIN X" in text.splitlines()
    assert f"x1 A VPWRIN VGND VPB VPWR X {kit.SHIFTER2}" in text.splitlines()
    # the node names of the single-drive kit shifter are not those of tap_2
    renamed = tmp_path / "kit_shifter2.spice"
    renamed.write_text((CASES / "kit_shifter2.spice").read_text().replace("a_714_47", "a_714_58"))
    with pytest.raises(kit.KitError, match="no node a_714_47"):
        kit.wrapper_text(pair, {kit.SHIFTER2: renamed})


def test_lsup_2_states_are_named_as_those_of_lsup_1():
    pair = PAIRS["sleepshift__lsup_2"]
    rows = compare.static_rows(pair, "tt_25C", static_side(static.CELLS[pair.ours], [1.0, 1.0, 10.0, 20.0]),
                               static_side(pair.kit, [1.0, 1.0, 30.0, 40.0]), RUN)
    assert row(rows, "static_pa", "tt_25C A_low domain_off stored_low").ours == pytest.approx(10.0)
    assert row(rows, "static_pa", "tt_25C A_low domain_off stored_high").kit == pytest.approx(30.0)


# ----------------------------------------------------------------------------
# CSV
# ----------------------------------------------------------------------------
def test_csv_reads_and_writes_again(tmp_path):
    rows = report.read_csv(CASES / "good.csv")
    assert len(rows) == 25
    assert rows[-1].ours is None and rows[-1].kit == pytest.approx(5.91)
    path = tmp_path / "again.csv"
    path.write_text(report.csv_text(rows))
    assert report.read_csv(path) == rows
    assert path.read_text().splitlines()[0] == "cell,kit_cell,figure,condition,ours,kit,unit,run"


@pytest.mark.parametrize("name,message", [
    ("garbled_number", "is not a number"),
    ("wrong_header", "the header is not"),
    ("missing_row", "no row static_max_pa ff_100C_1v95"),
    ("one_side", "static_max_pa ss_100C lacks a side"),
    ("short_row", "fields, not 8"),
    ("twice", "given twice"),
    ("absent", "no comparison CSV"),
    ("no_delay", "lsup_1: no row delay_fall_ns tt_25C ramp_0.1ns load_20fF"),
    ("delay_one_side", "lsup_1: row delay_rise_ns tt_25C ramp_0.1ns load_20fF lacks a side"),
    ("no_record", "no record"),
])
def test_bad_csv_fails(name, message):
    with pytest.raises(report.ReportError, match=message):
        report.read_csv(CASES / f"{name}.csv")


def test_rows_without_a_value_or_with_nan_fail():
    rows = report.read_csv(CASES / "good.csv")
    with pytest.raises(report.ReportError):
        report.csv_text(rows + [report.Row("sleepshift__iso0p_1", "k", "static_pa", "x", None, None, "pA", RUN)])
    with pytest.raises(report.ReportError):
        report.csv_text(rows + [report.Row("sleepshift__iso0p_1", "k", "static_pa", "x", math.nan, 1.0, "pA", RUN)])


# ----------------------------------------------------------------------------
# Document from the committed CSV
# ----------------------------------------------------------------------------
def facts():
    return document.Facts(command="make compare", date="2026-12-20 00:00 UTC", commit="case", wall_s=60.0,
                          ngspice_runs=1, jobs=3, same_kit_extractions={kit.CLAMP0: True},
                          resistors={kit.CLAMP0: (0, 0)})


def test_document_builds_from_the_committed_csv():
    rows = report.read_csv(ROOT / "doc" / "comparison.csv")
    text = document.rst(rows, facts(), compare.conditions())
    assert text.splitlines()[0].startswith(".. Generated by python3 -m sleepshift.compare")
    for number in range(1, 12):
        assert f"\n{number}. " in text
    iso0p = document.pick(rows, "sleepshift__iso0p_1", "static_max_pa", "tt_25C")
    assert f"iso0p_1     tt_25C        {report.shown(iso0p.ours)}" in text


def test_document_without_a_row_fails():
    rows = report.read_csv(ROOT / "doc" / "comparison.csv")
    chosen = compare.conditions()
    delay = [item for item in rows if item.figure == "delay_fall_ns"][0]
    with pytest.raises(report.ReportError):
        document.rst([item for item in rows if item != delay], facts(), chosen)
    required = [item for item in rows if item.figure == "static_max_pa"][0]
    with pytest.raises(report.ReportError):
        document.rst([item for item in rows if item != required], facts(), chosen)


def test_committed_report_names_its_run():
    text = (ROOT / "doc" / "comparison.rst").read_text()
    rows = report.read_csv(ROOT / "doc" / "comparison.csv")
    assert text.splitlines()[0].startswith(".. Generated by python3 -m sleepshift.compare")
    runs = {item.run for item in rows}
    assert len(runs) == 1
    date, commit = runs.pop().split()[1:3]
    assert date in text and commit in text
    assert "not a pass mark" in text
    assert {item.cell for item in rows} == set(PAIRS)


# ----------------------------------------------------------------------------
# Wrappers
# ----------------------------------------------------------------------------
def test_wrapper_wires_the_kit_pair():
    text = kit.wrapper_text(PAIRS["sleepshift__lsupiso0_1"], {kit.SHIFTER: CASES / "kit_shifter.spice",
                                                               kit.CLAMP0: CASES / "kit_clamp0.spice"})
    lines = text.splitlines()
    assert ".subckt kit__lsupiso0_1 A SLEEP VGND VNB VPB VPWR VPWRIN X" in lines
    assert f"x1 A VPWRIN VGND VPB VPWR shifted {kit.SHIFTER}" in lines
    assert f"x2 shifted SLEEP VGND VNB VPB VPWR X {kit.CLAMP0}" in lines


@pytest.mark.parametrize("netlists", [
    {kit.CLAMP0: CASES / "kit_clamp0_no_vnb.spice"},
    {kit.CLAMP0: CASES / "absent.spice"},
    {},
])
def test_wrapper_of_a_wrong_clamp_fails(netlists):
    with pytest.raises(kit.KitError):
        kit.wrapper_text(PAIRS["sleepshift__iso0p_1"], netlists)


def test_wrapper_without_the_pair_nodes_fails():
    with pytest.raises(kit.KitError):
        kit.wrapper_text(PAIRS["sleepshift__lsup_1"], {kit.SHIFTER: CASES / "kit_shifter_renamed.spice"})


def test_extraction_of_an_unknown_cell_fails(tmp_path):
    assert shutil.which("signoff"), "signoff is not on PATH"
    with pytest.raises(kit.KitError):
        kit.extract(kit.CONFIG, ["nokit_cell_1"], tmp_path / "to", tmp_path / "out")


def test_area_of_an_unknown_kit_cell_fails():
    assert compare.kit_area([kit.CLAMP0]) == pytest.approx(2.76 * 2.72)
    with pytest.raises(compare.CompareError):
        compare.kit_area(["sky130_fd_sc_hd__nokit_1"])


# ----------------------------------------------------------------------------
# Missing or garbled bench output
# ----------------------------------------------------------------------------
@pytest.fixture
def wrapped(tmp_path):
    netlists = {kit.SHIFTER: CASES / "kit_shifter.spice", kit.CLAMP0: CASES / "kit_clamp0.spice"}
    paths = kit.write_wrappers(tmp_path / "wrappers", netlists, [PAIRS["sleepshift__lsup_1"],
                                                                PAIRS["sleepshift__iso0p_1"]])
    header = compare.header_file(tmp_path / "headers", SS, "gmin=1e-15")
    return tmp_path, paths, header


def job(kind, pair_name, action, pin=""):
    return compare.Job(kind, PAIRS[pair_name], "kit", "ss_100C", action, pin=pin)


@pytest.mark.parametrize("log", ["", "garbled\n", "i(vvpwr_s0) = 1e-12\n"])
def test_static_job_without_its_values_fails(wrapped, monkeypatch, log):
    folder, paths, header = wrapped
    pair = PAIRS["sleepshift__lsup_1"]
    monkeypatch.setattr(static, "run_ngspice", lambda *args, **kwargs: log)
    action = compare.static_action(pair.wrapper, pair.kit, folder / "static", header, paths[pair.wrapper], SS)
    with pytest.raises(compare.CompareError, match="printed 0 times"):
        job("static", pair.ours, action)()


@pytest.mark.parametrize("table", [None, "time v(a_s0)\n0 0\n", "garbled\n"])
def test_floating_job_without_its_sweep_fails(wrapped, monkeypatch, table):
    folder, paths, header = wrapped
    pair = PAIRS["sleepshift__iso0p_1"]

    def fake(text, out, name, *args, **kwargs):
        if table is not None:
            (Path(out) / "floating.txt").write_text(table)
        return ""

    (folder / "floating").mkdir()
    monkeypatch.setattr(static, "run_ngspice", fake)
    action = compare.floating_action(pair.wrapper, pair.kit, 0, (), ("SLEEP", 1), folder / "floating", header,
                                     paths[pair.wrapper], SS)
    with pytest.raises(compare.CompareError, match="no sweep|no rows|no column"):
        job("floating", pair.ours, action)()


@pytest.mark.parametrize("name", ["arc_missing_point.txt", "arc_garbled.txt"])
def test_arc_job_with_a_bad_log_fails(wrapped, monkeypatch, name):
    folder, paths, header = wrapped
    pair = PAIRS["sleepshift__iso0p_1"]
    log = (ROOT / "tests" / "cases" / "char" / name).read_text()
    monkeypatch.setattr(sim, "run", lambda *args, **kwargs: log)
    action = compare.arc_action(pair.wrapper, pair.ours, "A", [{"SLEEP": 0}], folder / "arcs",
                                paths[pair.wrapper], SS, "gmin=1e-15", sim.grid_points())
    with pytest.raises(compare.CompareError, match="no reading|unread measure|no value"):
        job("arc", pair.ours, action, "A")()


def test_arc_job_with_a_point_not_chosen_fails(wrapped, monkeypatch):
    folder, paths, header = wrapped
    pair = PAIRS["sleepshift__iso0p_1"]
    log = (ROOT / "tests" / "cases" / "char" / "arc_complete.txt").read_text()
    monkeypatch.setattr(sim, "run", lambda *args, **kwargs: log)
    action = compare.arc_action(pair.wrapper, pair.ours, "A", [{"SLEEP": 0}], folder / "arcs",
                                paths[pair.wrapper], SS, "gmin=1e-15", [(0, 0), (2, 2)])
    with pytest.raises(compare.CompareError, match="read but not run"):
        job("arc", pair.ours, action, "A")()


@pytest.mark.parametrize("name", ["leakage_missing_state.txt", "leakage_garbled.txt"])
def test_leakage_job_with_a_bad_log_fails(wrapped, monkeypatch, name):
    folder, paths, header = wrapped
    pair = PAIRS["sleepshift__iso0p_1"]
    log = (ROOT / "tests" / "cases" / "char" / name).read_text()
    monkeypatch.setattr(sim, "run", lambda *args, **kwargs: log)
    action = compare.leakage_action(pair.wrapper, pair.ours, folder / "leakage", paths[pair.wrapper], SS,
                                    "gmin=1e-15")
    with pytest.raises(compare.CompareError, match="leakage"):
        job("leakage", pair.ours, action)()


@pytest.mark.parametrize("verdicts", ["", "first_step_fails", "garbled"])
def test_floor_job_without_a_floor_fails(wrapped, monkeypatch, verdicts):
    folder, paths, header = wrapped
    pair = PAIRS["sleepshift__lsup_1"]
    top = vpwrin_min.steps(1.08)[0]
    logs = {"": "", "first_step_fails": "".join(f"verdict {k} {top:.3f} 0 1.6 0 1.6\n" for k in range(2)),
            "garbled": f"verdict 0 {top:.3f} 1 x\n"}
    monkeypatch.setattr(vpwrin_min, "run_ngspice", lambda *args, **kwargs: logs[verdicts])
    action = compare.floor_action(pair.wrapper, folder / "floor", header, paths[pair.wrapper], SS, slow=False)
    with pytest.raises(compare.CompareError, match="no step|unread line"):
        job("floor", pair.ours, action)()


def test_first_failure_stops_the_run():
    ran = []

    def fails():
        raise static.BenchError("no value")

    jobs = [compare.Job("static", PAIRS["sleepshift__iso0p_1"], "kit", "tt_25C", fails)]
    jobs += [compare.Job("static", PAIRS["sleepshift__iso1p_1"], "kit", f"c{k}", lambda: ran.append(1))
             for k in range(5)]
    with pytest.raises(compare.CompareError):
        compare.run_jobs(jobs, workers=1)
    assert not ran


# ----------------------------------------------------------------------------
# isolatch_1 beside the kit latch
# ----------------------------------------------------------------------------
LATCH = "sleepshift__isolatch_1"


def test_kit_latch_is_set_on_its_own_storage_nodes():
    pair = PAIRS[LATCH]
    assert pair.latch and pair.floats and pair.clamp is None and not pair.shifter
    assert (pair.kit.latch.follows, pair.kit.latch.inverts) == (("x1.a_629_21",), ("x1.a_476_47",))
    assert [state.label() for state in static.states(pair.kit)] == \
        [state.label() for state in static.states(static.CELLS[LATCH])]
    assert not PAIRS["sleepshift__lsup_1"].floats and PAIRS["sleepshift__iso0p_1"].floats


def test_unknown_kit_latch_fails():
    found = dataclasses.replace(record.get(LATCH), kit=("sky130_fd_sc_hd__nokit_1",))
    with pytest.raises(kit.KitError, match="storage nodes"):
        kit.clamp_pair(found)


def test_latch_wrapper_needs_the_storage_nodes():
    text = kit.wrapper_text(PAIRS[LATCH], {"sky130_fd_sc_hd__lpflow_inputisolatch_1": CASES / "kit_latch.spice"})
    assert "x1 D SLEEP_B VGND VNB VPB VPWR Q sky130_fd_sc_hd__lpflow_inputisolatch_1" in text.splitlines()
    with pytest.raises(kit.KitError, match="no node"):
        kit.wrapper_text(PAIRS[LATCH], {"sky130_fd_sc_hd__lpflow_inputisolatch_1": CASES / "kit_latch_renamed.spice"})


@pytest.mark.parametrize("ours,theirs,worst_ours,worst_kit", [
    ([1.4, 1.9, 2.0, 1.4, 1.9, 1.4], [4.5, 4.0, 4.5, 4.6, 4.0, 4.0], 2.0, 4.6),
    ([1.4, 2.6, 2.0, 1.4, 1.9, 1.4], [4.5, 4.0, 4.5, 4.0, 4.0, 4.7], 2.6, 4.7),
])
def test_latch_static_rows_take_the_greatest_state(ours, theirs, worst_ours, worst_kit):
    pair = PAIRS[LATCH]
    for ours_order, kit_order in ((ours, theirs), (ours[::-1], theirs[::-1])):
        rows = compare.static_rows(pair, "tt_25C", static_side(static.CELLS[LATCH], ours_order),
                                   static_side(pair.kit, kit_order), RUN)
        for figure in ("static_max_pa", "static_on_max_pa"):
            assert (row(rows, figure).ours, row(rows, figure).kit) == pytest.approx((worst_ours, worst_kit))


def test_latch_states_are_named_by_the_stored_value():
    pair = PAIRS[LATCH]
    ours = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    rows = compare.static_rows(pair, "tt_25C", static_side(static.CELLS[LATCH], ours),
                               static_side(pair.kit, [10 * value for value in ours]), RUN)
    held = row(rows, "static_pa", "tt_25C D_high SLEEP_B_low domain_on stored_high")
    assert (held.ours, held.kit) == pytest.approx((5.0, 50.0))
    assert row(rows, "static_pa", "tt_25C D_low SLEEP_B_low domain_on stored_low").ours == pytest.approx(1.0)
    assert row(rows, "static_pa", "tt_25C D_low SLEEP_B_high domain_on").ours == pytest.approx(3.0)
    assert len([item for item in rows if item.figure == "static_pa"]) == 6


def test_latch_arc_runs_with_the_latch_transparent():
    arcs = compare.pair_arcs(PAIRS[LATCH])
    assert [(arc.pin, arc.output, arc.sense, arc.sides) for arc in arcs] == [
        ("D", "Q", "positive_unate", [{"SLEEP_B": 1}])]
    assert compare.arc_states(arcs) == [{"SLEEP_B": 1, "D": 0}, {"SLEEP_B": 1, "D": 1}]
    assert compare.data_pin(PAIRS[LATCH]) == "D" and compare.data_pin(PAIRS["sleepshift__iso0p_1"]) == "A"
    clamp = compare.pair_arcs(PAIRS["sleepshift__iso0p_1"])
    assert [arc.pin for arc in clamp] == ["A", "SLEEP"]


def test_deck_ports_put_the_output_on_x():
    assert compare.deck_ports(["D", "SLEEP_B", "VGND", "VNB", "VPB", "VPWR", "Q"], "Q") == \
        ["D", "SLEEP_B", "VGND", "VNB", "VPB", "VPWR", "X"]
    assert compare.deck_ports(list(kit.CLAMP_PORTS), "X") == list(kit.CLAMP_PORTS)
    with pytest.raises(compare.CompareError, match="no output port"):
        compare.deck_ports(["D", "SLEEP_B", "VGND"], "Q")
    with pytest.raises(compare.CompareError, match="both"):
        compare.deck_ports(["D", "X", "Q"], "Q")


def test_latch_pair_plans_floating_sweeps_and_d_arcs(tmp_path):
    pair = PAIRS[LATCH]
    netlists = {(side, use): {pair.ours: tmp_path / "ours.spice", pair.wrapper: tmp_path / "kit.spice"}
                for side in ("ours", "kit") for use in ("dc", "tran")}
    chosen = compare.conditions()
    jobs = compare.plan([pair], netlists, tmp_path, "gmin=1e-15", chosen)
    kinds = {}
    for item in jobs:
        kinds.setdefault(item.kind, []).append(item)
    assert len(kinds["floating"]) == 2 * len(chosen["floating"])
    assert len(kinds["static"]) == 2 * len(chosen["static"])
    assert {item.pin for item in kinds["arc"]} == {"D"} and len(kinds["arc"]) == 2 * len(chosen["arcs"])
    assert "floor" not in kinds


@pytest.fixture
def latch_wrapped(tmp_path):
    netlists = {"sky130_fd_sc_hd__lpflow_inputisolatch_1": CASES / "kit_latch.spice"}
    paths = kit.write_wrappers(tmp_path / "wrappers", netlists, [PAIRS[LATCH]])
    header = compare.header_file(tmp_path / "headers", SS, "gmin=1e-15")
    return tmp_path, paths, header


@pytest.mark.parametrize("table", [None, "time v(d_s0)\n0 0\n", "garbled\n"])
def test_latch_floating_job_without_its_sweep_fails(latch_wrapped, monkeypatch, table):
    folder, paths, header = latch_wrapped
    pair = PAIRS[LATCH]

    def fake(text, out, name, *args, **kwargs):
        if table is not None:
            (Path(out) / "floating.txt").write_text(table)
        return ""

    (folder / "floating").mkdir()
    monkeypatch.setattr(static, "run_ngspice", fake)
    action = compare.floating_action(pair.wrapper, pair.kit, None, (), ("SLEEP_B", 0), folder / "floating", header,
                                     paths[pair.wrapper], SS)
    with pytest.raises(compare.CompareError, match="no sweep|no rows|no column"):
        job("floating", LATCH, action)()


@pytest.mark.parametrize("name", ["leakage_latch_one_state.txt", "leakage_garbled.txt"])
def test_latch_leakage_job_with_a_bad_log_fails(latch_wrapped, monkeypatch, name):
    folder, paths, header = latch_wrapped
    pair = PAIRS[LATCH]
    cases = CASES if name.startswith("leakage_latch") else ROOT / "tests" / "cases" / "char"
    log = (cases / name).read_text()
    monkeypatch.setattr(sim, "run", lambda *args, **kwargs: log)
    states = compare.arc_states(compare.pair_arcs(pair))
    action = compare.leakage_action(pair.wrapper, pair.ours, folder / "leakage", paths[pair.wrapper], SS,
                                    "gmin=1e-15", states)
    with pytest.raises(compare.CompareError, match="leakage"):
        job("leakage", LATCH, action)()


def latch_rows(rows):
    """Rows of isolatch_1 made from those of iso0p_1 in the committed CSV: its pins and states renamed."""
    pair, states = PAIRS[LATCH], [state.label() for state in static.states(static.CELLS[LATCH])]
    made = []
    for item in rows:
        if item.cell != "sleepshift__iso0p_1" or "pin_SLEEP" in item.condition:
            continue
        if item.figure == "static_pa":
            condition = item.condition.split()[0]
            if any(other.condition.startswith(condition + " ") for other in made):
                continue
            made += [dataclasses.replace(item, cell=LATCH, kit_cell=pair.kit_cell, condition=f"{condition} {state}")
                     for state in states]
            continue
        made.append(dataclasses.replace(item, cell=LATCH, kit_cell=pair.kit_cell,
                                        condition=item.condition.replace("pin_A", "pin_D")))
    return made


def test_document_describes_the_latch():
    rows = report.read_csv(ROOT / "doc" / "comparison.csv")
    rows = [item for item in rows if item.cell != LATCH] + latch_rows(rows)
    text = " ".join(document.rst(rows, facts(), compare.conditions()).split())
    assert "on its storage nodes a_629_21, at the level of Q, and a_476_47, at the opposite level" in text
    assert "For isolatch_1 the delay is taken from D to Q with SLEEP_B high" in text
    assert "isolatch_1 is swept on D with SLEEP_B low, from each stored value" in text
    assert "capacitance of SLEEP_B were not compared" in text
    assert "D_high SLEEP_B_low domain_on stored_high" in text
