# ----------------------------------------------------------------------------
# test_split.py  columns whose nfet and pfet take different gates
# ----------------------------------------------------------------------------
import dataclasses
import re

import gdstk
import pytest

from conftest import ROOT
from sleepshift import cdl, generate, rules
from sleepshift.cells import latches
from sleepshift.contacts import plan
from sleepshift.draw.canvas import DrawError
from sleepshift.draw.row import Column, RowCell

NAME = "sleepshift__isolatch_1"


@pytest.fixture(scope="module")
def table():
    return rules.load()


@pytest.fixture(scope="module")
def template(table):
    return rules.load_template(table)


@pytest.fixture(scope="module")
def latch(table, template):
    cell, _ = generate.build_cell(NAME, table, template, budget_folder=ROOT / "build" / "onres")
    return cell


def schematic(change=None):
    text = (ROOT / "cells" / f"{NAME}.cdl").read_text()
    if change:
        text = change(text)
    return cdl.parse(text)[NAME]


def widen(device, width):
    return lambda text: re.sub(rf"({device} .* w=)[0-9.]+", rf"\g<1>{width}", text)


def devices_only(subckt, table, template, columns=None, slots=None):
    cell = RowCell(subckt, table, template, columns or latches.COLUMNS, slots or latches.SLOTS)
    cell.draw_frame()
    cell.draw_devices()
    return cell


def polygons(cell, layer, net=None):
    return [gdstk.rectangle((s.x0, s.y0), (s.x1, s.y1)) for s in cell.canvas.on(layer, net)]


# ----------------------------------------------------------------------------
# A split column that draws
# ----------------------------------------------------------------------------
def test_split_halves_carry_their_own_gates(latch):
    for index, low, high in ((2, "sleep", "SLEEP_B"), (3, "SLEEP_B", "sleep")):
        x = latch.gate_c[index]
        on_column = [s for s in latch.canvas.on("poly") if s.x0 <= x <= s.x1]
        below = {s.net for s in on_column if s.y1 <= latch.pc_y + 0.2}
        above = {s.net for s in on_column if s.y0 >= latch.split_pc_y - 0.2}
        assert below == {low} and above == {high}


def test_split_halves_keep_one_poly_space(latch, table):
    gap = table["poly.2"]
    for index in (2, 3):
        x = latch.gate_c[index]
        column = [s for s in latch.canvas.on("poly") if s.x0 <= x <= s.x1]
        low = max(s.y1 for s in column if s.net == latch.columns[index].gate)
        high = min(s.y0 for s in column if s.net == latch.columns[index].p_gate)
        assert high - low >= gap - 1e-9


def test_plan_gives_each_half_its_gate_and_cut(latch):
    gates = {t["device"]: t for t in latch.plan["terminals"] if t["terminal"] == "g"}
    assert (gates["XMN3"]["net"], gates["XMP3"]["net"]) == ("SLEEP_B", "sleep")
    assert (gates["XMN6"]["net"], gates["XMP6"]["net"]) == ("sleep", "SLEEP_B")
    assert gates["XMN3"]["cuts"]["positions"] == [[latch.gate_c[3], latch.pc_y]]
    assert gates["XMP3"]["cuts"]["positions"] == [[latch.gate_c[3], latch.split_pc_y]]


def test_npc_encloses_and_psdm_clears_every_poly_cut(latch, table):
    npc = gdstk.boolean(polygons(latch, "npc"), [], "or")
    psdm = gdstk.boolean(polygons(latch, "psdm"), [], "or")
    cuts = [(x, y) for key, found in list(latch.poly_cuts.items()) + list(latch.half_cuts.items())
            for x, y in found]
    assert len(cuts) == 7 + 2
    half = table["licon.1"] / 2
    for x, y in cuts:
        enclosed = gdstk.rectangle((x - half - table["licon.15"], y - half - table["licon.15"]),
                                   (x + half + table["licon.15"], y + half + table["licon.15"]))
        assert not gdstk.boolean(enclosed, npc, "not"), (x, y)
        kept = gdstk.rectangle((x - half - table["licon.9"] + 0.001, y - half - table["licon.9"] + 0.001),
                               (x + half + table["licon.9"] - 0.001, y + half + table["licon.9"] - 0.001))
        assert not gdstk.boolean(kept, psdm, "and"), (x, y)


def test_cell_without_split_columns_draws_one_psdm_band(table, template):
    text = (ROOT / "cells" / "sleepshift__iso0p_1.cdl").read_text()
    subckt = cdl.parse(text)["sleepshift__iso0p_1"]
    cell = generate.FAMILIES["sleepshift__iso0p_1"](subckt, table, template)
    assert len(cell.canvas.on("psdm")) == 1 and len(cell.canvas.on("npc")) == 1
    assert cell.half_cuts == {}


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------
def replaced(index, **changes):
    columns = list(latches.COLUMNS)
    columns[index] = dataclasses.replace(columns[index], **changes)
    return columns


@pytest.mark.parametrize("changes, message", [
    ({"p_gate": "fb"}, "XMP3 has gate sleep, column says fb"),
    ({"gate": "sleep", "p_gate": "SLEEP_B"}, "XMN3 has gate SLEEP_B, column says sleep"),
    ({"p_gate": None}, "XMP3 has gate sleep, column says SLEEP_B"),
    ({"p_gate": "SLEEP_B"}, "split column 3 has SLEEP_B on both halves"),
])
def test_split_column_with_a_wrong_gate_is_refused(table, template, changes, message):
    with pytest.raises(DrawError, match=message):
        RowCell(schematic(), table, template, replaced(3, **changes), latches.SLOTS)


def test_split_column_without_a_pfet_is_refused(table, template):
    columns = [Column("A", n="XN1", p=None, p_gate="B")]
    text = (".SUBCKT one A B VGND VNB VPB VPWR Y\n"
            "XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ENDS one\n")
    with pytest.raises(DrawError, match="split column 0 needs an nfet and a pfet"):
        RowCell(cdl.parse(text)["one"], table, template, columns, {"n": ["VGND", "Y"], "p": [None, None]})


def test_poly_contact_needs_the_half_of_a_split_column(table, template):
    cell = devices_only(schematic(), table, template)
    with pytest.raises(DrawError, match="needs the row of its poly contact"):
        cell.poly_contact(3)
    with pytest.raises(DrawError, match="is not split, its poly contact takes no row"):
        cell.poly_contact(4, row="n")
    with pytest.raises(DrawError, match="stays on the gate's centre"):
        cell.poly_contact(3, x=cell.gate_c[3] + 0.05, row="p")
    cell.poly_contact(3, x=cell.gate_c[3] + 0.05, row="n")


def test_unwired_split_half_fails_the_plan(table, template):
    cell = devices_only(schematic(), table, template)
    for index in range(len(cell.columns)):
        if cell.columns[index].split:
            cell.poly_contact(index, row="n")
        else:
            cell.poly_contact(index)
    with pytest.raises(plan.PlanError, match="gate SLEEP_B of XMP6 has no poly contact"):
        plan.build(cell)


# ----------------------------------------------------------------------------
# Limits: the upper contact over the pfet, and the diffusion beside a notch
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("width, draws", [(0.46, True), (0.47, False)])
def test_upper_contact_needs_room_under_the_pfet(table, template, width, draws):
    subckt = schematic(widen("XMP3", width))
    if draws:
        devices_only(subckt, table, template)
        return
    with pytest.raises(DrawError, match="XMP3 leaves no room for the upper poly contact"):
        devices_only(subckt, table, template)


def test_tall_diffusion_beside_a_notch_is_refused(table, template):
    with pytest.raises(DrawError, match="within 0.125 um of the psdm notch"):
        devices_only(schematic(widen("XMP2", 0.60)), table, template)


@pytest.mark.parametrize("spans", [
    [(0.0, 1.0, 2.0), (1.37, 2.0, 1.5)],
    [(1.37, 2.0, 1.5), (0.0, 1.0, 2.0)],
    [(0.0, 1.0, 1.5), (1.37, 2.0, 2.0)],
])
def test_spans_nearer_than_the_gap_merge_to_the_highest(spans):
    assert RowCell._merge(spans, 0.38) == [(0.0, 2.0, 2.0)]


def test_spans_one_gap_apart_stay_apart():
    spans = [(1.38, 2.0, 1.5), (0.0, 1.0, 2.0)]
    assert RowCell._merge(spans, 0.38) == [(0.0, 1.0, 2.0), (1.38, 2.0, 1.5)]
