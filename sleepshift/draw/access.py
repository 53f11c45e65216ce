# ----------------------------------------------------------------------------
# access.py  met1 way out of each input pin
# ----------------------------------------------------------------------------
"""Whether a router's mcon on an input pin can leave the cell on met1."""

import numpy as np

STEP_UM = 0.005


def _index(value):
    return int(round(value / STEP_UM))


def _blocked(canvas, shape_x, shape_y, width, height, bloat_x, bloat_y, net):
    """Grid of centres that come within a bloat of met1 of another net."""
    blocked = np.zeros((shape_y, shape_x), dtype=bool)
    for metal in canvas.on("met1"):
        if metal.net == net:
            continue
        x0 = max(0, _index(metal.x0 - bloat_x) + 1)
        x1 = min(shape_x, _index(metal.x1 + bloat_x))
        y0 = max(0, _index(metal.y0 - bloat_y) + 1)
        y1 = min(shape_y, _index(metal.y1 + bloat_y))
        if x0 < x1 and y0 < y1:
            blocked[y0:y1, x0:x1] = True
    return blocked


def _pads(canvas, rules, net, shape_x, shape_y, width, height):
    """Centres where an mcon on the pin's li1 takes a met1 pad, either way round."""
    half = rules["licon.1"] / 2
    space = rules["m1.2"]
    inside = np.zeros((shape_y, shape_x), dtype=bool)
    for pin_net, layer, shape in canvas.pins:
        if pin_net != net or layer != "li1":
            continue
        x0, x1 = _index(shape.x0 + half), _index(shape.x1 - half)
        y0, y1 = _index(shape.y0 + half), _index(shape.y1 - half)
        if x0 <= x1 and y0 <= y1:
            inside[max(0, y0):min(shape_y, y1 + 1), max(0, x0):min(shape_x, x1 + 1)] = True
    wide, narrow = half + rules["m1.5"] + space, half + rules["m1.4"] + space
    across = ~_blocked(canvas, shape_x, shape_y, width, height, wide, narrow, net)
    along = ~_blocked(canvas, shape_x, shape_y, width, height, narrow, wide, net)
    return inside & (across | along)


def reaches_side(canvas, rules, net, width, height):
    """True when a met1 wire of least width runs from an mcon pad on the
    pin to the left or right side of the cell, clear of the cell's metal."""
    shape_x, shape_y = _index(width) + 1, _index(height) + 1
    clearance = rules["m1.2"] + rules["m1.1"] / 2
    free = ~_blocked(canvas, shape_x, shape_y, width, height, clearance, clearance, net)
    reached = _pads(canvas, rules, net, shape_x, shape_y, width, height)
    if not reached.any():
        return False
    while True:
        grown = reached.copy()
        grown[1:, :] |= reached[:-1, :]
        grown[:-1, :] |= reached[1:, :]
        grown[:, 1:] |= reached[:, :-1]
        grown[:, :-1] |= reached[:, 1:]
        grown &= free
        grown |= reached
        if grown[:, 0].any() or grown[:, -1].any():
            return True
        if (grown == reached).all():
            return False
        reached = grown


def closed_inputs(cell, inputs):
    """Input pins of a drawn cell with no met1 way to its sides."""
    return [net for net in inputs if not reaches_side(cell.canvas, cell.rules, net, cell.width, cell.height)]
