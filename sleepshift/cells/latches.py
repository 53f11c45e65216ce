# ----------------------------------------------------------------------------
# latches.py  placement and wiring of the isolation latch
# ----------------------------------------------------------------------------
"""isolatch_1: Q follows D while SLEEP_B is high and holds while it is low."""

from sleepshift.cells.clamps import gate_mcon, input_pin, output_pin, strip_mcon
from sleepshift.draw.canvas import DrawError
from sleepshift.draw.row import Column, RowCell


# ----------------------------------------------------------------------------
# isolatch_1: feedback inverter, hold stack, input stack, enable inverter and
# output inverter; the two enable devices share store between split columns
# ----------------------------------------------------------------------------
COLUMNS = [Column("store", n="XMN4", p="XMP4"),
           Column("fb", n="XMN5", p="XMP5"),
           Column("sleep", n="XMN6", p="XMP6", p_gate="SLEEP_B"),
           Column("SLEEP_B", n="XMN3", p="XMP3", p_gate="sleep"),
           Column("D", n="XMN2", p="XMP2"),
           Column("SLEEP_B", n="XMN0", p="XMP0"),
           Column("store", n="XMN7", p="XMP7")]
SLOTS = {"n": ["fb", "VGND", "hd", "store", "pd", ("VGND", "sleep"), "VGND", "Q"],
         "p": ["fb", "VPWR", "hu", "store", "pu", ("VPWR", "sleep"), "VPWR", "Q"]}


def isolatch_1(subckt, rules, template, budget=None):
    cell = RowCell(subckt, rules, template, columns=COLUMNS, slots=SLOTS, budget=budget)
    cell.draw_frame()
    cell.draw_devices()
    input_pin(cell, 4)
    input_pin(cell, 5)
    spine = output_pin(cell, 7, "Q")
    store_row = store_wiring(cell, spine)
    fb_wiring(cell)
    enable_wiring(cell, store_row)
    return cell


# ----------------------------------------------------------------------------
# Wiring steps
# ----------------------------------------------------------------------------
def store_wiring(cell, spine):
    """store: a met1 loop from the drains round the left gate, and the output gate.

    The drains between the split columns join on met1 round the left end,
    so that the band between them stays open for SLEEP_B and sleep.
    Returns the met1 pad of the nfet drain, on the low row.
    """
    r = cell.rules
    half = cell.cut / 2
    low_y = cell.met1_floor + r["m1.4"] + half
    high_y = cell.met1_ceiling - r["m1.4"] - half
    right = gate_mcon(cell, 6, "store", cell.track_x(spine.x1 - half))
    pad = cell.poly_contact(0, across=False)
    left = cell.mcon(pad.cx, pad.cy, "store", across=False)
    drain_n = strip_mcon(cell, cell.contact("n", 3).strip, "store", low_y)
    drain_p = strip_mcon(cell, cell.contact("p", 3).strip, "store", high_y)
    cell.met1(left.x0, drain_n.y0, right.x1, drain_n.y1, "store")
    cell.met1(left.x0, drain_n.y0, left.x1, drain_p.y1, "store")
    cell.met1(left.x0, drain_p.y0, drain_p.x1, drain_p.y1, "store")
    cell.met1(right.x0, drain_n.y0, right.x1, right.y1, "store")
    return drain_n


def fb_wiring(cell):
    """fb: both drains at the left end, over the store gate to the fb gate on li1."""
    r = cell.rules
    low = cell.contact("n", 0).strip
    high = cell.contact("p", 0).strip
    cell.li(low.x0, low.y0, low.x1, high.y1, "fb")
    store_pad = cell.canvas.on("li1", "store")
    below = max(s.y1 for s in store_pad if s.x0 < cell.gate_c[1])
    gate = cell.poly_contact(1, across=False)
    y0 = max(below, gate.y1) + r["li.3"]
    cell.li(low.x0, y0, gate.x1, y0 + r["li.1"], "fb")
    cell.li(gate.x0, gate.y0, gate.x1, y0 + r["li.1"], "fb")


def enable_wiring(cell, store_low):
    """sleep on li1 from its drains to both split halves; SLEEP_B on met1.

    sleep runs above the D pin to the upper contact of column 3, then down
    between the split columns to the lower contact of column 2. SLEEP_B
    joins the other two halves on met1 over it, and reaches its pin under
    the D pin, one met1 space above the store row.
    """
    r = cell.rules
    half = cell.cut / 2
    lower_sleep = cell.poly_contact(2, row="n", across=False)
    upper_enable = cell.poly_contact(2, row="p", across=False)
    lower_enable = cell.poly_contact(3, row="n", across=False)
    upper_sleep = cell.poly_contact(3, row="p", across=False)

    # sleep: drains, over the D pin, down between the split columns
    low = cell.contact("n", 5, "sleep").strip
    high = cell.contact("p", 5, "sleep").strip
    cell.li(low.x0, low.y0, low.x0 + r["li.1"], high.y1, "sleep")
    cell.li(upper_sleep.x0, upper_sleep.cy - half, low.x0 + r["li.1"], upper_sleep.cy + half, "sleep")
    x0 = upper_enable.x1 + r["li.3"]
    x1 = x0 + r["li.1"]
    if x1 + r["li.3"] > lower_enable.x0 + 1e-9:
        raise DrawError(f"{cell.subckt.name}: no room for sleep between the split columns")
    cell.li(x0, lower_sleep.cy - half, x1, upper_sleep.cy + half, "sleep")
    cell.li(x0, upper_sleep.cy - half, upper_sleep.x1, upper_sleep.cy + half, "sleep")
    cell.li(lower_sleep.x0, lower_sleep.cy - half, x1, lower_sleep.cy + half, "sleep")

    # SLEEP_B: both split halves, then under the D pin to the pin
    upper = cell.mcon(upper_enable.cx, upper_enable.cy, "SLEEP_B", across=False)
    lower = cell.mcon(lower_enable.cx, lower_enable.cy, "SLEEP_B", across=False)
    pin = next(shape for net, layer, shape in cell.canvas.pins if net == "SLEEP_B")
    top = cell.mcon(cell.gate_c[5], cell.pc_y, "SLEEP_B", across=False)
    if not pin.x0 <= top.cx <= pin.x1:
        raise DrawError(f"{cell.subckt.name}: SLEEP_B mcon misses its pin")
    cell.met1(upper.x0, lower.y0, lower.x1, lower.y1, "SLEEP_B")
    cell.met1(upper.x0, lower.y0, upper.x1, upper.y1, "SLEEP_B")
    y0 = store_low.y1 + r["m1.2"]
    y1 = y0 + r["m1.1"]
    cell.met1(lower.x0, y0, top.x1, y1, "SLEEP_B")
    cell.met1(lower.x0, y0, lower.x1, lower.y1, "SLEEP_B")
    cell.met1(top.x0, y0, top.x1, top.y1, "SLEEP_B")
