# ----------------------------------------------------------------------------
# test_rcheck.py  resistance calculator and its comparison with Magic
# ----------------------------------------------------------------------------
import json

import pytest

from conftest import ROOT, generate_cell
from sleepshift import cdl
from sleepshift.benches import rcheck
from sleepshift.contacts import calc, check, techfile

PLAN = ROOT / "build" / "gds" / "sleepshift__iso0p_1.plan.json"


def pair(planned, magic):
    return [("XMN1.s", "ngspice()", planned, magic)]


# ----------------------------------------------------------------------------
# Tolerances: 20% or 2 ohm, and 10% or 1 ohm
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("planned, magic, inside", [
    (119.9, 100.0, True), (120.1, 100.0, False), (80.1, 100.0, True), (79.9, 100.0, False),
    (6.99, 5.0, True), (7.01, 5.0, False),
])
def test_tolerance_edges(planned, magic, inside):
    assert (check.worst(pair(planned, magic), check.TOLERANCE).ratio <= 1.0) == inside


@pytest.mark.parametrize("planned, magic, inside", [
    (109.9, 100.0, True), (110.1, 100.0, False), (5.99, 5.0, True), (6.01, 5.0, False),
])
def test_tight_tolerance_edges(planned, magic, inside):
    assert (check.worst(pair(planned, magic), check.TIGHT).ratio <= 1.0) == inside


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_picked_in_both_orders(order):
    pairs = [("a", "ngspice()", 110.0, 100.0), ("b", "ngspice(hrhc)", 150.0, 100.0)][::order]
    found = check.worst(pairs, check.TOLERANCE)
    assert (found.element, found.style) == ("b", "ngspice(hrhc)")
    assert found.ratio == pytest.approx(2.5)


def test_nothing_to_compare_fails():
    with pytest.raises(check.CheckError):
        check.worst([], check.TOLERANCE)


def test_negative_resistance_fails():
    with pytest.raises(check.CheckError):
        check.worst(pair(-1.0, 100.0), check.TOLERANCE)


def entry(terminal, arrays):
    return {"ngspice()": {"terminal": terminal, "arrays": arrays}}


def test_terminal_on_one_side_only_fails():
    planned = {("XMN1", "s"): entry(100.0, {"ndc": 50.0}), ("XMN1", "d"): entry(90.0, {"ndc": 50.0})}
    measured = {("XMN1", "s"): entry(100.0, {"ndc": 50.0})}
    with pytest.raises(check.CheckError, match="one side only"):
        check.elements(planned, measured)


def test_array_on_one_side_only_fails():
    planned = {("XMN1", "s"): entry(100.0, {"ndc": 50.0})}
    measured = {("XMN1", "s"): entry(100.0, {"ndc": 50.0, "mcon": 3.0})}
    with pytest.raises(check.CheckError, match="arrays"):
        check.elements(planned, measured)


def test_elements_hold_terminals_and_arrays():
    planned = {("XMN1", "s"): entry(100.0, {"ndc": 50.0})}
    found = check.elements(planned, planned)
    assert [name for name, *_ in found] == ["XMN1.s", "XMN1.s ndc array"]


# ----------------------------------------------------------------------------
# Calculator on the built plan
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def planned():
    assert PLAN.is_file(), f"{PLAN}: run make cells first"
    return calc.calculate(json.loads(PLAN.read_text()), techfile)


def test_every_terminal_is_calculated_in_three_styles(planned):
    plan = json.loads(PLAN.read_text())
    assert set(planned) == {(t["device"], t["terminal"]) for t in plan["terminals"]}
    for values in planned.values():
        assert set(values) == set(calc.STYLES)


def test_cut_arrays_follow_the_plan(planned):
    """A terminal that reaches a port or rail passes its own cuts; one on a
    stack node reaches its neighbour through the diffusion alone."""
    plan = json.loads(PLAN.read_text())
    for term in plan["terminals"]:
        kind = term["cuts"]["type"]
        for style in calc.STYLES:
            array = planned[(term["device"], term["terminal"])][style]["arrays"][kind]
            assert array > -1e-6, (term["device"], term["terminal"], style)
            if term["reaches"]["kind"] in ("port", "rail"):
                assert array > 0, (term["device"], term["terminal"], style)


def test_hrhc_above_nominal_above_lrlc(planned):
    for key, values in planned.items():
        low, mid, high = (values[s]["terminal"] for s in ("ngspice(lrlc)", "ngspice()", "ngspice(hrhc)"))
        assert low < mid < high, key


def test_gate_of_sleep_by_hand(planned):
    """SLEEP's nfet gate: poly from the channel to the poly contact, one pc cut,
    li1 from the contact to the pin's corner, in the nominal style."""
    plan = json.loads(PLAN.read_text())
    term = next(t for t in plan["terminals"] if t["device"] == "XMN0" and t["terminal"] == "g")
    (x_pc, y_pc), (x_ch, y_ch) = term["cuts"]["positions"][0], term["channel"]
    pin = plan["pins"]["SLEEP"][0]["rect"]
    poly = techfile.ohms_per_square("ngspice()", "poly") * (y_pc - y_ch) / term["l"]
    cut = techfile.ohms_per_cut("ngspice()", "pc")
    li = techfile.ohms_per_square("ngspice()", "li1") * (abs(x_pc - pin[0]) + abs(y_pc - pin[1])) / 0.17
    by_hand = poly + cut + li
    assert planned[("XMN0", "g")]["ngspice()"]["terminal"] == pytest.approx(by_hand, rel=0.10)


# ----------------------------------------------------------------------------
# One source terminal by hand, against the calculator and Magic
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def iso1p_magic(tmp_path_factory):
    from sleepshift.contacts import measured
    gds = ROOT / "build" / "gds" / "sleepshift__iso1p_1.gds"
    plan = ROOT / "build" / "gds" / "sleepshift__iso1p_1.plan.json"
    assert gds.is_file() and plan.is_file(), "run make cells first"
    plan = json.loads(plan.read_text())
    folder = tmp_path_factory.mktemp("rcheck_hand")
    return plan, measured.measure(gds, "sleepshift__iso1p_1", plan, ("ngspice()",), folder)


def test_source_to_rail_by_hand(iso1p_magic):
    """XMN1's source of iso1p_1 reaches VGND through one ndc cut: the cut,
    the diffusion squares from the cut to the gate edge, the li1 squares of
    its strip down to the rail, and one rail mcon, in the nominal style."""
    plan, extracted = iso1p_magic
    term = next(t for t in plan["terminals"] if t["device"] == "XMN1" and t["terminal"] == "s")
    (x_cut, y_cut), = term["cuts"]["positions"]
    strip = term["li1"]
    gap = abs(term["diffusion"]["gate_edge_x"] - x_cut)
    cut = techfile.ohms_per_cut("ngspice()", "ndc")
    diffusion = techfile.ohms_per_square("ngspice()", "ndiff") * gap / term["diffusion"]["w"]
    li = techfile.ohms_per_square("ngspice()", "li1") * y_cut / (strip[2] - strip[0])
    mcon = techfile.ohms_per_cut("ngspice()", "mcon")
    by_hand = cut + diffusion + li + mcon
    planned = calc.calculate(plan, techfile, ("ngspice()",))[("XMN1", "s")]["ngspice()"]["terminal"]
    magic = extracted[("XMN1", "s")]["ngspice()"]["terminal"]
    assert planned == pytest.approx(by_hand, rel=0.10)
    assert magic == pytest.approx(by_hand, rel=0.20)


# ----------------------------------------------------------------------------
# Extracted netlist reader: MOS and diode lines by model name
# ----------------------------------------------------------------------------
MOS_LINE   = "X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.65 l=0.15"
DIODE_LINE = "X4 VNB VPWRIN sky130_fd_pr__diode_pw2nd_05v5 perim=1.08 area=0.0725"


def netlist(tmp_path, *lines):
    path = tmp_path / "cell.spice"
    path.write_text("\n".join(["* extracted", ".subckt cell A VGND", *lines, "Rw0 A A__t0 12.5",
                               "Cw0 A VGND 1e-16", ".ends"]) + "\n")
    return path


def test_diode_line_is_read_with_area_and_perimeter(tmp_path):
    found = rcheck.netlist_devices(netlist(tmp_path, MOS_LINE, DIODE_LINE))
    assert found == [("sky130_fd_pr__diode_pw2nd_05v5", 0.0725, 1.08), ("sky130_fd_pr__nfet_01v8", 0.65, 0.15)]


def test_continued_device_line_is_joined(tmp_path):
    path = netlist(tmp_path, "X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.1", "+ w=0.65 l=0.15")
    assert rcheck.netlist_devices(path) == [("sky130_fd_pr__nfet_01v8", 0.65, 0.15)]


@pytest.mark.parametrize("line, message", [
    ("X9 a b sky130_fd_pr__res_xhigh_po_0p35 l=2 w=0.35", "unknown device kind"),
    ("X9 a b c d nokit_nfet w=0.65 l=0.15", "unknown device kind"),
    ("X4 VNB VPWRIN sky130_fd_pr__diode_pw2nd_05v5 perim=1.08", "no area"),
    ("X4 VNB VPWRIN sky130_fd_pr__diode_pw2nd_05v5 perim=1.08 area=big", "unread"),
    ("X0 d g s b sky130_fd_pr__nfet_01v8 w=0.65", "no l"),
    ("M0 d g s b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15", "unread line"),
], ids=["kit_resistor", "nokit", "diode_no_area", "diode_garbled", "mos_no_l", "m_line"])
def test_unknown_or_incomplete_device_fails(tmp_path, line, message):
    with pytest.raises(check.CheckError, match=message):
        rcheck.netlist_devices(netlist(tmp_path, MOS_LINE, line))


def test_netlist_without_device_or_file_fails(tmp_path):
    with pytest.raises(check.CheckError, match="no device"):
        rcheck.netlist_devices(netlist(tmp_path))
    with pytest.raises(OSError):
        rcheck.netlist_devices(tmp_path / "absent.spice")


def test_schematic_list_holds_the_diode():
    """lsup_1's schematic gives the list of the lines above, and a diode of
    another area does not match it."""
    subckt = cdl.read(ROOT / "cells" / "sleepshift__lsup_1.cdl", "sleepshift__lsup_1")
    drawn = rcheck.schematic_devices(subckt)
    assert ("sky130_fd_pr__diode_pw2nd_05v5", 0.0725, 1.08) in drawn
    assert len(drawn) == len(subckt.devices) + 1
    subckt.diodes[0].area = 0.08
    assert ("sky130_fd_pr__diode_pw2nd_05v5", 0.0725, 1.08) not in rcheck.schematic_devices(subckt)


# ----------------------------------------------------------------------------
# Calculator: met2 pin through a via, and a gate on listed poly
# ----------------------------------------------------------------------------
class Flat:
    """Round tech values for hand sums."""

    CUTS = {"pc": 100.0, "mcon": 10.0, "via": 5.0, "ndc": 200.0, "pdc": 500.0}
    SHEETS = {"poly": 50.0, "li1": 10.0, "met1": 0.1, "met2": 0.2, "ndiff": 100.0, "pdiff": 200.0}

    def ohms_per_cut(self, style, contact):
        return self.CUTS[contact]

    def ohms_per_square(self, style, layer):
        return self.SHEETS[layer]


def gate_to_met2_plan(pin_layer="met2"):
    """One gate: channel, a pc cut under a li1 pad, an mcon, met1 to a via,
    and the met2 pin, all along y = 1."""
    return {
        "cell": "toy", "terminals": [{
            "device": "XN", "terminal": "g", "net": "IN", "row": "n",
            "cuts": {"type": "pc", "count": 1, "positions": [[1.0, 1.0]]},
            "channel": [1.0, 0.0], "l": 0.5, "w": 1.0, "reaches": {"kind": "port", "name": "IN"}}],
        "nets": {"IN": {"li1": [[0.9, 0.9, 1.1, 1.1]], "mcon": [[0.95, 0.95, 1.05, 1.05]],
                        "met1": [[0.9, 0.9, 3.1, 1.1]], "via": [[2.95, 0.95, 3.05, 1.05]],
                        "met2": [[2.9, 0.9, 3.1, 5.0]]}},
        "pins": {"IN": [{"layer": pin_layer, "rect": [2.9, 0.9, 3.1, 5.0]}]},
    }


def test_met2_pin_is_reached_through_the_via():
    """poly 1 um / 0.5 um, the pc cut, the mcon, 2 um of 0.2 um met1 and the via."""
    plan = gate_to_met2_plan()
    value = calc.calculate(plan, Flat(), ("ngspice()",))[("XN", "g")]["ngspice()"]["terminal"]
    by_hand = 50.0 * 2 + 100.0 + 10.0 + 0.1 * (2.0 / 0.2) + 5.0
    assert value == pytest.approx(by_hand, rel=1e-6)


def test_pin_on_an_unwired_layer_fails():
    with pytest.raises(calc.CalcError, match="met3"):
        calc.calculate(gate_to_met2_plan("met3"), Flat(), ("ngspice()",))


def poly_plan(second=True):
    """Two gates on one poly strip 0.2 um wide, channels at y 0 and 1, the pc
    cut at y 3: each gate is listed with the strip and the cut."""
    strip = [[0.9, -0.5, 1.1, 3.1]]
    terms = [{"device": name, "terminal": "g", "net": "G", "row": "n",
              "cuts": {"type": "pc", "count": 1, "positions": [[1.0, 3.0]]},
              "channel": [1.0, y], "l": 0.2, "w": 1.0, "poly": strip,
              "reaches": {"kind": "port", "name": "G"}}
             for name, y in (("XA", 0.0), ("XB", 1.0))]
    return {"cell": "toy", "terminals": terms if second else terms[:1],
            "nets": {"G": {"li1": [[0.9, 2.9, 1.1, 3.1]]}},
            "pins": {"G": [{"layer": "li1", "rect": [0.9, 2.9, 1.1, 3.1]}]}}


def test_gate_on_listed_poly_by_hand():
    value = calc.calculate(poly_plan(), Flat(), ("ngspice()",))
    assert value[("XA", "g")]["ngspice()"]["terminal"] == pytest.approx(50.0 * 3.0 / 0.2 + 100.0)
    assert value[("XB", "g")]["ngspice()"]["terminal"] == pytest.approx(50.0 * 2.0 / 0.2 + 100.0)


def test_gates_sharing_poly_wire_it_once():
    """A second gate on the strip leaves the first one's value as it was."""
    alone = calc.calculate(poly_plan(second=False), Flat(), ("ngspice()",))[("XA", "g")]
    shared = calc.calculate(poly_plan(), Flat(), ("ngspice()",))[("XA", "g")]
    assert shared["ngspice()"]["terminal"] == pytest.approx(alone["ngspice()"]["terminal"])


def test_gate_with_empty_poly_list_fails():
    plan = poly_plan(second=False)
    plan["terminals"][0]["poly"] = []
    with pytest.raises(calc.CalcError, match="no poly"):
        calc.calculate(plan, Flat(), ("ngspice()",))


# ----------------------------------------------------------------------------
# lsup_1's built plan
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def lsup_plan(tmp_path_factory):
    """lsup_1's plan, generated at test time with the plan code under test."""
    folder = tmp_path_factory.mktemp("lsup_cells")
    generate_cell(folder, "sleepshift__lsup_1")
    return json.loads((folder / "gds" / "sleepshift__lsup_1.plan.json").read_text())


def test_lsup_plan_is_calculated(lsup_plan):
    """Both rows of both halves, the lower gates on the poly through the middle,
    and the met2 pin of VPWRIN with its vias."""
    plan = lsup_plan
    assert [p["layer"] for p in plan["pins"]["VPWRIN"]] == ["met2"]
    assert len(plan["nets"]["VPWRIN"]["via"]) == 2
    assert {t["device"] for t in plan["terminals"] if "poly" in t} == {"XN3", "XP3"}
    planned = calc.calculate(plan, techfile)
    assert set(planned) == {(t["device"], t["terminal"]) for t in plan["terminals"]}
    for key, values in planned.items():
        low, mid, high = (values[s]["terminal"] for s in ("ngspice(lrlc)", "ngspice()", "ngspice(hrhc)"))
        assert 0 < low < mid < high, key


def test_bench_without_gds_or_plan_fails(tmp_path, capsys):
    assert rcheck.main(["sleepshift__lsup_1", "--gds", str(tmp_path), "--out", str(tmp_path / "run")]) == 1
    assert "no GDS or terminal plan" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Two columns of cuts by hand: the farther column is reached across the nearer
# ----------------------------------------------------------------------------
def test_two_columns_by_hand():
    """An nfet source with two single-cut columns under one li1 pin, in the
    nominal style: the diffusion from the gate edge to the near column, then
    the near column's cut in parallel with the diffusion between the columns
    and the far column's cut."""
    pin = [0.4, 0.2, 0.95, 0.4]
    plan = {
        "terminals": [{
            "device": "XA", "terminal": "s", "net": "VGND", "row": "n",
            "cuts": {"type": "ndc", "count": 2, "columns": 2, "positions": [[0.5, 0.3], [0.84, 0.3]]},
            "diffusion": {"gate_edge_x": 0.25, "y": [0.03, 0.57], "w": 0.54, "height": 0.54, "step": 0.075},
            "li1": pin, "reaches": {"kind": "rail", "name": "VGND"}}],
        "nets": {"VGND": {"li1": [pin]}},
        "pins": {"VGND": [{"layer": "li1", "rect": pin}]},
    }
    sheet = techfile.ohms_per_square("ngspice()", "ndiff")
    cut = techfile.ohms_per_cut("ngspice()", "ndc")
    near = sheet * (0.5 - 0.25) / 0.54
    between = sheet * (0.84 - 0.5) / 0.54
    by_hand = near + 1 / (1 / cut + 1 / (between + cut))
    planned = calc.calculate(plan, techfile, ("ngspice()",))[("XA", "s")]["ngspice()"]["terminal"]
    assert planned == pytest.approx(by_hand, rel=1e-6)


# ----------------------------------------------------------------------------
# A strip landing on a rail by hand: the junction is the overlap's middle
# ----------------------------------------------------------------------------
def strip_on_rail_plan():
    """An nfet source whose li1 strip (0.2 um wide) runs down onto a li1 rail
    over a met1 rail, the pin, with two rail mcons: one under the strip at
    x 1.0, one at x 1.9."""
    strip, rail = [0.9, 0.0, 1.1, 1.0], [0.0, -0.1, 2.0, 0.1]
    metal = [0.0, -0.2, 2.0, 0.2]
    return {
        "terminals": [{
            "device": "XA", "terminal": "s", "net": "VGND", "row": "n",
            "cuts": {"type": "ndc", "count": 1, "columns": 1, "positions": [[1.0, 0.9]]},
            "diffusion": {"gate_edge_x": 1.25, "y": [0.69, 1.11], "w": 0.42, "height": 0.42, "step": 0.075},
            "li1": strip, "reaches": {"kind": "rail", "name": "VGND"}}],
        "nets": {"VGND": {"li1": [rail, strip], "met1": [metal],
                          "mcon": [[0.915, -0.085, 1.085, 0.085], [1.815, -0.085, 1.985, 0.085]]}},
        "pins": {"VGND": [{"layer": "met1", "rect": metal}]},
    }


def test_strip_lands_on_the_rail_at_the_overlap_by_hand():
    """The rail mcon share of the source, with li1 at 10 ohm per square and
    10 ohm per mcon (Flat).

    The strip overlaps the rail over x 0.9 to 1.1, y 0 to 0.1, which gives
    the middle M (1.0, 0.05) and the ends E1 (0.9, 0.05) and E2 (1.1, 0.05).
    P1 (1.0, 0) and P2 (1.9, 0) are the li1 ends of the two mcons; the met1
    rail is the pin, so both mcons end on the port G.

    Strip, along y, 0.2 um across: M to the cut 0.85 / 0.2 squares, P1 to M
    0.05 / 0.2 = 0.25 squares (2.5 ohm), and each end hangs off M across
    half the width, 0.5 squares (5 ohm).
    Rail, along x, 0.2 um across: M hangs off P1 by 0.05 / 0.2 squares
    (2.5 ohm), E1 to P1 and P1 to E2 are 0.1 / 0.2 + 0.05 / 0.2 = 0.75
    squares (7.5 ohm), E2 to P2 is 0.8 / 0.2 + 0.05 / 0.8 = 4.0625 squares
    (40.625 ohm).

    M to P1: 2.5 || 2.5 || (5 + 7.5) = 1.25 || 12.5 = 1.13636 ohm.
    The triangle M, P1, E2 (1.13636, 7.5 and 5 ohm, 13.63636 in all) as a
    star: M 1.13636 * 5 / 13.63636 = 0.41667, P1 1.13636 * 7.5 / 13.63636
    = 0.625 and E2 5 * 7.5 / 13.63636 = 2.75 ohm.
    M to G with the mcons: 0.41667 + (0.625 + 10) || (2.75 + 40.625 + 10)
    = 0.41667 + 10.625 || 53.375 = 9.27775 ohm.
    With the mcons at zero, which the solver keeps as 1 mohm each:
    0.41667 + 0.626 || 43.376 = 1.03376 ohm.
    The rail share is 9.27775 - 1.03376 = 8.24399 ohm, and the mcon under
    the strip carries 53.375 / 64 = 83% of the current.
    """
    value = calc.calculate(strip_on_rail_plan(), Flat(), ("ngspice()",))[("XA", "s")]["ngspice()"]
    assert value["arrays"]["mcon"] == pytest.approx(8.24399, rel=1e-5)
