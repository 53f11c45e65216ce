# ----------------------------------------------------------------------------
# shifters.py  placement and wiring of the level shifters
# ----------------------------------------------------------------------------
"""lsup_1 and lsup_2 (X = A) and lsupiso0_1 (X = A & !SLEEP), A from the
lower supply VPWRIN, all double height."""

from sleepshift.cells.clamps import gate_mcon, input_pin, output_pin, strip_mcon
from sleepshift.draw.canvas import DrawError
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
# lsup_2: output inverter and XR2 below, input stage and pair above
# ----------------------------------------------------------------------------
# Move the second output finger next to the one under XP2
LSUP_2_FINGER = 0.735    # um


def lsup_2(subckt, rules, template, budget=None):
    cell = DoubleCell(
        subckt, rules, template,
        lower=([Column("xb", n="XN3B", p="XP3B"),
                Column("xb", n="XN3A", p="XP3A"),
                Column("VGND", n=None, p="XR2")],
               {"n": ["VGND", "X", "VGND", None], "p": ["VPWR", "X", "VPWR", "p2s"]},
               {0: LSUP_2_FINGER}),
        upper=([Column("xh", n=None, p="XP1"),
                Column("xb", n=None, p="XP2"),
                Column("A", n="XN1A", p=None),
                Column("A", n="XN1B", p=None),
                Column("A", n="XN1C", p=None),
                Column("VPWRIN", n="XN2", p=None)],
               {"n": [None, None, "xb", "VGND", "xb", ("VGND", "A"), "xh"],
                "p": ["VPWR", ("xb", "xh"), "p2s", None, None, None, None]}),
        align={1: 1}, bars={"lower": {0: 1}, "upper": {2: 4, 3: 4}}, budget=budget)
    low, up, r = cell.lower, cell.upper, rules
    low.draw_devices()
    up.draw_devices()
    high_y = up.met1_ceiling - r["m1.4"] - up.cut / 2

    # lower half: output pin, both output gates on one poly bar, XR2's gate
    # down to the VGND rail
    finger_spine(low, 1, "X")
    poly_bar(low, 0, 1, "xb")
    ground = low.poly_contact(2, across=False)
    low.li(ground.x0, 0.0, ground.x1, ground.y1, "VGND")

    # upper half
    xh_pad = up.poly_contact(0, across=False)
    bar_end = xb_pair(up, xh_pad)
    a_pad = a_stage(up, bar_end)
    vpwrin = up.poly_contact(5, x=max(up.gate_c[5], a_pad.x1 + r["li.3"] + up.cut / 2), across=False)
    via_up = via_pad(up, met2_track(up, vpwrin.cx), vpwrin.cy, "VPWRIN")
    contact = up.mcon(vpwrin.cx, vpwrin.cy, "VPWRIN", across=False)
    up.met1(min(contact.x0, via_up.x0), via_up.y0, max(contact.x1, via_up.x1), via_up.y1, "VPWRIN")
    xh_met1(up, xh_pad, a_pad, (contact, via_up))
    crossing = p2s_link(low, up, high_y)

    vpwrin_pin(cell, 5, pad=(vpwrin, via_up))
    via_link(cell, crossing, "p2s")
    return cell


def poly_bar(cell, first, last, net):
    """Poly across the contact row from one gate to another."""
    r = cell.rules
    return cell.canvas.rect("poly", cell.gate_c[first] - cell.lengths[first] / 2, cell.pc_y - r["poly.1a"] / 2,
                            cell.gate_c[last] + cell.lengths[last] / 2, cell.pc_y + r["poly.1a"] / 2, net)


def finger_spine(cell, slot, net):
    """li1 spine over the drains between two fingers whose gates have no
    contact of their own; the pin is its part between the rows, grown over
    the nearest track.

    A pin's lower left corner is the port in Magic's network, so the pin
    keeps that corner off both contact strips."""
    r = cell.rules
    half = cell.cut / 2
    low = cell.contact("n", slot, net).strip
    high = cell.contact("p", slot, net).strip
    x0, x1 = max(low.x0, high.x0), min(low.x1, high.x1)
    track = cell.track_x((x0 + x1) / 2)
    row_y = cell.track_y(cell.pc_y)
    if row_y - half < low.y1 + r["li.3"] - 1e-9 or row_y + half > high.y0 - r["li.3"] + 1e-9:
        raise DrawError(f"{cell.subckt.name}: pin {net} has no track between its drains")
    cell.li(x0, low.y0, x1, high.y1, net)
    pin = cell.li(min(x0, track - half), row_y - half, max(x1, track + half), row_y + half, net)
    cell.canvas.pin(net, "li1", pin)
    return pin


def xb_pair(up, xh_pad):
    """XP1's drain and both N1 drains on one li1 bar along the contact row,
    over XP2's poly contact and the poly bar of the N1 gates.

    Returns the right end of the bar."""
    r = up.rules
    half = up.cut / 2
    pad = up.poly_contact(1, across=True)
    y0, y1 = up.pc_y - half, up.pc_y + half
    drain_p = up.contact("p", 1, "xb").strip
    x0 = max(xh_pad.x1 + r["li.3"], drain_p.x0)
    x1 = min(up.contact("p", 1, "xh").strip.x0 - r["li.3"], max(drain_p.x1, x0 + r["li.1"]))
    if x1 - x0 < r["li.1"] - 1e-9:
        raise DrawError(f"{up.subckt.name}: no room for xb between the contacts of xh")
    up.li(x0, y0, x1, drain_p.y1, "xb")
    right = pad.x1
    for slot in (2, 4):
        drain_n = up.contact("n", slot, "xb").strip
        up.li(drain_n.x0, drain_n.y0, drain_n.x1, y1, "xb")
        right = drain_n.x1
    up.li(x0, y0, right, y1, "xb")
    return right


def a_stage(up, bar_end):
    """The N1 gates on a poly bar with one contact right of the xb bar,
    joined in li1 to XN2's source beside it; the contact is the A pin.

    Magic takes the pin's corner as the port, and no path to the pad runs
    past a second cut."""
    r = up.rules
    half = up.cut / 2
    pad = up.poly_contact(4, x=bar_end + r["li.3"] + half, across=False)
    poly_bar(up, 2, 4, "A")
    source = up.contact("n", 5, "A").strip
    x1 = source.x0 + r["li.1"]
    up.li(pad.x0, up.pc_y - half, x1, up.pc_y + half, "A")
    up.li(source.x0, source.y0, x1, up.pc_y + half, "A")
    up.canvas.pin("A", "li1", pad)
    return up.li(pad.x0, pad.y0, x1, pad.y1, "A")


def xh_met1(up, pad, a_pad, vpwrin):
    """XP1's gate, XP2's drain and XN2's drain at the far end on met1, one
    met1 space above the mcon pads of the contact row."""
    r = up.rules
    half = up.cut / 2
    gate = up.mcon(pad.cx, pad.cy, "xh", across=False)
    y = a_pad.cy + half + r["m1.5"] + r["m1.2"] + half + r["m1.4"]
    strip = up.contact("p", 1, "xh").strip
    if y - half < up.pc_y + half + r["li.3"] - 1e-9:
        raise DrawError(f"{up.subckt.name}: the mcon of xh comes too near the xb bar")
    up.li(strip.x0, y - half, strip.x1, strip.y1, "xh")
    drain_p = up.mcon(strip.cx, y, "xh", across=True)
    far = up.contact("n", 6, "xh")
    top = max(y for _, y in far.cuts)
    drain_n = up.mcon(far.strip.cx, top, "xh", across=True)
    x = max(drain_n.x0, max(shape.x1 for shape in vpwrin) + r["m1.2"])
    up.met1(gate.x0, gate.y0, gate.x1, drain_p.y1, "xh")
    up.met1(gate.x0, drain_p.y0, x + r["m1.1"], drain_p.y1, "xh")
    up.met1(x, drain_n.y0, max(drain_n.x1, x + r["m1.1"]), drain_p.y1, "xh")
    up.met1(drain_n.x0, drain_n.y0, x + r["m1.1"], drain_n.y1, "xh")


def p2s_link(low, up, high_y):
    """XP2's source along the upper met1 row to a via over XR2's drain."""
    r = up.rules
    upper = strip_mcon(up, next(c for c in up.contacts["p"] if c.net == "p2s").strip, "p2s", high_y)
    lower_strip = next(c for c in low.contacts["p"] if c.net == "p2s").strip
    x_track = met2_track(low, lower_strip.cx)
    narrow = r["via.1a"] / 2 + r["via.4a"]
    y = min(high_y, up.met1_ceiling - narrow)
    via_up = via_pad(up, x_track, y, "p2s")
    up.met1(upper.x0, upper.y0, via_up.x1, upper.y1, "p2s")
    lower = strip_mcon(low, lower_strip, "p2s", high_y)
    via_low = via_pad(low, x_track, y, "p2s")
    low.met1(min(lower.x0, via_low.x0), min(lower.y0, via_low.y0), max(lower.x1, via_low.x1),
             max(lower.y1, via_low.y1), "p2s")
    return x_track, via_low.cy, via_up.cy


def via_link(cell, crossing, net):
    """Two via1 cuts and met2 across the middle rail (after the merge)."""
    r = cell.rules
    x, y_low, y_up = crossing
    side = r["via.1a"] / 2
    m2_half = side + r["m2.5"]
    top = cell.mirror_y(y_up)
    for y in (y_low, top):
        cell.canvas.rect("via", x - side, y - side, x + side, y + side, net)
    cell.canvas.rect("met2", x - m2_half, y_low - side - r["m2.4"], x + m2_half, top + side + r["m2.4"], net)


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


def vpwrin_pin(cell, column, pad=None):
    """VPWRIN from the upper gate of a column to one met2 pin and the diode.

    pad gives the poly contact and via pad where the caller drew them.
    Draws the frame, merges the halves and joins the aligned gates on the way.
    """
    low, up, r = cell.lower, cell.upper, cell.rules
    half = r["licon.1"] / 2
    # the gate's poly contact, up through mcon and via to one met2 pin on a
    # met2 track, which runs down to the antenna diode in the lower half
    if pad is None:
        pad = up.poly_contact(column, across=False)
        x_track = met2_track(up, pad.cx)
        contact = up.mcon(pad.cx, pad.cy, "VPWRIN", across=False)
        via_up = via_pad(up, x_track, pad.cy, "VPWRIN")
        up.met1(min(contact.x0, via_up.x0), via_up.y0, max(contact.x1, via_up.x1), via_up.y1, "VPWRIN")
    else:
        pad, via_up = pad
        x_track = round(via_up.cx, 4)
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
