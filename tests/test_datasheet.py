# ----------------------------------------------------------------------------
# test_datasheet.py  datasheet readers, figures and generation
# ----------------------------------------------------------------------------
import re
import shutil
from pathlib import Path

import pytest

from sleepshift.views import datasheet
from sleepshift.views.datasheet import DatasheetError, SpecRow

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases" / "datasheet"
SMALL   = CASES / "small.lib"
LATCH   = CASES / "latch.lib"
TT_LIB  = ROOT / "lib" / "sleepshift__tt_025C_1v80.lib"
CORNERS = {"tt": (1.80, 25.0), "ss": (1.60, 100.0)}


def copy_run(tmp_path):
    shutil.copytree(CASES / "run", tmp_path / "run")
    return tmp_path / "run" / "spec" / "values.csv"


def edited(tmp_path, source, old, new, name="case.lib"):
    text = Path(source).read_text()
    assert old in text, old
    target = tmp_path / name
    target.write_text(text.replace(old, new, 1))
    return target


# ----------------------------------------------------------------------------
# Liberty reader
# ----------------------------------------------------------------------------
def test_small_liberty_reads():
    library = datasheet.read_liberty(SMALL)
    cell = library.cells["small__iso0p_1"]
    assert library.temperature == 25.0 and library.voltages["VPWR"] == 1.80
    assert cell.area == 10.0096 and cell.output == "X" and cell.function == "(A & !SLEEP)"
    assert sorted(cell.arcs) == ["A", "SLEEP"]
    slews, loads, table = cell.arcs["A"].tables["cell_rise"]
    assert slews == [0.01, 0.08, 0.2] and loads == [0.0005, 0.002, 0.006]
    assert table[2] == [0.2, 0.4, 0.6]
    assert cell.pins["A"].rise_cap == 0.0021 and cell.pins["A"].fall_cap == 0.0019


def test_committed_liberty_reads_every_cell():
    library = datasheet.read_liberty(TT_LIB)
    assert sorted(library.cells) == sorted(datasheet.CELLS)
    assert library.voltages["VPWRIN"] == 1.20
    assert library.cells["sleepshift__lsup_1"].shifter
    assert library.cells["sleepshift__iso1p_1"].isolation


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no such Liberty"):
        datasheet.read_liberty(tmp_path / "absent.lib")


def test_missing_table_fails(tmp_path):
    case = edited(tmp_path, SMALL, 'cell_fall ("delay_3x3") {\n                    values ("1.1',
                  'other_fall ("delay_3x3") {\n                    values ("1.1')
    with pytest.raises(DatasheetError, match="0 cell_fall tables"):
        datasheet.read_liberty(case)


def test_garbled_number_fails(tmp_path):
    case = edited(tmp_path, SMALL, '"0.2, 0.4, 0.6"', '"0.2, 0.4x, 0.6"')
    with pytest.raises(DatasheetError, match="'0.4x' is not a number"):
        datasheet.read_liberty(case)


def test_short_table_row_fails(tmp_path):
    case = edited(tmp_path, SMALL, '"0.2, 0.4, 0.6"', '"0.2, 0.4"')
    with pytest.raises(DatasheetError, match="not 3 by 3"):
        datasheet.read_liberty(case)


def test_unclosed_group_fails(tmp_path):
    text = SMALL.read_text().rstrip()
    assert text.endswith("}")
    case = tmp_path / "case.lib"
    case.write_text(text[:-1])
    with pytest.raises(DatasheetError, match="not closed"):
        datasheet.read_liberty(case)


def test_missing_capacitance_fails(tmp_path):
    case = edited(tmp_path, SMALL, "rise_capacitance : 0.0021;", "")
    with pytest.raises(DatasheetError, match="no 'rise_capacitance'"):
        datasheet.read_liberty(case)


def test_unknown_power_unit_fails(tmp_path):
    case = edited(tmp_path, SMALL, 'leakage_power_unit : "1nW";', 'leakage_power_unit : "1mW";')
    with pytest.raises(DatasheetError, match="leakage_power_unit 1mW"):
        datasheet.read_liberty(case)


# ----------------------------------------------------------------------------
# Leakage conversion
# ----------------------------------------------------------------------------
def test_leakage_of_one_state_by_hand():
    library = datasheet.read_liberty(TT_LIB)
    currents = datasheet.leakage_currents(library, library.cells["sleepshift__iso0p_1"])
    # A&!SLEEP on VPB: 0.00510309 nW / 1.80 V = 0.0028350 nA
    assert currents["A&!SLEEP"]["VPB"] == pytest.approx(2.83505, rel=1e-6)
    # the same state on VPWR: 0.00007034 nW / 1.80 V
    assert currents["A&!SLEEP"]["VPWR"] == pytest.approx(0.039078, rel=1e-4)


def test_leakage_of_small_case_and_its_unit(tmp_path):
    library = datasheet.read_liberty(SMALL)
    assert datasheet.leakage_currents(library, library.cells["small__iso0p_1"])["!A&!SLEEP"] == \
        pytest.approx({"VPWR": 2.0, "VPB": 1.0})
    case = edited(tmp_path, SMALL, 'leakage_power_unit : "1nW";', 'leakage_power_unit : "1pW";')
    library = datasheet.read_liberty(case)
    assert datasheet.leakage_currents(library, library.cells["small__iso0p_1"])["!A&!SLEEP"]["VPWR"] == \
        pytest.approx(0.002)


def test_leakage_without_voltage_fails(tmp_path):
    case = edited(tmp_path, SMALL, 'voltage_map ("VPB", 1.80);', "")
    library = datasheet.read_liberty(case)
    with pytest.raises(DatasheetError, match="no voltage_map for VPB"):
        datasheet.leakage_currents(library, library.cells["small__iso0p_1"])


def test_leakage_with_a_state_missing_fails():
    library = datasheet.read_liberty(TT_LIB)
    cell = library.cells["sleepshift__iso1p_1"]
    cell.leakage = [entry for entry in cell.leakage if entry[0] != "A&SLEEP"]
    with pytest.raises(DatasheetError, match="no leakage_power for A&SLEEP"):
        datasheet.leakage_currents(library, cell)


# ----------------------------------------------------------------------------
# Timing points
# ----------------------------------------------------------------------------
def test_interpolated_point_against_hand_value():
    library = datasheet.read_liberty(SMALL)
    cell = library.cells["small__iso0p_1"]
    # u = (0.1 - 0.08) / 0.12 = 1/6, v = (0.005 - 0.002) / 0.004 = 3/4 between 0.2, 0.3, 0.4 and 0.6
    hand = 5 / 6 * 1 / 4 * 0.2 + 1 / 6 * 1 / 4 * 0.4 + 5 / 6 * 3 / 4 * 0.3 + 1 / 6 * 3 / 4 * 0.6
    assert hand == pytest.approx(0.3208333, rel=1e-6)
    assert datasheet.timing_point(library, cell, "A", "cell_rise", 0.1, 0.005) == pytest.approx(hand, rel=1e-9)
    assert datasheet.timing_point(library, cell, "A", "cell_fall", 0.2, 0.0005) == pytest.approx(1.2)


def test_point_outside_grid_fails():
    library = datasheet.read_liberty(SMALL)
    with pytest.raises(DatasheetError, match="outside"):
        datasheet.timing_point(library, library.cells["small__iso0p_1"], "A", "cell_rise", 0.21, 0.002)


def test_missing_arc_fails(tmp_path):
    library = datasheet.read_liberty(SMALL)
    cell = library.cells["small__iso0p_1"]
    cell.library = library
    del cell.arcs["SLEEP"]
    with pytest.raises(DatasheetError, match="no timing from SLEEP"):
        datasheet._timing_section(4, {"tt": cell})


def test_edges_follow_the_sense():
    library = datasheet.read_liberty(SMALL)
    arcs = library.cells["small__iso0p_1"].arcs
    assert datasheet._edge(arcs["A"], "rise") == "A rises"
    assert datasheet._edge(arcs["SLEEP"], "rise") == "SLEEP falls"
    assert datasheet._edge(arcs["SLEEP"], "fall") == "SLEEP rises"


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------
def row(name="x_static_tt25", most=4.2, least=None, stretch=False):
    return SpecRow(name, "static_x.i_max_pa", "pA", "", stretch, least, most)


def test_row_at_its_limit_is_met_and_just_past_is_not():
    met, = datasheet.margins([row()], {"x_static_tt25": [(4.2, "tt")]}, [], CORNERS)
    past, = datasheet.margins([row()], {"x_static_tt25": [(4.2001, "tt")]}, [], CORNERS)
    assert met.status == "met" and met.margin == 0.0
    assert past.status == "not met" and past.margin == pytest.approx(-0.0001)


def test_least_row_just_past_is_not_met():
    past, = datasheet.margins([row(most=None, least=1.0)], {"x_static_tt25": [(0.9999, "tt")]}, [], CORNERS)
    assert past.status == "not met"


def test_missed_row_with_pending_reason_is_pending():
    pending = [("sleepshift:spec:x_*", "the reason")]
    found, = datasheet.margins([row()], {"x_static_tt25": [(5.0, "tt")]}, pending, CORNERS)
    assert found.status == "pending" and found.reason == "the reason"


def test_met_row_with_pending_reason_is_marked_stale():
    found, = datasheet.margins([row()], {"x_static_tt25": [(1.0, "tt")]}, [("sleepshift:spec:x_static_tt25", "old")],
                               CORNERS)
    assert found.status == "met" and found.stale and not found.reason


def test_stretch_row_is_never_pending():
    pending = [("sleepshift:spec:x_*", "the reason")]
    found, = datasheet.margins([row(stretch=True)], {"x_static_tt25": [(5.0, "tt")]}, pending, CORNERS)
    assert found.status == "not met"


@pytest.mark.parametrize("values", [
    [(3.0, "tt"), (4.0, "tt temp=100")],
    [(4.0, "tt temp=100"), (3.0, "tt")],
], ids=["worst-last", "worst-first"])
def test_worst_of_a_max_row_in_both_orders(values):
    found, = datasheet.margins([row(most=19.8)], {"x_static_tt25": values}, [], CORNERS)
    assert found.value == 4.0 and found.where == "tt, 1.80 V, 100 C"


@pytest.mark.parametrize("values", [
    [(0.9, "ss temp=-40 vdd=1.95"), (1.1, "ss")],
    [(1.1, "ss"), (0.9, "ss temp=-40 vdd=1.95")],
], ids=["least-first", "least-last"])
def test_worst_of_a_min_row_in_both_orders(values):
    found, = datasheet.margins([row(most=None, least=0.5)], {"x_static_tt25": values}, [], CORNERS)
    assert found.value == 0.9 and found.where == "ss, 1.95 V, -40 C"


def test_binding_row_without_value_or_pending_fails():
    with pytest.raises(DatasheetError, match="no value in the sign-off run and no pending row"):
        datasheet.margins([row()], {}, [], CORNERS)


def test_binding_row_without_value_but_pending_is_not_measured():
    found, = datasheet.margins([row()], {}, [("sleepshift:spec:x_static_tt25", "not built")], CORNERS)
    assert found.status == "not measured, pending" and found.reason == "not built"


@pytest.mark.parametrize("where", ["nokit", "tt temp", "tt seed=3", ""])
def test_unreadable_point_fails(where):
    with pytest.raises(DatasheetError, match="sign-off point"):
        datasheet.where_words(where, CORNERS)


def test_rows_of_each_cell_come_from_the_configuration():
    rows, corners = datasheet.spec_rows()
    assert corners == {"tt": (1.80, 25.0), "ss": (1.60, 100.0)}
    names = {cell: [entry.name for entry in found] for cell, found in rows.items()}
    assert sorted(names) == sorted(datasheet.CELLS)
    assert "iso0p_1_static_tt25" in names["sleepshift__iso0p_1"]
    assert "iso0p_2_static_tt25" in names["sleepshift__iso0p_2"]
    assert "isolatch_1_static_tt25" in names["sleepshift__isolatch_1"]
    assert "lsup_2_static_tt25" in names["sleepshift__lsup_2"] and "lsup_2_vpwrin_min" in names["sleepshift__lsup_2"]
    assert not any(name.startswith("lsup_2") for cell, found in names.items() if cell != "sleepshift__lsup_2"
                   for name in found)
    assert all(entry.layout for entry in rows["sleepshift__lsup_1"] if "rcheck" in entry.name)


# ----------------------------------------------------------------------------
# Sign-off values and the run
# ----------------------------------------------------------------------------
def test_values_and_run_read(tmp_path):
    values = datasheet.read_values(copy_run(tmp_path))
    assert values["iso0p_1_floating"][1] == (16.4, "tt temp=100")
    date, verdict, left_out = datasheet.read_run(tmp_path / "run" / "spec" / "values.csv")
    assert verdict == "OPEN" and left_out == [] and len(date) == 10


def test_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError, match="no sign-off values"):
        datasheet.read_values(tmp_path / "spec" / "values.csv")


def test_values_with_other_columns_fail(tmp_path):
    target = copy_run(tmp_path)
    edited(tmp_path, target, "row,where,value,unit,netlist", "row,where,value,unit", "values.csv")
    with pytest.raises(DatasheetError, match="header"):
        datasheet.read_values(tmp_path / "values.csv")


def test_garbled_value_fails(tmp_path):
    target = copy_run(tmp_path)
    edited(tmp_path, target, "iso0p_1_static_ss100,ss,5.1,", "iso0p_1_static_ss100,ss,5.1.1,", "values.csv")
    with pytest.raises(DatasheetError, match="'5.1.1' is not a number"):
        datasheet.read_values(tmp_path / "values.csv")


def test_run_without_report_fails(tmp_path):
    values = copy_run(tmp_path)
    (tmp_path / "run" / "report.json").unlink()
    with pytest.raises(DatasheetError, match="did not finish"):
        datasheet.read_run(values)


# ----------------------------------------------------------------------------
# Comparison with the kit and input load
# ----------------------------------------------------------------------------
def test_comparison_rows_read():
    kit, figures = datasheet.read_comparison(CASES / "comparison.csv", "sleepshift__iso1p_1")
    assert kit == "sky130_fd_sc_hd__lpflow_inputiso1p_1"
    assert figures[("static_max_pa", "tt_100C")][:2] == (11.9, 15.85)
    assert figures[("area_um2", "")][3] == "test case"


def test_missing_comparison_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no comparison with the kit"):
        datasheet.read_comparison(tmp_path / "comparison.csv", "sleepshift__iso0p_1")


def test_missing_comparison_row_fails(tmp_path):
    lines = (CASES / "comparison.csv").read_text().splitlines()
    kept = [line for line in lines if not line.startswith("sleepshift__lsup_1,") or "ff_100C_1v95" not in line]
    assert len(kept) == len(lines) - 1
    (tmp_path / "comparison.csv").write_text("\n".join(kept) + "\n")
    with pytest.raises(DatasheetError, match="no row of sleepshift__lsup_1 with figure static_max_pa "
                                             "and condition 'ff_100C_1v95'"):
        datasheet.read_comparison(tmp_path / "comparison.csv", "sleepshift__lsup_1")


def test_comparison_with_another_kit_cell_than_the_record_fails(tmp_path):
    text = (CASES / "comparison.csv").read_text()
    (tmp_path / "comparison.csv").write_text(text.replace("sleepshift__iso1p_1,sky130_fd_sc_hd__lpflow_inputiso1p_1,",
                                                          "sleepshift__iso1p_1,sky130_fd_sc_hd__lpflow_inputiso0p_1,"))
    with pytest.raises(DatasheetError, match="compared with sky130_fd_sc_hd__lpflow_inputiso0p_1, its record names "
                                             "sky130_fd_sc_hd__lpflow_inputiso1p_1"):
        datasheet.read_comparison(tmp_path / "comparison.csv", "sleepshift__iso1p_1")


def test_comparison_with_other_header_fails(tmp_path):
    case = edited(tmp_path, CASES / "comparison.csv", "ours,kit,unit,run", "ours,kit,unit", "comparison.csv")
    with pytest.raises(DatasheetError, match="header"):
        datasheet.read_comparison(case, "sleepshift__iso0p_1")


def test_garbled_comparison_figure_fails(tmp_path):
    case = edited(tmp_path, CASES / "comparison.csv", ",tt_25C,2.9,", ",tt_25C,2.9pA,", "comparison.csv")
    with pytest.raises(DatasheetError, match="'2.9pA' is not a number"):
        datasheet.read_comparison(case, "sleepshift__iso0p_1")


# the shifters' delay point and lsup_1's rows of the case at it
POINT      = "tt_25C ramp_0.1ns load_20fF"
LSUP_RISE  = f"delay_rise_ns,{POINT},0.4082,0.4089,"
LSUP_FALL  = f"delay_fall_ns,{POINT},2.1333,0.5455,"


def test_shifter_comparison_reads_its_delays():
    _, figures = datasheet.read_comparison(CASES / "comparison.csv", "sleepshift__lsup_1")
    assert figures[("delay_rise_ns", POINT)][:3] == (0.4082, 0.4089, "ns")
    assert figures[("delay_fall_ns", POINT)][:3] == (2.1333, 0.5455, "ns")
    _, clamp = datasheet.read_comparison(CASES / "comparison.csv", "sleepshift__iso0p_1")
    assert not any(figure.startswith("delay") for figure, _ in clamp)


@pytest.mark.parametrize("old", [LSUP_RISE, LSUP_FALL])
def test_shifter_comparison_without_a_delay_fails(tmp_path, old):
    lines = (CASES / "comparison.csv").read_text().splitlines()
    kept = [line for line in lines if old not in line]
    assert len(kept) == len(lines) - 1
    (tmp_path / "comparison.csv").write_text("\n".join(kept) + "\n")
    with pytest.raises(DatasheetError, match=f"no row of sleepshift__lsup_1 with figure {old.split(',')[0]}"):
        datasheet.read_comparison(tmp_path / "comparison.csv", "sleepshift__lsup_1")


@pytest.mark.parametrize("old,new,message", [
    (LSUP_FALL, LSUP_FALL.replace("2.1333", "2.1x"), "'2.1x' is not a number"),
    (LSUP_RISE, LSUP_RISE.replace("0.4089,", ","), "'' is not a number"),
    (LSUP_RISE, LSUP_RISE.replace("0.4089,", "0,"), "kit figure 0.0 gives no ratio"),
])
def test_garbled_shifter_delay_fails(tmp_path, old, new, message):
    case = edited(tmp_path, CASES / "comparison.csv", old, new, "comparison.csv")
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_comparison(case, "sleepshift__lsup_1")


def lsup_sheet(tmp_path, comparison):
    assert generate(tmp_path, copy_run(tmp_path), comparison) == 0
    return " ".join((tmp_path / "cells" / "sleepshift__lsup_1.rst").read_text().split())


@pytest.mark.parametrize("rise,fall,words", [
    ("0.4082,0.4089", "2.1333,0.5455", "This cell is slower than the kit cell on the falling edge of X at that point."),
    ("0.4089,0.4082", "0.5455,2.1333", "This cell is slower than the kit cell on the rising edge of X at that point."),
    ("0.4089,0.4082", "2.1333,0.5455", "slower than the kit cell on the rising and falling edges of X"),
    ("0.4082,0.4089", "0.5455,2.1333", "Neither edge of X of this cell is slower than that of the kit cell"),
])
def test_shifter_datasheet_names_its_slower_edges(tmp_path, rise, fall, words):
    text = (CASES / "comparison.csv").read_text()
    text = text.replace(LSUP_RISE, f"delay_rise_ns,{POINT},{rise},")
    text = text.replace(LSUP_FALL, f"delay_fall_ns,{POINT},{fall},")
    (tmp_path / "comparison.csv").write_text(text)
    sheet = lsup_sheet(tmp_path, tmp_path / "comparison.csv")
    assert words in sheet
    ours, kit = (float(value) for value in rise.split(","))
    assert f"delay A to X, X rising tt, 25 C, 0.1 ns, 20 fF {ours * 1000:.1f} ps {kit * 1000:.1f} ps" in sheet


def test_shifter_delay_in_another_unit_fails(tmp_path, capsys):
    case = edited(tmp_path, CASES / "comparison.csv", LSUP_FALL + "ns,", LSUP_FALL + "ps,", "comparison.csv")
    assert generate(tmp_path, copy_run(tmp_path), case) == 1
    assert "delay_fall_ns is in ps, not ns" in capsys.readouterr().err


def test_input_load_of_a_shifter_reads():
    loads = datasheet.read_input_load(datasheet.LOADS, "sleepshift__lsup_1")
    assert sorted(loads) == ["ss", "tt"]
    assert len(loads["tt"]) == 7 and loads["tt"][0][0] == "A"


def test_input_load_of_an_unknown_cell_fails():
    with pytest.raises(DatasheetError, match="no input load of sleepshift__nokit_1"):
        datasheet.read_input_load(datasheet.LOADS, "sleepshift__nokit_1")


def test_off_domain_log_without_figure_fails(tmp_path):
    values = copy_run(tmp_path)
    log = values.parent / "static_lsup_1" / "ss" / "command.log"
    log.write_text(log.read_text().replace("i_off_domain_pa = 10.9000\n", ""))
    with pytest.raises(DatasheetError, match="no single i_off_domain_pa"):
        datasheet.off_domain_currents(values.parent, "sleepshift__lsup_1")


# ----------------------------------------------------------------------------
# The latch
# ----------------------------------------------------------------------------
ISOLATCH = "sleepshift__isolatch_1"


def latch_cells(path=LATCH):
    """The case latch as both corners, each with its library."""
    cells = {}
    for corner in ("tt", "ss"):
        library = datasheet.read_liberty(path)
        cells[corner] = library.cells[ISOLATCH]
        cells[corner].library = library
    return cells


def gate_of(cells):
    return datasheet.latch_of(cells["tt"])


def test_latch_liberty_reads():
    cell = datasheet.read_liberty(LATCH).cells[ISOLATCH]
    assert cell.latch == datasheet.LatchGroup("IQ", "IQ_N", "D", "SLEEP_B")
    assert sorted(cell.checks) == [("D", "hold_falling"), ("D", "setup_falling"), ("SLEEP_B", "min_pulse_width")]
    assert cell.arcs["SLEEP_B"].kind == "rising_edge" and cell.arcs["D"].kind == "combinational"
    related, constrained, rows = cell.checks[("D", "setup_falling")].tables["fall"]
    assert related == constrained == [0.01, 0.2, 1.5] and rows[0] == [0.15, 0.17, 0.30]
    related, constrained, rows = cell.checks[("SLEEP_B", "min_pulse_width")].tables["rise"]
    assert constrained is None and rows == [[0.20, 0.31, 1.12]]


def test_latch_function_section():
    cells = latch_cells()
    text = "\n".join(datasheet._latch_function_section(1, cells, gate_of(cells)))
    assert "While SLEEP_B is high, the latch is transparent and Q follows D." in text
    assert "The stored value is the level of D when SLEEP_B fell." in text
    assert "0  0        stored value" in text and "1  1        1" in text and "0  1        0" in text


def test_latch_timing_section():
    cells = latch_cells()
    text = "\n".join(datasheet._timing_section(4, cells, gate_of(cells)))
    # grid points of the case, so no interpolation
    assert "D rises        Q rises  0.2000   0.0300  0.2700   0.0700  1.6000   1.2000" in text
    assert "SLEEP_B rises  Q rises  0.3000" in text and "SLEEP_B rises  Q falls  0.2800" in text
    assert "at the rising edge of SLEEP_B, which opens the latch" in text
    assert "they do not bound the delays at -40 C" in text and "No cold corner is characterised." in text


def test_latch_checks_section():
    cells = latch_cells()
    text = "\n".join(datasheet._checks_section(5, cells, gate_of(cells)))
    assert "setup  D falls  0.01          0.1500     0.1700    0.3000" in text
    assert "hold   D rises  1.5           0.1100     0.0900    -0.0300" in text
    assert "setup  tt      0.3000        D falls  0.01          1.5" in text
    assert "hold   ss      0.1100        D rises  1.5           0.01" in text
    assert "1.5           1.1200  1.1200" in text
    assert "the two corners do not bound the setup and hold at -40 C, where the setup of D is larger" in text


def test_latch_leakage_section_has_both_stored_values():
    cells = latch_cells()
    text = "\n".join(datasheet._latch_leakage_section(6, cells, gate_of(cells)))
    # !D&Q&!SLEEP_B: 0.0009 nW and 0.0072 nW over 1.80 V
    assert "0  0        1, stored  0.500  4.000  4.500" in text
    assert "0  0        0, stored  1.500  1.000  2.500" in text
    assert "1  1        1          0.500  3.000  3.500" in text


def test_latch_leakage_without_a_stored_state_fails():
    cells = latch_cells()
    cell = cells["tt"]
    cell.leakage = [entry for entry in cell.leakage if entry[0] != "!D&Q&!SLEEP_B"]
    with pytest.raises(DatasheetError, match=r"no leakage_power for !D&Q&!SLEEP_B"):
        datasheet.leakage_currents(cell.library, cell)


def test_latch_without_latch_group_fails(tmp_path):
    case = edited(tmp_path, LATCH, 'latch ("IQ", "IQ_N") {\n            data_in : "D";\n            enable : "SLEEP_B";\n'
                                   '        }\n', "")
    with pytest.raises(DatasheetError, match="the record holds a latch on D and the Liberty has no latch group"):
        datasheet.latch_of(datasheet.read_liberty(case).cells[ISOLATCH])


def test_latch_enabled_the_other_way_fails(tmp_path):
    case = edited(tmp_path, LATCH, 'enable : "SLEEP_B";', 'enable : "!SLEEP_B";')
    with pytest.raises(DatasheetError, match="enabled by !SLEEP_B, the record D enabled by SLEEP_B"):
        datasheet.latch_of(datasheet.read_liberty(case).cells[ISOLATCH])


def test_latch_group_on_a_cell_without_state_fails(tmp_path):
    case = edited(tmp_path, SMALL, "pg_pin (\"VGND\")", 'latch ("IQ", "IQ_N") { data_in : "A"; enable : "SLEEP"; }\n'
                                                          '        pg_pin ("VGND")')
    with pytest.raises(DatasheetError, match="a latch group and the cell has no record"):
        datasheet.latch_of(datasheet.read_liberty(case).cells["small__iso0p_1"])


@pytest.mark.parametrize("old, new, message", [
    ('timing_type : "setup_falling";', 'timing_type : "setup_rising";', "pin D has no setup_falling group"),
    ('timing_type : "min_pulse_width";\n                rise_constraint', 'timing_type : "min_pulse_width";\n'
     '                fall_constraint', "pin SLEEP_B min_pulse_width has no rise_constraint table"),
    ('related_pin : "SLEEP_B";\n                timing_type : "hold_falling";',
     'related_pin : "D";\n                timing_type : "hold_falling";', "hold_falling is related to D, not SLEEP_B"),
], ids=["setup-edge", "width-edge", "hold-related"])
def test_latch_missing_check_fails(tmp_path, old, new, message):
    cells = latch_cells(edited(tmp_path, LATCH, old, new))
    with pytest.raises(DatasheetError, match=message):
        datasheet._checks_section(5, cells, gate_of(cells))


def test_latch_hold_without_a_data_edge_fails(tmp_path):
    text = LATCH.read_text()
    start = text.index('timing_type : "hold_falling";')
    table = text.index("fall_constraint", start)
    end = text.index("}", table) + 1
    case = tmp_path / "case.lib"
    case.write_text(text[:table] + text[end:])
    cells = latch_cells(case)
    with pytest.raises(DatasheetError, match="pin D hold_falling has no fall_constraint table"):
        datasheet._checks_section(5, cells, gate_of(cells))


@pytest.mark.parametrize("old, new, message", [
    ('variable_2 : "constrained_pin_transition";', 'variable_2 : "total_output_net_capacitance";', "has variables"),
    ('"0.20, 0.31, 1.12"', '"0.20, 0.31"', "not one row of 3"),
    ('"0.11, 0.09, -0.03"', '"0.11, 0.09"', "not 3 by 3"),
    ('"0.11, 0.09, -0.03"', '"0.11, 0.09, -0.03x"', "'-0.03x' is not a number"),
    ('timing_type : "hold_falling";', 'timing_type : "recovery_falling";', "none of setup_rising"),
    ('timing_type : "rising_edge";', 'timing_type : "three_state_enable";', "timing_type three_state_enable"),
    ('timing_type : "hold_falling";\n                rise_constraint', 'timing_type : "hold_falling";\n'
     '                fall_constraint', "2 fall_constraint tables"),
], ids=["variables", "width-row", "short-row", "garbled", "unknown-check", "unknown-arc", "hold-twice"])
def test_garbled_latch_liberty_fails(tmp_path, old, new, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_liberty(edited(tmp_path, LATCH, old, new))


def check(rise, fall):
    slews = [0.01, 0.2]
    return datasheet.Check("D", "SLEEP_B", "setup_falling", {"rise": (slews, slews, rise), "fall": (slews, slews, fall)})


@pytest.mark.parametrize("rise, fall, found", [
    ([[0.1, 0.4], [0.2, 0.3]], [[0.1, 0.2], [0.3, 0.1]], (0.4, "rise", 0.01, 0.2)),
    ([[0.1, 0.2], [0.3, 0.1]], [[0.1, 0.4], [0.2, 0.3]], (0.4, "fall", 0.01, 0.2)),
    ([[-0.1, -0.3], [-0.2, -0.4]], [[-0.5, -0.6], [-0.7, -0.8]], (-0.1, "rise", 0.01, 0.01)),
    ([[-0.5, -0.6], [-0.7, -0.8]], [[-0.4, -0.3], [-0.2, -0.1]], (-0.1, "fall", 0.2, 0.2)),
], ids=["rise-first", "fall-first", "negative-first", "negative-last"])
def test_largest_check_in_both_orders(rise, fall, found):
    assert datasheet.largest_check(check(rise, fall)) == found


def test_pulse_widths_on_other_grids_fail(tmp_path):
    cells = latch_cells()
    other = latch_cells(edited(tmp_path, LATCH, 'index_1 ("0.01, 0.2, 1.5");\n    }\n    cell',
                               'index_1 ("0.01, 0.3, 1.5");\n    }\n    cell'))
    cells["ss"] = other["ss"]
    with pytest.raises(DatasheetError, match="pulse width tables of the corners have other SLEEP_B transitions"):
        datasheet._checks_section(5, cells, gate_of(cells))


@pytest.mark.parametrize("width, marked", [(0.333667, True), (0.333676, True), (0.333678, False),
                                           (0.333655, False)], ids=["floor", "within", "past", "below"])
def test_width_at_the_floor_of_the_search_is_marked(tmp_path, width, marked):
    # the floor at 0.2 ns is 1.001 x 0.2 / 0.6 ns, its edges' full ramp
    assert datasheet.width_floor(0.2) == pytest.approx(0.3336667, abs=1e-7)
    cells = latch_cells(edited(tmp_path, LATCH, '"0.20, 0.31, 1.12"', f'"0.20, {width}, 1.12"'))
    text = "\n".join(datasheet._checks_section(5, cells, gate_of(cells)))
    assert ("0.2           0.3337, floor  0.3337, floor" in text) == marked
    assert ("A width marked floor" in text) == marked


def test_comparison_without_a_row_of_the_cell_fails(tmp_path):
    lines = (CASES / "comparison.csv").read_text().splitlines(keepends=True)
    path = tmp_path / "comparison.csv"
    path.write_text("".join(line for line in lines if not line.startswith(ISOLATCH)))
    with pytest.raises(datasheet.DatasheetError, match=f"no row of {ISOLATCH}; run the comparison generator"):
        datasheet.read_comparison(path, ISOLATCH)


def latch_folder(tmp_path):
    """The case latch at both corners under the file names of the library."""
    folder = tmp_path / "lib"
    folder.mkdir()
    text = LATCH.read_text()
    (folder / "sleepshift__tt_025C_1v80.lib").write_text(text)
    for old, new in (("temperature : 25.0", "temperature : 100.0"), ("voltage : 1.80", "voltage : 1.60"),
                     ('"VPWR", 1.80', '"VPWR", 1.60'), ('"VPB", 1.80', '"VPB", 1.60')):
        assert old in text
        text = text.replace(old, new)
    (folder / "sleepshift__ss_100C_1v60.lib").write_text(text)
    pending = tmp_path / "pending"
    pending.write_text((CASES / "pending").read_text() + "sleepshift:spec:isolatch_1_*  not in the case's run\n")
    return folder, pending


def test_latch_datasheet_is_written(tmp_path):
    folder, pending = latch_folder(tmp_path)
    assert datasheet.main(["--lib", str(folder), "--spec", str(copy_run(tmp_path)), "--comparison",
                           str(CASES / "comparison.csv"), "--pending", str(pending), "--out", str(tmp_path / "cells"),
                           ISOLATCH]) == 0
    text = (tmp_path / "cells" / f"{ISOLATCH}.rst").read_text()
    titles = [line for line in text.splitlines() if re.fullmatch(r"\d\. .*", line)]
    assert titles == ["1. Function", "2. Pins", "3. Size and placement", "4. Timing", "5. Setup, hold and pulse width",
                      "6. Static current", "7. Specification margins", "8. Comparison with the kit"]
    assert "isolatch_1_static_tt25" in text and "not measured, pending" in text
    assert "ss (1.60 V, 100 C)" in text


def test_latch_datasheet_with_its_comparison(tmp_path):
    folder, pending = latch_folder(tmp_path)
    kit = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
    rows = [f"{ISOLATCH},{kit},area_um2,,17.5168,20.0192,um2,test case"]
    rows += [f"{ISOLATCH},{kit},static_max_pa,{condition},2.0,4.0,pA,test case"
             for condition in ("tt_25C", "tt_100C", "ss_100C", "ff_100C_1v95")]
    comparison = tmp_path / "comparison.csv"
    comparison.write_text((CASES / "comparison.csv").read_text() + "\n".join(rows) + "\n")
    assert datasheet.main(["--lib", str(folder), "--spec", str(copy_run(tmp_path)), "--comparison", str(comparison),
                           "--pending", str(pending), "--out", str(tmp_path / "cells"), ISOLATCH]) == 0
    text = (tmp_path / "cells" / f"{ISOLATCH}.rst").read_text()
    assert f"The cell is compared below with {kit}" in text
    assert re.search(r"^area +17.52 um2  20.02 um2  0.875$", text, re.M)
    assert "static current, VPWR + VPB  ss, 100 C          2 pA       4 pA       0.500" in text


def test_latch_datasheet_without_setup_fails(tmp_path, capsys):
    folder, pending = latch_folder(tmp_path)
    target = folder / "sleepshift__ss_100C_1v60.lib"
    target.write_text(target.read_text().replace('timing_type : "setup_falling";', 'timing_type : "setup_rising";'))
    assert datasheet.main(["--lib", str(folder), "--spec", str(copy_run(tmp_path)), "--comparison",
                           str(CASES / "comparison.csv"), "--pending", str(pending), "--out", str(tmp_path / "cells"),
                           ISOLATCH]) == 1
    assert "pin D has no setup_falling group" in capsys.readouterr().err
    assert not (tmp_path / "cells").exists()


# ----------------------------------------------------------------------------
# Whole datasheets from the cases
# ----------------------------------------------------------------------------
# the cases hold the runs of the four cells of release 1
RELEASE = ["sleepshift__iso0p_1", "sleepshift__iso1p_1", "sleepshift__lsup_1", "sleepshift__lsupiso0_1"]


def generate(tmp_path, values, comparison=CASES / "comparison.csv"):
    return datasheet.main(["--spec", str(values), "--comparison", str(comparison),
                           "--pending", str(CASES / "pending"), "--out", str(tmp_path / "cells"), *RELEASE])


def test_every_datasheet_is_written(tmp_path):
    assert generate(tmp_path, copy_run(tmp_path)) == 0
    texts = {name: (tmp_path / "cells" / f"{name}.rst").read_text() for name in RELEASE}
    for text in texts.values():
        assert text.startswith(".. Generated by sleepshift.views.datasheet")
        assert "7. Comparison with the kit" in text and "run test case" in text
    assert "Input load" not in texts["sleepshift__iso0p_1"]
    assert "needs sleepshift__lsupiso0_1 with SLEEP asserted" in texts["sleepshift__lsup_1"]
    assert "tt, 1.80 V, 25 C   3900.0" in texts["sleepshift__lsup_1"]
    assert "SLEEP must be asserted" in texts["sleepshift__lsupiso0_1"]
    assert "lsup_1_vpwrin_min        1.04 V" in texts["sleepshift__lsup_1"]
    for name in ("sleepshift__lsup_1", "sleepshift__lsupiso0_1"):
        assert "delay A to X, X falling" in texts[name] and "delay A to X, X rising" in texts[name]
    assert "delay A to X" not in texts["sleepshift__iso0p_1"]
    for name, text in texts.items():
        assert "they do not bound the delays at -40 C" in text.split("\n5. ")[0], name
    for name in ("sleepshift__lsup_1", "sleepshift__lsupiso0_1"):
        section = texts[name].split("9. Supply order")[1]
        assert "VPWR must be on whenever VPWRIN is on and A is high" in section
    assert "SLEEP cannot block this path" in texts["sleepshift__lsupiso0_1"]
    assert "VPWR must be on" not in texts["sleepshift__iso0p_1"]


def test_generation_without_values_fails(tmp_path, capsys):
    assert generate(tmp_path, tmp_path / "spec" / "values.csv") == 1
    assert "no sign-off values" in capsys.readouterr().err
    assert not (tmp_path / "cells").exists()


def test_generation_without_comparison_fails(tmp_path, capsys):
    assert generate(tmp_path, copy_run(tmp_path), tmp_path / "comparison.csv") == 1
    assert "no comparison with the kit" in capsys.readouterr().err
    assert not (tmp_path / "cells").exists()
