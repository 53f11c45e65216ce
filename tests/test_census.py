# ----------------------------------------------------------------------------
# test_census.py  cuts of the terminal plan against the GDS
# ----------------------------------------------------------------------------
import copy
import json
import re
import shutil

import gdstk
import pytest

from conftest import generate_cell
from sleepshift import rules
from sleepshift.benches import rcheck
from sleepshift.contacts import census
from sleepshift.contacts.census import CensusError

CELLS = ("sleepshift__iso0p_1", "sleepshift__iso1p_1", "sleepshift__lsup_1", "sleepshift__lsupiso0_1")
TABLE = rules.load()


# ----------------------------------------------------------------------------
# A toy cell: a source with two cuts, a gate cut, a diode, an mcon and a via
# ----------------------------------------------------------------------------
def toy_plan():
    return {
        "cell": "toy",
        "terminals": [
            {"device": "XA", "terminal": "s", "net": "VGND",
             "cuts": {"type": "ndc", "count": 2, "positions": [[0.5, 0.3], [0.5, 0.64]]}},
            {"device": "XA", "terminal": "g", "net": "IN",
             "cuts": {"type": "pc", "count": 1, "positions": [[1.0, 1.5]]}},
            {"device": "XB", "terminal": "g", "net": "IN",
             "cuts": {"type": "pc", "count": 1, "positions": [[1.0, 1.5]]}},
        ],
        "nets": {"VGND": {"mcon": [[0.415, -0.085, 0.585, 0.085], [0.875, -0.085, 1.045, 0.085]]},
                 "IN": {"via": [[0.925, 2.425, 1.075, 2.575], [0.925, 2.825, 1.075, 2.975]]}},
        "diodes": [{"net": "IN", "cuts": {"type": "ndc", "count": 1, "positions": [[2.0, 0.5]]}}],
    }


def cut(x, y, layer="licon1", size=0.17):
    number, datatype = TABLE.layer(layer)
    return gdstk.rectangle((x - size / 2, y - size / 2), (x + size / 2, y + size / 2),
                           layer=number, datatype=datatype)


def toy_cuts():
    return [cut(0.5, 0.3), cut(0.5, 0.64), cut(1.0, 1.5), cut(2.0, 0.5),
            cut(0.5, 0.0, "mcon"), cut(0.96, 0.0, "mcon"), cut(1.0, 2.5, "via", 0.15), cut(1.0, 2.9, "via", 0.15)]


def write_gds(path, shapes, name="toy"):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.new_cell(name).add(*shapes)
    library.write_gds(str(path))
    return path


def count(tmp_path, shapes, plan=None):
    return census.census(plan or toy_plan(), write_gds(tmp_path / "toy.gds", shapes), "toy", TABLE)


def test_toy_cell_as_planned_has_no_miss(tmp_path):
    assert count(tmp_path, toy_cuts()) == []


def test_shared_cut_of_two_gates_is_counted_once():
    assert len(census.planned(toy_plan(), TABLE)) == 8


@pytest.mark.parametrize("index", range(8))
def test_each_missing_cut_is_one_miss(tmp_path, index):
    shapes = toy_cuts()
    del shapes[index]
    misses = count(tmp_path, shapes)
    assert [m.kind for m in misses] == ["missing"]


def test_extra_cut_is_one_miss(tmp_path):
    misses = count(tmp_path, toy_cuts() + [cut(0.5, 0.98)])
    assert [(m.kind, m.layer, m.rect) for m in misses] == [("extra", "licon1", (415, 895, 585, 1065))]


def test_extra_via_on_a_plan_without_vias_is_a_miss(tmp_path):
    plan = toy_plan()
    del plan["nets"]["IN"]["via"]
    assert [(m.kind, m.layer) for m in count(tmp_path, toy_cuts(), plan)] == [("extra", "via")] * 2


def test_cut_drawn_twice_is_a_miss(tmp_path):
    assert [m.kind for m in count(tmp_path, toy_cuts() + [cut(0.5, 0.3)])] == ["doubled"]


@pytest.mark.parametrize("dx, dy", [(0.001, 0.0), (0.0, -0.005), (0.34, 0.0)])
def test_moved_cut_is_missing_and_extra(tmp_path, dx, dy):
    shapes = toy_cuts()
    shapes[0] = cut(0.5 + dx, 0.3 + dy)
    assert sorted(m.kind for m in count(tmp_path, shapes)) == ["extra", "missing"]


def test_cut_of_another_size_is_missing_and_extra(tmp_path):
    shapes = toy_cuts()
    shapes[4] = cut(0.5, 0.0, "mcon", 0.18)
    assert sorted(m.kind for m in count(tmp_path, shapes)) == ["extra", "missing"]


# ----------------------------------------------------------------------------
# Inputs that cannot be counted
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("layer", ["licon1", "mcon", "via"])
def test_gds_without_a_planned_layer_fails(tmp_path, layer):
    number, datatype = TABLE.layer(layer)
    shapes = [s for s in toy_cuts() if (s.layer, s.datatype) != (number, datatype)]
    with pytest.raises(CensusError, match=f"no {layer} shape"):
        count(tmp_path, shapes)


def test_gds_without_the_cell_or_file_fails(tmp_path):
    path = write_gds(tmp_path / "other.gds", toy_cuts(), name="other")
    with pytest.raises(CensusError, match="0 cells named toy"):
        census.census(toy_plan(), path, "toy", TABLE)
    with pytest.raises(CensusError, match="no such GDS"):
        census.census(toy_plan(), tmp_path / "absent.gds", "toy", TABLE)
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a stream file\n")
    with pytest.raises(CensusError, match="unreadable GDS"):
        census.census(toy_plan(), garbled, "toy", TABLE)


def test_cut_that_is_not_a_rectangle_fails(tmp_path):
    number, datatype = TABLE.layer("licon1")
    shapes = toy_cuts() + [gdstk.Polygon([(3, 3), (3.17, 3), (3.17, 3.17)], layer=number, datatype=datatype)]
    with pytest.raises(CensusError, match="not a rectangle"):
        count(tmp_path, shapes)


def garble(path, value):
    plan = copy.deepcopy(toy_plan())
    target = plan
    for key in path[:-1]:
        target = target[key]
    if value is None:
        del target[path[-1]]
    else:
        target[path[-1]] = value
    return plan


@pytest.mark.parametrize("path, value, message", [
    (("terminals",), [], "no terminal"),
    (("terminals",), None, "no terminal"),
    (("nets",), None, "no nets"),
    (("terminals", 0, "cuts", "positions"), [["0.5", 0.3]], "not a coordinate"),
    (("terminals", 0, "cuts", "positions"), [[0.5]], "not a cut position"),
    (("terminals", 0, "cuts", "positions"), [], "empty cut list"),
    (("terminals", 0, "cuts", "positions"), [[0.5004, 0.3]], "off the 1 nm grid"),
    (("terminals", 0, "cuts", "type"), "nokit_dc", "unknown cut type"),
    (("terminals", 1, "cuts"), None, "no cut positions"),
    (("nets", "VGND", "mcon"), [[0.415, -0.085, 0.585]], "not a rectangle"),
    (("nets", "VGND", "mcon"), [[0.585, -0.085, 0.415, 0.085]], "no area"),
    (("diodes",), {"net": "IN"}, "not a list"),
], ids=["empty", "no_terminals", "no_nets", "text", "one_number", "no_cuts", "off_grid", "nokit_type",
        "gate_without_cuts", "short_rect", "inverted_rect", "diodes_not_list"])
def test_garbled_plan_fails(tmp_path, path, value, message):
    with pytest.raises(CensusError, match=message):
        count(tmp_path, toy_cuts(), garble(path, value))


# ----------------------------------------------------------------------------
# Generated cells, and the four survivors of a random layout fault draw
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    """The four cells generated at test time with the code under test."""
    folder = tmp_path_factory.mktemp("census_cells")
    for cell in CELLS:
        gds = generate_cell(folder / cell, cell)
        for path in gds.iterdir():
            shutil.copy(path, folder)
    return folder


def plan_of(folder, cell):
    return json.loads((folder / f"{cell}.plan.json").read_text())


@pytest.mark.parametrize("cell", CELLS)
def test_generated_cell_has_every_planned_cut(generated, cell):
    assert census.census(plan_of(generated, cell), generated / f"{cell}.gds", cell, TABLE) == []


def test_shifter_plan_lists_its_diode_cut(generated):
    plan = plan_of(generated, "sleepshift__lsup_1")
    assert [d["net"] for d in plan["diodes"]] == ["VPWRIN"]
    assert plan_of(generated, "sleepshift__iso0p_1")["diodes"] == []


# cell, layer and rectangle (um) of each cut removed by the draw
SURVIVORS = {
    "iso1p_1_drain_licon": ("sleepshift__iso1p_1", "licon1", (1.895, 1.560, 2.065, 1.730)),
    "iso0p_1_rail_mcon":   ("sleepshift__iso0p_1", "mcon",   (0.605, -0.085, 0.775, 0.085)),
    "iso0p_1_pin_mcon":    ("sleepshift__iso0p_1", "mcon",   (1.985, -0.085, 2.155, 0.085)),
    "lsup_1_top_mcon":     ("sleepshift__lsup_1",  "mcon",   (2.445, 5.355, 2.615, 5.525)),
}


def without_cut(generated, folder, cell, layer, rect):
    """A copy of the generated GDS and plan with one cut shape removed."""
    folder.mkdir()
    shutil.copy(generated / f"{cell}.plan.json", folder)
    library = gdstk.read_gds(str(generated / f"{cell}.gds"))
    (top,) = [c for c in library.cells if c.name == cell]
    number, datatype = TABLE.layer(layer)
    hits = [p for p in top.polygons if (p.layer, p.datatype) == (number, datatype)
            and [round(v, 4) for corner in p.bounding_box() for v in corner] == list(rect)]
    assert len(hits) == 1, f"{cell}: {len(hits)} {layer} cuts at {rect}"
    top.remove(*hits)
    library.write_gds(str(folder / f"{cell}.gds"))
    return folder


@pytest.mark.parametrize("name", sorted(SURVIVORS))
def test_survivor_is_caught_by_the_bench(generated, tmp_path, capsys, name):
    cell, layer, rect = SURVIVORS[name]
    folder = without_cut(generated, tmp_path / "gds", cell, layer, rect)
    assert rcheck.main([cell, "--gds", str(folder), "--out", str(tmp_path / "run")]) == 0
    printed = capsys.readouterr().out
    figures = dict(re.findall(r"^(tol_ratio|cut_errors) = ([0-9.]+)$", printed, re.M))
    print(f"{name}: tol_ratio {figures['tol_ratio']}, cut_errors {figures['cut_errors']}")
    assert figures["cut_errors"] == "1"
    x0, y0, x1, y1 = rect
    assert f"census: missing {layer} cut at x {x0:.3f}..{x1:.3f}, y {y0:.3f}..{y1:.3f} um" in printed
    if name == "iso1p_1_drain_licon":
        assert float(figures["tol_ratio"]) > 1.0


def test_bench_with_garbled_plan_fails(generated, tmp_path, capsys):
    cell = "sleepshift__iso1p_1"
    shutil.copy(generated / f"{cell}.gds", tmp_path)
    (tmp_path / f"{cell}.plan.json").write_text('{"terminals": [')
    assert rcheck.main([cell, "--gds", str(tmp_path), "--out", str(tmp_path / "run")]) == 1
    assert "not a terminal plan" in capsys.readouterr().err
