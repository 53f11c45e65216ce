# ----------------------------------------------------------------------------
# test_lef.py  antenna areas of the LEF against hand figures
# ----------------------------------------------------------------------------
import re

import pytest

from conftest import ROOT
from sleepshift import generate, rules
from sleepshift.draw.canvas import Canvas
from sleepshift.views import lef

# A of lsup_1: gate of XN1 (0.65 x 0.15), and source of XN2 at the end of its
# island, from the gate edge: 0.09 to the cut, the 0.17 cut, 0.04 enclosure
LSUP_A_GATE      = 0.65 * 0.15
LSUP_A_DIFFUSION = (0.09 + 0.17 + 0.04) * 0.65

# X of iso0p_1: drains of XMN3 (0.42 wide) and XMP3 (1.00 wide) at the end
# of their islands, 0.09 and 0.08 from the gate to the cut
ISO0P_X_DIFFUSION = (0.09 + 0.17 + 0.04) * 0.42 + (0.08 + 0.17 + 0.04) * 1.00

TOLERANCE = 0.02


@pytest.fixture(scope="module")
def table():
    return rules.load()


def pin_areas(text, pin):
    block = re.search(rf"^  PIN {pin}\n(.*?)^  END {pin}\n", text, re.M | re.S)
    assert block, f"no PIN {pin}"
    found = dict(re.findall(r"^    (ANTENNAGATEAREA|ANTENNADIFFAREA) ([0-9.]+) ;$", block.group(1), re.M))
    return {key: float(value) for key, value in found.items()}


def built_lef(table, name):
    template = rules.load_template(table)
    cell, subckt = generate.build_cell(name, table, template, budget_folder=ROOT / "build" / "onres")
    return lef.cell_lef(cell, subckt)


# ----------------------------------------------------------------------------
# Drawn cells against hand figures
# ----------------------------------------------------------------------------
def test_lsup_1_a_has_gate_and_diffusion(table):
    areas = pin_areas(built_lef(table, "sleepshift__lsup_1"), "A")
    assert areas["ANTENNAGATEAREA"] == pytest.approx(LSUP_A_GATE, rel=TOLERANCE)
    assert areas["ANTENNADIFFAREA"] == pytest.approx(LSUP_A_DIFFUSION, rel=TOLERANCE)


def test_iso0p_1_x_has_diffusion_only(table):
    areas = pin_areas(built_lef(table, "sleepshift__iso0p_1"), "X")
    assert areas == {"ANTENNADIFFAREA": pytest.approx(ISO0P_X_DIFFUSION, rel=TOLERANCE)}


def test_clamp_inputs_have_gate_only(table):
    text = built_lef(table, "sleepshift__iso0p_1")
    for pin in ("A", "SLEEP"):
        assert set(pin_areas(text, pin)) == {"ANTENNAGATEAREA"}


# ----------------------------------------------------------------------------
# A toy layout: one gate across one diffusion, a contact each side
# ----------------------------------------------------------------------------
def toy(table, left="S", right="D"):
    canvas = Canvas("toy", table)
    canvas.rect("diff", 0.0, 0.0, 1.0, 0.5)
    canvas.rect("poly", 0.4, -0.13, 0.6, 0.63, "G")
    canvas.rect("licon1", 0.1, 0.15, 0.27, 0.32, left)
    canvas.rect("licon1", 0.73, 0.15, 0.9, 0.32, right)
    return canvas


def test_toy_areas(table):
    canvas = toy(table)
    assert lef.gate_areas(canvas) == {"G": pytest.approx(0.10)}
    assert lef.diffusion_areas(canvas) == {"S": pytest.approx(0.20), "D": pytest.approx(0.20)}


def test_shared_net_adds_both_sides(table):
    assert lef.diffusion_areas(toy(table, "S", "S")) == {"S": pytest.approx(0.40)}


def test_region_with_two_nets_fails(table):
    canvas = toy(table)
    canvas.rect("licon1", 0.1, 0.33, 0.27, 0.5, "D")
    with pytest.raises(ValueError, match="has contacts of D and S"):
        lef.diffusion_areas(canvas)


def test_input_without_gate_fails():
    with pytest.raises(ValueError, match="input A reaches no drawn gate"):
        lef.antenna_lines("toy", "A", "INPUT", {"G": 0.1}, {"A": 0.2})


def test_output_without_diffusion_fails():
    with pytest.raises(ValueError, match="output X touches no drawn diffusion"):
        lef.antenna_lines("toy", "X", "OUTPUT", {"X": 0.1}, {})


# ----------------------------------------------------------------------------
# A signal net's own metal is part of its port, never an obstruction
# ----------------------------------------------------------------------------
def layer_rects(text, section_start, section_end, layer):
    block = re.search(rf"^{section_start}\n(.*?)^{section_end}\n", text, re.M | re.S)
    assert block, section_start
    found, current = [], None
    for line in block.group(1).splitlines():
        word = line.split()
        if word[:1] == ["LAYER"]:
            current = word[1]
        elif word[:1] == ["RECT"] and current == layer:
            found.append(tuple(float(value) for value in word[1:5]))
    return found


def test_latch_enable_met1_is_in_its_port(table):
    text = built_lef(table, "sleepshift__isolatch_1")
    port = layer_rects(text, "  PIN SLEEP_B", "  END SLEEP_B", "met1")
    obstruction = layer_rects(text, "  OBS", "  END", "met1")
    assert port, "SLEEP_B has no met1 in its port"
    assert not set(port) & set(obstruction)


def test_signal_met1_without_a_pin_shape_joins_the_port(table):
    canvas = Canvas("sleepshift__toy", table)
    pad = canvas.rect("li1", 0.0, 0.0, 0.5, 0.17, "A")
    canvas.pin("A", "li1", pad)
    canvas.rect("met1", 0.0, 0.0, 0.5, 0.3, "A")
    canvas.rect("met1", 1.0, 0.0, 1.5, 0.3, "VPWR")
    assert lef._port_layers(canvas, "A", "SIGNAL") == ["li1", "met1"]
    assert lef._port_layers(canvas, "VPWR", "POWER") == []


def test_latch_enable_mcons_are_obstructions(table):
    text = built_lef(table, "sleepshift__isolatch_1")
    cuts = layer_rects(text, "  OBS", "  END", "mcon")
    pad = next(rect for rect in layer_rects(text, "  PIN SLEEP_B", "  END SLEEP_B", "li1")
               if rect[0] <= 5.035 <= rect[2] and rect[1] <= 1.16 <= rect[3])
    assert any(pad[0] <= (x0 + x1) / 2 <= pad[2] and pad[1] <= (y0 + y1) / 2 <= pad[3] for x0, y0, x1, y1 in cuts)


def test_cells_without_signal_mcons_write_no_cut_obstruction(table):
    text = built_lef(table, "sleepshift__iso0p_1")
    assert "LAYER mcon" not in text
