# ----------------------------------------------------------------------------
# test_datasheet.py  datasheet readers, figures and generation
# ----------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from sleepshift.views import datasheet
from sleepshift.views.datasheet import DatasheetError, SpecRow

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases" / "datasheet"
SMALL   = CASES / "small.lib"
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
    assert not any(name.startswith("isolatch_1") for found in names.values() for name in found)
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


def test_generation_without_values_fails(tmp_path, capsys):
    assert generate(tmp_path, tmp_path / "spec" / "values.csv") == 1
    assert "no sign-off values" in capsys.readouterr().err
    assert not (tmp_path / "cells").exists()


def test_generation_without_comparison_fails(tmp_path, capsys):
    assert generate(tmp_path, copy_run(tmp_path), tmp_path / "comparison.csv") == 1
    assert "no comparison with the kit" in capsys.readouterr().err
    assert not (tmp_path / "cells").exists()
