# ----------------------------------------------------------------------------
# test_drive.py  delay slope of iso0p_2 against iso0p_1
# ----------------------------------------------------------------------------
from types import SimpleNamespace

import pytest

from conftest import ROOT
from sleepshift import drive
from sleepshift.views import datasheet

TT     = ROOT / "lib" / "sleepshift__tt_025C_1v80.lib"
SLEWS  = [0.01, 0.5]
LOADS  = [0.075, 0.13]


def table(slope, base=0.1):
    return (SLEWS, LOADS, [[base, base + slope * (LOADS[1] - LOADS[0])] for _ in SLEWS])


def library(strong, weak=None):
    """strong: {pin: (rise slope, fall slope)}; the weak cell has slope 1 ns/pF throughout."""
    weak = weak or {pin: (1.0, 1.0) for pin in strong}

    def cell(slopes):
        arcs = {pin: SimpleNamespace(tables={"cell_rise": table(rise), "cell_fall": table(fall)})
                for pin, (rise, fall) in slopes.items()}
        return SimpleNamespace(arcs=arcs)
    return SimpleNamespace(name="case", cells={drive.STRONG: cell(strong), drive.WEAK: cell(weak)})


def test_committed_liberty_meets_the_ratio():
    assert drive.main([str(TT)]) == 0


# Second simulation: the schematic runs of the iso0p_2 sizing study (step output, 0.46/0.15 output nfets) gave
# 0.501 rising and 0.490 falling. The extracted tables read 0.501 and 0.518 at the fastest input, the wiring
# of the output adding to the fall.
@pytest.mark.parametrize("edge, study", [("cell_rise", 0.501), ("cell_fall", 0.490)])
def test_slope_ratio_against_the_sizing_study(edge, study):
    library = datasheet.read_liberty(TT)
    strong = drive.slopes(library.cells[drive.STRONG].arcs["A"].tables[edge])
    weak = drive.slopes(library.cells[drive.WEAK].arcs["A"].tables[edge])
    assert strong[0] / weak[0] == pytest.approx(study, abs=0.04)


@pytest.mark.parametrize("limit, code", [(0.53, 0), (0.52, 1)])
def test_limit_just_either_side_of_the_committed_ratio(limit, code, capsys):
    assert drive.main([str(TT), "--limit", str(limit)]) == code
    assert ("FAIL" in capsys.readouterr().out) == bool(code)


@pytest.mark.parametrize("slopes, worst", [
    ({"A": (0.50, 0.49), "SLEEP": (0.60, 0.52)}, 0.60),
    ({"A": (0.60, 0.52), "SLEEP": (0.50, 0.49)}, 0.60),
    ({"A": (0.49, 0.61), "SLEEP": (0.50, 0.52)}, 0.61),
])
def test_greatest_ratio_in_either_order(slopes, worst):
    ratio, _ = drive.worst_ratio(library(slopes))
    assert ratio == pytest.approx(worst)


def test_ratio_just_past_the_limit_fails():
    ratio, where = drive.worst_ratio(library({"A": (0.5, 0.551)}))
    assert ratio > drive.LIMIT and where == "A cell_fall at 0.01 ns"


def test_missing_cell_or_table_fails():
    case = library({"A": (0.5, 0.5)})
    del case.cells[drive.WEAK]
    with pytest.raises(drive.DriveError, match="no cell sleepshift__iso0p_1"):
        drive.worst_ratio(case)
    case = library({"A": (0.5, 0.5)})
    del case.cells[drive.STRONG].arcs["A"].tables["cell_fall"]
    with pytest.raises(drive.DriveError, match="no cell_fall table"):
        drive.worst_ratio(case)


def test_garbled_tables_fail():
    case = library({"A": (0.5, 0.5)})
    case.cells[drive.STRONG].arcs["A"].tables["cell_rise"] = (SLEWS, LOADS, [[0.1, 0.2]])
    with pytest.raises(drive.DriveError, match="holds 1 rows"):
        drive.worst_ratio(case)
    case = library({"A": (0.5, 0.5)}, {"A": (0.0, 1.0)})
    with pytest.raises(drive.DriveError, match="gives no ratio"):
        drive.worst_ratio(case)


def test_missing_liberty_fails(tmp_path, capsys):
    assert drive.main([str(tmp_path / "absent.lib")]) == 1
    assert "no such Liberty file" in capsys.readouterr().err
