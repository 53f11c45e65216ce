# ----------------------------------------------------------------------------
# test_lsup_2.py  placement of lsup_2 and gates on poly bars
# ----------------------------------------------------------------------------
import pytest

from conftest import ROOT
from sleepshift import cdl, generate, rules
from sleepshift.cells import shifters
from sleepshift.contacts import plan
from sleepshift.draw.canvas import DrawError
from sleepshift.draw.double import DoubleCell
from sleepshift.draw.row import Column

NAME = "sleepshift__lsup_2"


@pytest.fixture(scope="module")
def table():
    return rules.load()


@pytest.fixture(scope="module")
def template(table):
    return rules.load_template(table)


@pytest.fixture(scope="module")
def built(table, template):
    return generate.build_cell(NAME, table, template, budget_folder=ROOT / "build" / "onres")


@pytest.fixture(scope="module")
def subckt():
    return cdl.read(ROOT / "cells" / f"{NAME}.cdl", NAME)


def output_only(subckt, table, template, bars, align=None):
    """lsup_2's lower half with a bar map; the upper half as drawn."""
    return DoubleCell(
        subckt, table, template,
        lower=([Column("xb", n="XN3B", p="XP3B"), Column("xb", n="XN3A", p="XP3A"),
                Column("VGND", n=None, p="XR2")],
               {"n": ["VGND", "X", "VGND", None], "p": ["VPWR", "X", "VPWR", "p2s"]},
               {0: shifters.LSUP_2_FINGER}),
        upper=([Column("xh", n=None, p="XP1"), Column("xb", n=None, p="XP2"),
                Column("A", n="XN1A", p=None), Column("A", n="XN1B", p=None),
                Column("A", n="XN1C", p=None), Column("VPWRIN", n="XN2", p=None)],
               {"n": [None, None, "xb", "VGND", "xb", ("VGND", "A"), "xh"],
                "p": ["VPWR", ("xb", "xh"), "p2s", None, None, None, None]}),
        align=align or {1: 1}, bars=bars)


# ----------------------------------------------------------------------------
# The drawn cell
# ----------------------------------------------------------------------------
def test_size(built):
    cell, _ = built
    assert (cell.width, cell.height) == (5.98, 5.44)


def test_output_finger_sits_under_xp2(built):
    cell, _ = built
    assert cell.lower.gate_c[1] == pytest.approx(cell.upper.gate_c[1])
    assert cell.lower.gate_c[1] - cell.lower.gate_c[0] == pytest.approx(cell.lower.pad_pitch)


@pytest.mark.parametrize("device, partner", [("XN3B", "XN3A"), ("XP3B", "XP3A"), ("XN1A", "XN1C"),
                                             ("XN1B", "XN1C")])
def test_bar_gate_shares_its_partner_contact(built, device, partner):
    cell, _ = built
    gates = {t["device"]: t for t in plan.build_double(cell)["terminals"] if t["terminal"] == "g"}
    assert gates[device]["cuts"]["positions"] == gates[partner]["cuts"]["positions"]
    assert gates[device]["poly"] and gates[partner]["poly"]


def test_gate_off_a_bar_keeps_its_own_model(built):
    cell, _ = built
    gates = {t["device"]: t for t in plan.build_double(cell)["terminals"] if t["terminal"] == "g"}
    assert "poly" not in gates["XR2"] and "poly" not in gates["XN2"]


@pytest.mark.parametrize("net", ["A", "X"])
def test_pin_holds_no_source_or_drain_cut(built, net):
    # Magic puts the port at the pin's corner; a cut inside the pin would let
    # the calculator end a path where Magic does not
    cell, _ = built
    pins = [shape for name, layer, shape in cell.canvas.pins if name == net and layer == "li1"]
    assert len(pins) == 1
    pin = pins[0]
    cuts = [term for term in plan.build_double(cell)["terminals"] if term["terminal"] != "g"]
    inside = [(x, y) for term in cuts for x, y in term["cuts"]["positions"]
              if pin.x0 < x < pin.x1 and pin.y0 < y < pin.y1]
    assert inside == []


def test_p2s_crosses_on_met2(built):
    cell, _ = built
    stripes = cell.canvas.on("met2", "p2s")
    assert len(stripes) == 1 and stripes[0].y0 < cell.height / 2 < stripes[0].y1
    assert len(cell.canvas.on("via", "p2s")) == 2


# ----------------------------------------------------------------------------
# Bars that the double cell refuses
# ----------------------------------------------------------------------------
def test_bars_as_drawn_are_accepted(subckt, table, template):
    cell = output_only(subckt, table, template, {"lower": {0: 1}, "upper": {2: 4, 3: 4}})
    assert cell.bars["lower"] == {0: 1}


def test_bar_to_another_gate_fails(subckt, table, template):
    with pytest.raises(DrawError, match="lower column 2 must share its gate"):
        output_only(subckt, table, template, {"lower": {2: 1}})


def test_lower_bar_to_an_unaligned_column_fails(subckt, table, template):
    with pytest.raises(DrawError, match="lower column 1 must share its gate with an aligned column"):
        output_only(subckt, table, template, {"lower": {1: 0}})


def test_upper_bar_to_another_gate_fails(subckt, table, template):
    with pytest.raises(DrawError, match="upper column 5 must share its gate with a contacted column"):
        output_only(subckt, table, template, {"upper": {5: 4}})


# ----------------------------------------------------------------------------
# The output spine
# ----------------------------------------------------------------------------
def test_spine_without_a_track_between_the_rows_fails(subckt, table, template, monkeypatch):
    cell = output_only(subckt, table, template, {"lower": {0: 1}})
    cell.lower.draw_devices()
    low = cell.lower.contact("n", 1, "X").strip
    # a track one grid step too near the nfet drain strip
    near = low.y1 + table["li.3"] + cell.lower.cut / 2 - table.grid
    monkeypatch.setattr(cell.lower, "track_y", lambda y: near)
    with pytest.raises(DrawError, match="pin X has no track between its drains"):
        shifters.finger_spine(cell.lower, 1, "X")


def test_spine_with_a_track_just_clear_draws(subckt, table, template, monkeypatch):
    cell = output_only(subckt, table, template, {"lower": {0: 1}})
    cell.lower.draw_devices()
    low = cell.lower.contact("n", 1, "X").strip
    clear = low.y1 + table["li.3"] + cell.lower.cut / 2
    monkeypatch.setattr(cell.lower, "track_y", lambda y: clear)
    pin = shifters.finger_spine(cell.lower, 1, "X")
    assert pin.y0 == pytest.approx(low.y1 + table["li.3"])
