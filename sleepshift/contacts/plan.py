# ----------------------------------------------------------------------------
# plan.py  terminal plan of a drawn cell, written beside its GDS
# ----------------------------------------------------------------------------
"""Every device terminal with its cuts, wiring, destination and share of Ron."""

import json

from sleepshift.draw.row import RAILS

STYLES = ("ngspice()", "ngspice(hrhc)", "ngspice(lrlc)")
CUT_TYPES = {"n": "ndc", "p": "pdc"}
DIODE_CUT = "ndc"
LONGEST_LI1_UM = 2.0


class PlanError(ValueError):
    """A terminal that the plan cannot describe or that breaks a wiring rule."""


def _rect(shape):
    return [shape.x0, shape.y0, shape.x1, shape.y1]


def _destination(cell, net):
    if net in cell.subckt.ports:
        return {"kind": "rail" if net in RAILS.values() else "port", "name": net}
    drains = [f"{c.row}{c.slot}" for row in ("n", "p") for c in cell.contacts[row] if c.net == net]
    return {"kind": "drains", "name": net, "contacts": drains}


def _gate_edge(cell, contact, device):
    """x of the edge of the device's gate that faces the contact, and its y span."""
    for index, column in enumerate(cell.columns):
        if getattr(column, contact.row) != device.name:
            continue
        half = device.l / 2
        edge = cell.gate_c[index] - half if contact.x < cell.gate_c[index] else cell.gate_c[index] + half
        y0, y1 = cell._row_span(contact.row, device.w)
        return edge, y0, y1
    raise PlanError(f"{cell.subckt.name}: {device.name} is in no column")


def _li1_reach(contact, pins):
    """Longest li1 distance from a cut of the contact to the net's pin or rail."""
    if not pins:
        return 0.0
    return max(min(abs(x - p.cx) + abs(y - p.cy) for p in pins) for x, y in contact.cuts)


def check_reach(cell_name, net, reach):
    if reach > LONGEST_LI1_UM + 1e-9:
        raise PlanError(f"{cell_name}: {net} runs {reach:.3f} um on li1 from its cuts to its pin, "
                        f"over {LONGEST_LI1_UM} um")


def build(cell, tech=None, budget=None):
    """The plan of a drawn RowCell; tech gives the share of Ron per style."""
    canvas = cell.canvas
    terminals = []
    for row in ("n", "p"):
        for contact in cell.contacts[row]:
            pins = [shape for net, layer, shape in canvas.pins if net == contact.net and layer == "li1"]
            check_reach(cell.subckt.name, contact.net, _li1_reach(contact, pins))
            for name in contact.devices:
                device = cell.devices[name]
                terminal = "d" if device.drain == contact.net else "s"
                edge, y0, y1 = _gate_edge(cell, contact, device)
                entry = {
                    "device": name, "terminal": terminal, "net": contact.net, "row": row,
                    "cuts": {"type": CUT_TYPES[row], "count": len(contact.cuts), "columns": contact.columns,
                             "positions": contact.cuts},
                    "diffusion": {"gate_edge_x": round(edge, 4), "y": [round(y0, 4), round(y1, 4)],
                                  "w": device.w, "height": round(cell._contact_height(contact), 4),
                                  "step": cell.rules["poly.4"]},
                    "li1": _rect(contact.strip),
                    "reaches": _destination(cell, contact.net),
                }
                if tech is not None and budget is not None:
                    cuts = len(contact.cuts)
                    entry["share"] = {style: round(tech.ohms_per_cut(style, CUT_TYPES[row]) / cuts
                                                   / budget.on[name], 5) for style in STYLES}
                terminals.append(entry)
    for index, column in enumerate(cell.columns):
        for row in ("n", "p"):
            if getattr(column, row) is None:
                continue
            device = cell.devices[getattr(column, row)]
            gate = column.gate_of(row)
            contacts = cell.gate_cuts(index, row)
            if not contacts:
                raise PlanError(f"{cell.subckt.name}: gate {gate} of {device.name} has no poly contact")
            y0, y1 = cell._row_span(row, device.w)
            terminals.append({
                "device": device.name, "terminal": "g", "net": gate, "row": row,
                "cuts": {"type": "pc", "count": len(contacts),
                         "positions": [list(p) for p in contacts]},
                "channel": [round(cell.gate_c[index], 4), round((y0 + y1) / 2, 4)],
                "l": device.l, "w": device.w,
                "reaches": _destination(cell, gate),
            })
    nets = {}
    for layer in ("li1", "mcon", "met1"):
        for shape in canvas.on(layer):
            if shape.net:
                nets.setdefault(shape.net, {}).setdefault(layer, []).append(_rect(shape))
    pins = {}
    for net, layer, shape in canvas.pins:
        if shape is not None and layer in ("li1", "met1"):
            pins.setdefault(net, []).append({"layer": layer, "rect": _rect(shape)})
    diodes = [{"net": net, "cuts": {"type": DIODE_CUT, "count": 1, "positions": [[x, y]]}}
              for net, x, y in cell.diode_cuts]
    return {"cell": cell.subckt.name, "width": cell.width, "height": cell.height,
            "terminals": terminals, "nets": nets, "pins": pins, "diodes": diodes}


def _mirror_terminal(term, mirror):
    term = dict(term)
    if "cuts" in term:
        cuts = dict(term["cuts"])
        cuts["positions"] = [[x, mirror(y)] for x, y in cuts["positions"]]
        term["cuts"] = cuts
    if "diffusion" in term:
        diffusion = dict(term["diffusion"])
        y0, y1 = diffusion["y"]
        diffusion["y"] = [mirror(y1), mirror(y0)]
        term["diffusion"] = diffusion
    if "li1" in term:
        x0, y0, x1, y1 = term["li1"]
        term["li1"] = [x0, mirror(y1), x1, mirror(y0)]
    if "channel" in term:
        term["channel"] = [term["channel"][0], mirror(term["channel"][1])]
    return term


def build_double(cell, tech=None, budget=None):
    """The plan of a DoubleCell: each half's terminals, the upper half's
    mirrored, with the nets and pins of the merged layout."""
    for low, up in cell.align.items():
        if low not in cell.lower.poly_cuts:
            # the lower gate reaches its poly contact through the middle
            cell.lower.poly_cuts[low] = [(x, cell.mirror_y(y)) for x, y in cell.upper.poly_cuts[up]]
    for side, half in (("lower", cell.lower), ("upper", cell.upper)):
        for column, partner in cell.bars[side].items():
            # a gate on a poly bar shares the contacts of its partner
            half.poly_cuts.setdefault(column, list(half.poly_cuts[partner]))
    lower = build(cell.lower, tech, budget)
    upper = build(cell.upper, tech, budget)
    terminals = lower["terminals"] + [_mirror_terminal(t, cell.mirror_y) for t in upper["terminals"]]
    canvas = cell.canvas
    nets, pins = {}, {}
    for layer in ("li1", "mcon", "met1", "via", "met2"):
        for shape in canvas.on(layer):
            if shape.net:
                nets.setdefault(shape.net, {}).setdefault(layer, []).append(_rect(shape))
    for net, layer, shape in canvas.pins:
        if shape is not None and layer in ("li1", "met1", "met2"):
            pins.setdefault(net, []).append({"layer": layer, "rect": _rect(shape)})
    for term in terminals:
        if term["reaches"]["kind"] == "drains":
            continue
        term["reaches"] = _destination_of(cell.subckt, term["net"])

    # a lower gate through the middle, or a gate on a bar, runs on the poly
    # of its net
    through = _devices_of(cell.lower, list(cell.align) + list(cell.bars["lower"]))
    through |= _devices_of(cell.upper, [c for pair in cell.bars["upper"].items() for c in pair])
    for term in terminals:
        if term["terminal"] == "g" and term["device"] in through:
            term["poly"] = [_rect(shape) for shape in canvas.on("poly", term["net"])]
    diodes = lower["diodes"] + [_mirror_terminal(d, cell.mirror_y) for d in upper["diodes"]]
    return {"cell": cell.subckt.name, "width": cell.width, "height": cell.height,
            "terminals": terminals, "nets": nets, "pins": pins, "diodes": diodes}


def _devices_of(half, columns):
    return {half.devices[getattr(half.columns[c], row)].name
            for c in columns for row in ("n", "p") if getattr(half.columns[c], row)}


def _destination_of(subckt, net):
    if net in ("VGND", "VPWR"):
        return {"kind": "rail", "name": net}
    return {"kind": "port", "name": net}


def build_any(cell, tech=None, budget=None):
    return build_double(cell, tech, budget) if hasattr(cell, "lower") else build(cell, tech, budget)


def write(plan, path):
    path.write_text(json.dumps(plan, indent=1) + "\n")
