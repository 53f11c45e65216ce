# ----------------------------------------------------------------------------
# shifters.py  placement and wiring of the level shifters
# ----------------------------------------------------------------------------
"""lsup_1 (X = A) and lsupiso0_1 (X = A & !SLEEP), A from the lower
supply VPWRIN, both double height."""

from sleepshift.cells.clamps import gate_mcon, input_pin, output_pin, strip_mcon
from sleepshift.draw.double import DoubleCell
from sleepshift.draw.row import Column


# ----------------------------------------------------------------------------
# lsup_1: output inverter below, input pair and cross-coupled pfets above
# ----------------------------------------------------------------------------
def lsup_1(subckt, rules, template, budget=None):
    cell = DoubleCell(
        subckt, rules, template,
        lower=([Column("xb", n="XN3", p="XP3")],
               {"n": ["VGND", "X"], "p": ["VPWR", "X"]}),
        upper=([Column("xb", n=None, p="XP2"),
                Column("xh", n=None, p="XP1"),
                Column("VPWRIN", n="XN2", p=None),
                Column("A", n="XN1", p=None)],
               {"n": [None, None, "xh", ("A", "VGND"), "xb"],
                "p": ["xh", "VPWR", "xb", None, None]}),
        align={0: 0}, budget=budget)
    up, low_y, high_y = core_start(cell)

    # upper half, xb: pfet drain, nfet drain at the right end, gate of XP2
    # (and, through the poly across the middle, of the output inverter)
    drain_p = strip_mcon(up, up.contact("p", 2).strip, "xb", high_y)
    drain_n = strip_mcon(up, up.contact("n", 4).strip, "xb", low_y)
    gate = gate_mcon(up, 0, "xb", up.gate_c[1])
    up.met1(gate.x0, drain_p.y0, drain_n.x1, drain_p.y1, "xb")
    up.met1(gate.x0, gate.y0, gate.x1, drain_p.y1, "xb")
    up.met1(drain_n.x0, drain_n.y0, drain_n.x1, drain_p.y1, "xb")

    # upper half, A: the pin over XN1's poly contact and XN2's source
    a_pin(up)

    vpwrin_pin(cell, 2)
    return cell


# ----------------------------------------------------------------------------
# lsupiso0_1: lsup_1 with a footer under XN1, a pull-up on xb and sleep_b
# ----------------------------------------------------------------------------
def lsupiso0_1(subckt, rules, template, budget=None):
    cell = DoubleCell(
        subckt, rules, template,
        lower=([Column("xb", n="XN3", p="XP3")],
               {"n": ["VGND", "X"], "p": ["VPWR", "X"]}),
        upper=([Column("xb", n=None, p="XP2"),
                Column("xh", n=None, p="XP1"),
                Column("VPWRIN", n="XN2", p=None),
                Column("A", n="XN1", p=None),
                Column("sleep_b", n="XNF", p="XPS"),
                Column("SLEEP", n="XNI", p="XPI")],
               {"n": [None, None, "xh", ("A", "xb"), "nf", "VGND", "sleep_b"],
                "p": ["xh", "VPWR", "xb", None, "xb", "VPWR", "sleep_b"]}),
        align={0: 0}, budget=budget)
    up, low_y, high_y = core_start(cell)
    r = rules

    # upper half, xb: drains of XP1, XPS and XN1 and the gate of XP2 (and,
    # through the poly across the middle, of the output inverter)
    drain_p = strip_mcon(up, up.contact("p", 2).strip, "xb", high_y)
    pull = strip_mcon(up, up.contact("p", 4).strip, "xb", high_y)
    drain_n = strip_mcon(up, up.contact("n", 3, "xb").strip, "xb", low_y)
    gate = gate_mcon(up, 0, "xb", up.gate_c[1])
    up.met1(gate.x0, drain_p.y0, pull.x1, drain_p.y1, "xb")
    up.met1(gate.x0, gate.y0, gate.x1, drain_p.y1, "xb")
    up.met1(drain_n.x0, drain_n.y0, drain_n.x1, drain_p.y1, "xb")

    # upper half, A: the pin over XN1's poly contact and XN2's source
    a_pin(up)

    # upper half, SLEEP pin and sleep_b: both inverter drains joined in li1
    # at the right end, one li1 space clear of the pin, then met1 below the
    # pin to the gate of XNF and XPS, which leaves the pin room for a via
    input_pin(up, 5)
    pin = next(shape for net, layer, shape in up.canvas.pins if net == "SLEEP")
    low = up.contact("n", 6).strip
    high = up.contact("p", 6).strip
    x0 = max(low.x0, high.x0, pin.x1 + r["li.3"])
    up.li(x0, low.y0, max(low.x1, high.x1, x0 + r["li.1"]), high.y1, "sleep_b")
    low_b = strip_mcon(up, low, "sleep_b", low_y)
    gate = gate_mcon(up, 4, "sleep_b", up.gate_c[5])
    up.met1(gate.x0, low_b.y0, low_b.x1, low_b.y1, "sleep_b")
    up.met1(gate.x0, low_b.y0, gate.x1, gate.y1, "sleep_b")

    vpwrin_pin(cell, 2)
    return cell


# ----------------------------------------------------------------------------
# Wiring shared by the shifters' upper halves
# ----------------------------------------------------------------------------
def core_start(cell):
    """Devices of both halves, the output pin X below and xh above.

    Returns the upper half and its low and high met1 rows.
    """
    low, up, r = cell.lower, cell.upper, cell.rules
    low.draw_devices()
    up.draw_devices()
    half = r["licon.1"] / 2
    low_y = up.met1_floor + r["m1.4"] + half
    high_y = up.met1_ceiling - r["m1.4"] - half

    # lower half: the output inverter and its pin
    output_pin(low, 1, "X")

    # upper half, xh: pfet drain at the left end, nfet drain, gate of XP1
    xh_wiring(up, low_y, high_y)
    return up, low_y, high_y


def xh_wiring(up, low_y, high_y):
    """XP2's drain at the left end, XN2's drain and XP1's gate."""
    drain_p = strip_mcon(up, up.contact("p", 0).strip, "xh", high_y)
    drain_n = strip_mcon(up, up.contact("n", 2).strip, "xh", low_y)
    gate = gate_mcon(up, 1, "xh", up.gate_c[2])
    up.met1(drain_p.x0, drain_n.y0, drain_p.x1, drain_p.y1, "xh")
    up.met1(drain_p.x0, drain_n.y0, drain_n.x1, drain_n.y1, "xh")
    up.met1(gate.x0, drain_n.y0, gate.x1, gate.y1, "xh")


def a_pin(up):
    """The A pin over XN1's poly contact (column 3), joined in li1 to the
    source of XN2, one li1 space clear of the VPWRIN contact."""
    r = up.rules
    half = r["licon.1"] / 2
    pad = up.poly_contact(3, across=True)
    source = up.contact("n", 3, "A").strip
    left = max(source.x0, up.gate_c[2] + half + r["li.3"])
    up.li(left, source.y0, max(source.x1, left + r["li.1"]), pad.y1, "A")
    track = up.track_x(pad.cx - up.template["tracks"]["li1_x_pitch"] / 2)
    row_y = up.track_y(pad.cy)
    pin = up.li(min(left, track - half), min(pad.y0, row_y - half), pad.x1, max(pad.y1, row_y + half), "A")
    up.canvas.pin("A", "li1", pin)


def vpwrin_pin(cell, column):
    """VPWRIN from the upper gate of a column to one met2 pin and the diode.

    Draws the frame, merges the halves and joins the aligned gates on the way.
    """
    low, up, r = cell.lower, cell.upper, cell.rules
    half = r["licon.1"] / 2
    # the gate's poly contact, up through mcon and via to one met2 pin on a
    # met2 track, which runs down to the antenna diode in the lower half
    pad = up.poly_contact(column, across=False)
    x_track = met2_track(up, pad.cx)
    contact = up.mcon(pad.cx, pad.cy, "VPWRIN", across=False)
    via_up = via_pad(up, x_track, pad.cy, "VPWRIN")
    up.met1(min(contact.x0, via_up.x0), via_up.y0, max(contact.x1, via_up.x1), via_up.y1, "VPWRIN")
    diode_y = low.met1_floor + r["m1.5"] + half
    draw_diode(low, x_track, diode_y, "VPWRIN")
    via_low = via_pad(low, x_track, diode_y, "VPWRIN")

    cell.draw_frame()
    cell.merge()
    cell.join_gates()

    # met2 pin from the diode's via up to the upper via (mirrored)
    m2_half = r["via.1a"] / 2 + r["m2.5"]
    y_top = cell.mirror_y(via_up.cy) + r["via.1a"] / 2 + r["m2.4"]
    y_bottom = via_low.cy - r["via.1a"] / 2 - r["m2.4"]
    for y in (via_low.cy, cell.mirror_y(via_up.cy)):
        cell.canvas.rect("via", x_track - r["via.1a"] / 2, y - r["via.1a"] / 2,
                         x_track + r["via.1a"] / 2, y + r["via.1a"] / 2, "VPWRIN")
    stripe = cell.canvas.rect("met2", x_track - m2_half, y_bottom, x_track + m2_half, y_top, "VPWRIN")
    cell.canvas.pin("VPWRIN", "met2", stripe)


def met2_track(cell, near):
    tracks = cell.template["tracks"]
    k = round((near - tracks["met2_x_offset"]) / tracks["met2_x_pitch"])
    return round(tracks["met2_x_offset"] + k * tracks["met2_x_pitch"], 4)


def via_pad(cell, x, y, net):
    """met1 under a via1 (the via itself is drawn after the halves merge)."""
    r = cell.rules
    wide = r["via.1a"] / 2 + r["via.5a"]
    narrow = r["via.1a"] / 2 + r["via.4a"]
    return cell.met1(x - wide, y - narrow, x + wide, y + narrow, net)


def draw_diode(cell, x, y, net):
    """n+ diffusion in the substrate under one cut, with li1 and an mcon."""
    r, c = cell.rules, cell.canvas
    half = r["licon.1"] / 2
    across = half + r["licon.5a"]
    along = half + r["licon.5c"]
    c.rect("diff", x - across, y - along, x + across, y + along, net)
    c.rect("areaid_diode", x - across, y - along, x + across, y + along, net)
    c.rect("licon1", x - half, y - half, x + half, y + half, net)
    cell.diode_cuts.append((net, round(x, 4), round(y, 4)))
    cell.li(x - half, y - half - r["li.5"], x + half, y + half + r["li.5"], net)
    return cell.mcon(x, y, net, across=False)
