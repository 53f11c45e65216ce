# ----------------------------------------------------------------------------
# test_access.py  met1 way out of each input pin
# ----------------------------------------------------------------------------
import pytest

from conftest import ROOT
from sleepshift import generate, rules
from sleepshift.draw import access
from sleepshift.draw.canvas import Canvas, Rect

SHIFTER_A = ("A sits inside the met1 ring of xb and xh and leaves by a via inside it; the routed block "
             "met no violation there")


@pytest.fixture(scope="module")
def table():
    return rules.load()


@pytest.mark.parametrize("name, pin", [
    ("sleepshift__iso0n_1", "A"),
    ("sleepshift__iso0n_1", "SLEEP_B"),
    ("sleepshift__iso0p_1", "A"),
    ("sleepshift__iso0p_1", "SLEEP"),
    ("sleepshift__iso0p_2", "A"),
    ("sleepshift__iso0p_2", "SLEEP"),
    ("sleepshift__iso1p_1", "A"),
    ("sleepshift__iso1p_1", "SLEEP"),
    ("sleepshift__isolatch_1", "D"),
    ("sleepshift__isolatch_1", "SLEEP_B"),
    pytest.param("sleepshift__lsup_1", "A", marks=pytest.mark.xfail(strict=True, reason=SHIFTER_A)),
    ("sleepshift__lsup_2", "A"),
    pytest.param("sleepshift__lsupiso0_1", "A", marks=pytest.mark.xfail(strict=True, reason=SHIFTER_A)),
    ("sleepshift__lsupiso0_1", "SLEEP"),
])
def test_input_leaves_on_met1(table, name, pin):
    cell, _ = generate.build_cell(name, table, rules.load_template(table), budget_folder=ROOT / "build" / "onres")
    assert access.closed_inputs(cell, [pin]) == []


# ----------------------------------------------------------------------------
# A toy cell: an li1 pin inside a met1 ring with a gap on its right
# ----------------------------------------------------------------------------
def ring(table, gap, net="B"):
    canvas = Canvas("toy", table)
    canvas.pin("A", "li1", canvas.rect("li1", 1.2, 1.2, 1.6, 1.4, "A"))
    canvas.rect("met1", 0.5, 0.5, 0.64, 2.2, net)
    canvas.rect("met1", 0.5, 0.5, 2.3, 0.64, net)
    canvas.rect("met1", 0.5, 2.06, 2.3, 2.2, net)
    canvas.rect("met1", 2.16, 0.5, 2.3, 1.0, net)
    canvas.rect("met1", 2.16, 1.0 + gap, 2.3, 2.2, net)
    return canvas


@pytest.mark.parametrize("gap, leaves", [
    (0.42, True),
    (0.41, False),
])
def test_gap_in_ring(table, gap, leaves):
    assert access.reaches_side(ring(table, gap), table, "A", 3.0, 2.72) is leaves


def test_closed_ring_of_the_own_net_does_not_block(table):
    assert access.reaches_side(ring(table, 0.0, net="A"), table, "A", 3.0, 2.72)


def test_pin_too_small_for_an_mcon_fails(table):
    canvas = Canvas("toy", table)
    # the canvas refuses li1 under li.1, so the narrow pin is listed directly
    canvas.pins.append(("A", "li1", Rect("li1", 1.2, 1.2, 1.36, 1.4, "A")))
    assert not access.reaches_side(canvas, table, "A", 3.0, 2.72)


def test_missing_pin_fails(table):
    assert not access.reaches_side(Canvas("toy", table), table, "A", 3.0, 2.72)
