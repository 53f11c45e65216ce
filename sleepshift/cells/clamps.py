# ----------------------------------------------------------------------------
# clamps.py  placement and wiring of the isolation clamps
# ----------------------------------------------------------------------------
"""The clamps to 0 (X = A & !SLEEP, X = A & SLEEP_B) and to 1 (X = A | SLEEP)."""

from sleepshift.draw.canvas import DrawError
from sleepshift.draw.row import Column, RowCell

# Move the second output finger right: the output spine between the fingers
# must keep one li1 space from the poly contact pad of each gate.
FINGER_SPREAD = 0.39     # um


# ----------------------------------------------------------------------------
# Shared wiring steps
# ----------------------------------------------------------------------------
def input_pin(cell, column):
    """Poly contact of an input with its li1 pad grown over the nearest track."""
    pad = cell.poly_contact(column, across=True)
    net = cell.columns[column].gate
    half = cell.cut / 2
    track = cell.track_x(pad.cx)
    row_y = cell.track_y(pad.cy)
    x0 = min(pad.x0, track - half)
    x1 = max(pad.x1, track + half)
    y0 = min(pad.y0, row_y - half)
    y1 = max(pad.y1, row_y + half)
    shape = cell.li(x0, y0, x1, y1, net)
    cell.canvas.pin(net, "li1", shape)
    return track


def gate_mcon(cell, column, net, clear_of):
    """Poly contact and mcon of an inner gate, left of the track clear_of."""
    r = cell.rules
    reach = cell.via_clearance() + cell.cut / 2 + r["m1.4"]
    x = min(cell.gate_c[column], clear_of - reach)
    pad = cell.poly_contact(column, x=x, across=False)
    return cell.mcon(pad.cx, pad.cy, net, across=False)


def output_pin(cell, slot, net):
    """li1 spine from the nfet drain up to the pfet drain, over a track.

    The spine passes the poly contact of the column on its left, so it is
    kept one li1 space clear of that contact's narrow pad.
    """
    r = cell.rules
    half = cell.cut / 2
    low = cell.contact("n", slot, net).strip
    high = cell.contact("p", slot, net).strip
    x0 = max(high.x0, cell.gate_c[slot - 1] + half + r["li.3"])
    pitch = cell.template["tracks"]["li1_x_pitch"]
    track = cell.track_x(x0 + half)
    while track - half < x0 - 1e-9:
        track += pitch
    x1 = max(high.x1, track + half)
    if x1 > cell.width - r["li.3"] / 2 + 1e-9:
        raise ValueError(f"{cell.subckt.name}: pin {net} finds no track clear of the cell edge")
    spine = cell.li(x0, low.y0, x1, high.y1, net)
    cell.canvas.pin(net, "li1", spine)
    return spine


def strip_mcon(cell, strip, net, y):
    """mcon on a source/drain strip, growing the strip to cover it."""
    half = cell.cut / 2
    cell.li(strip.x0, min(strip.y0, y - half), strip.x1, max(strip.y1, y + half), net)
    return cell.mcon(strip.cx, y, net, across=True)


def sleep_wiring(cell, clear_of):
    """sleep_b: both inverter drains at the left end, and the nand gate of column 1."""
    r = cell.rules
    low_y = cell.met1_floor + r["m1.4"] + cell.cut / 2
    high_y = cell.met1_ceiling - r["m1.4"] - cell.cut / 2
    gate = gate_mcon(cell, 1, "sleep_b", clear_of)
    drain_n = strip_mcon(cell, cell.contact("n", 0).strip, "sleep_b", low_y)
    drain_p = strip_mcon(cell, cell.contact("p", 0).strip, "sleep_b", high_y)
    cell.met1(drain_n.x0, drain_n.y0, drain_n.x1, drain_p.y1, "sleep_b")
    cell.met1(drain_n.x0, drain_n.y0, gate.x1, drain_n.y1, "sleep_b")
    cell.met1(gate.x0, drain_n.y0, gate.x1, gate.y1, "sleep_b")


def nand_wiring(cell, pin_column, gate_column, spine):
    """nand: the drains on both sides of the input pin to the output gate.

    The pfet drain left of the gate column joins the gate on met1. The nfet
    drain joins it on li1 under the input pin of pin_column, so that met1
    leaves both input pins open to the cell's right edge below the gate.
    """
    r = cell.rules
    high_y = cell.met1_ceiling - r["m1.4"] - cell.cut / 2

    # pfet drain to the output gate on met1
    gate = gate_mcon(cell, gate_column, "nand", cell.track_x(spine.x1 - cell.cut / 2))
    drain_p = strip_mcon(cell, cell.contact("p", gate_column - 1).strip, "nand", high_y)
    cell.met1(drain_p.x0, drain_p.y0, gate.x1, drain_p.y1, "nand")
    cell.met1(gate.x0, gate.y0, gate.x1, drain_p.y1, "nand")

    # nfet drain to the output gate on li1
    drain_n = cell.contact("n", gate_column, "nand").strip
    pin = next(shape for net, layer, shape in cell.canvas.pins if net == cell.columns[pin_column].gate)
    top = pin.y0 - r["li.3"]
    bottom = top - r["li.1"]
    ground = cell.contact("n", gate_column, "VGND").strip
    if bottom < drain_n.y1 - 1e-9 or bottom < ground.y1 + r["li.3"] - 1e-9:
        raise DrawError(f"{cell.subckt.name}: no room for nand on li1 below the input pin")
    cell.li(drain_n.x0, drain_n.y0, drain_n.x1, top, "nand")
    cell.li(drain_n.x0, bottom, gate.cx + cell.cut / 2, top, "nand")
    cell.li(gate.cx - cell.cut / 2, bottom, gate.cx + cell.cut / 2, gate.cy, "nand")
    return gate


def finger_gate(cell, column, first):
    """Poly contact of a second finger's gate, joined on met1 to the first's mcon."""
    net = cell.columns[column].gate
    pad = cell.poly_contact(column, across=False)
    second = cell.mcon(pad.cx, pad.cy, net, across=False)
    cell.met1(first.x0, second.y0, second.x1, second.y1, net)
    return second


# ----------------------------------------------------------------------------
# iso1p_1: nor of A and SLEEP, then an inverter
# ----------------------------------------------------------------------------
def iso1p_1(subckt, rules, template, budget=None):
    cell = RowCell(
        subckt, rules, template,
        columns=[Column("A", n="XMN1", p="XMP1"),
                 Column("SLEEP", n="XMN0", p="XMP0"),
                 Column("nor", n="XMN2", p="XMP2")],
        slots={"n": ["VGND", "nor", "VGND", "X"],
               "p": ["nor", "mid", "VPWR", "X"]},
        budget=budget)
    cell.draw_frame()
    cell.draw_devices()
    input_pin(cell, 0)
    input_pin(cell, 1)
    spine = output_pin(cell, 3, "X")

    # nor: pfet drain at the left end, nfet drains and the output gate. The
    # wiring crosses the pin band at the left end and at the output gate.
    r = cell.rules
    low_y = cell.met1_floor + r["m1.4"] + cell.cut / 2
    high_y = cell.met1_ceiling - r["m1.4"] - cell.cut / 2
    gate = gate_mcon(cell, 2, "nor", cell.track_x(spine.x1 - cell.cut / 2))
    drain_n = strip_mcon(cell, cell.contact("n", 1).strip, "nor", low_y)
    drain_p = strip_mcon(cell, cell.contact("p", 0).strip, "nor", high_y)
    cell.met1(drain_p.x0, drain_n.y0, drain_p.x1, drain_p.y1, "nor")
    cell.met1(drain_p.x0, drain_n.y0, gate.x1, drain_n.y1, "nor")
    cell.met1(gate.x0, drain_n.y0, gate.x1, gate.y1, "nor")
    return cell


# ----------------------------------------------------------------------------
# iso0p_1: inverter on SLEEP, nand of A and sleep_b, then an inverter
# ----------------------------------------------------------------------------
def iso0p_1(subckt, rules, template, budget=None):
    cell = RowCell(
        subckt, rules, template,
        columns=[Column("SLEEP", n="XMN0", p="XMP0"),
                 Column("sleep_b", n="XMN2", p="XMP2"),
                 Column("A", n="XMN1", p="XMP1"),
                 Column("nand", n="XMN3", p="XMP3")],
        slots={"n": ["sleep_b", "VGND", "mid", ("nand", "VGND"), "X"],
               "p": ["sleep_b", "VPWR", "nand", "VPWR", "X"]},
        budget=budget)
    cell.draw_frame()
    cell.draw_devices()
    input_pin(cell, 0)
    a_track = input_pin(cell, 2)
    spine = output_pin(cell, 4, "X")
    sleep_wiring(cell, a_track)
    nand_wiring(cell, 2, 3, spine)
    return cell


# ----------------------------------------------------------------------------
# iso0n_1: nand of A and SLEEP_B, then an inverter
# ----------------------------------------------------------------------------
def iso0n_1(subckt, rules, template, budget=None):
    cell = RowCell(
        subckt, rules, template,
        columns=[Column("SLEEP_B", n="XMN2", p="XMP2"),
                 Column("A", n="XMN1", p="XMP1"),
                 Column("nand", n="XMN3", p="XMP3")],
        slots={"n": ["VGND", "mid", ("nand", "VGND"), "X"],
               "p": ["VPWR", "nand", "VPWR", "X"]},
        budget=budget)
    cell.draw_frame()
    cell.draw_devices()
    input_pin(cell, 0)
    input_pin(cell, 1)
    spine = output_pin(cell, 3, "X")
    nand_wiring(cell, 1, 2, spine)
    return cell


# ----------------------------------------------------------------------------
# iso0p_2: iso0p_1 with an output inverter of two fingers
# ----------------------------------------------------------------------------
def iso0p_2(subckt, rules, template, budget=None):
    cell = RowCell(
        subckt, rules, template,
        columns=[Column("SLEEP", n="XMN0", p="XMP0"),
                 Column("sleep_b", n="XMN2", p="XMP2"),
                 Column("A", n="XMN1", p="XMP1"),
                 Column("nand", n="XMN3", p="XMP3"),
                 Column("nand", n="XMN4", p="XMP4")],
        slots={"n": ["sleep_b", "VGND", "mid", ("nand", "VGND"), "X", "VGND"],
               "p": ["sleep_b", "VPWR", "nand", "VPWR", "X", "VPWR"]},
        spread={4: FINGER_SPREAD}, budget=budget)
    cell.draw_frame()
    cell.draw_devices()
    input_pin(cell, 0)
    a_track = input_pin(cell, 2)
    spine = output_pin(cell, 4, "X")
    sleep_wiring(cell, a_track)
    gate = nand_wiring(cell, 2, 3, spine)
    finger_gate(cell, 4, gate)
    return cell
