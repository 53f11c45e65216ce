# ----------------------------------------------------------------------------
# double.py  double-height cell: two halves on the unithd_sleepshift_dbl site
# ----------------------------------------------------------------------------
"""Stacks two row cells: the lower half as drawn, the upper one mirrored.

VGND runs along the bottom and the top edge and VPWR through the middle.
Each half is placed and wired by RowCell in single-height coordinates; the
upper half is then mirrored about the middle rail. Columns named in `align`
share their x in both halves, so that a gate can run through the middle.
"""

from sleepshift import cdl
from sleepshift.draw.canvas import Canvas, DrawError, Rect
from sleepshift.draw.row import RowCell

ALIGN_ROUNDS = 4


def _part(subckt, names, suffix):
    chosen = [dev for dev in subckt.devices if dev.name in names]
    return cdl.Subckt(f"{subckt.name}{suffix}", subckt.ports, chosen)


def _devices(columns):
    return {name for column in columns for name in (column.n, column.p) if name}


class DoubleCell:
    """Two RowCell halves and the double-height frame around them."""

    def __init__(self, subckt, rules, template, lower, upper, align, budget=None, bars=None):
        self.subckt, self.rules, self.template = subckt, rules, template
        self.height = template.double["height"]
        self.site = template.double["name"]
        names_low, names_up = _devices(lower[0]), _devices(upper[0])
        if names_low & names_up or (names_low | names_up) != {d.name for d in subckt.devices}:
            raise DrawError(f"{subckt.name}: the halves must hold every device once")
        low_sub, up_sub = _part(subckt, names_low, "_lower"), _part(subckt, names_up, "_upper")

        forced_low, forced_up = {}, {}
        for _ in range(ALIGN_ROUNDS):
            self.lower = RowCell(low_sub, rules, template, *lower, budget=budget, min_gate_x0=forced_low)
            self.upper = RowCell(up_sub, rules, template, *upper, budget=budget, min_gate_x0=forced_up)
            settled = True
            for low, up in align.items():
                x = max(self.lower.gate_c[low], self.upper.gate_c[up])
                if abs(self.lower.gate_c[low] - x) > 1e-9:
                    forced_low[low] = x - self.lower.lengths[low] / 2
                    settled = False
                if abs(self.upper.gate_c[up] - x) > 1e-9:
                    forced_up[up] = x - self.upper.lengths[up] / 2
                    settled = False
            if settled:
                break
        else:
            raise DrawError(f"{subckt.name}: aligned columns did not settle")
        self.align = align
        self.bars = {"lower": {}, "upper": {}, **(bars or {})}
        for side, half in (("lower", self.lower), ("upper", self.upper)):
            for column, partner in self.bars[side].items():
                if half.columns[column].gate != half.columns[partner].gate or \
                        (side == "lower" and partner not in align):
                    raise DrawError(f"{subckt.name}: {side} column {column} must share its gate with "
                                    f"{'an aligned' if side == 'lower' else 'a contacted'} column")
        self.width = max(self.lower.width, self.upper.width)
        self.lower.width = self.upper.width = self.width
        self.canvas = Canvas(subckt.name, rules)

    # ------------------------------------------------------------------------
    # Frame
    # ------------------------------------------------------------------------
    def draw_frame(self):
        c, t, w, h = self.canvas, self.template, self.width, self.height
        double = t.double
        c.rect("prboundary", 0, 0, w, h)
        c.rect("areaid_sc", 0, 0, w, h)
        well = t["nwell"]
        c.rect("nwell", -well["overhang"], double["nwell_bottom"], w + well["overhang"], double["nwell_top"], "VPB")
        half = t["site"]["height"]
        for layer in ("nsdm", "psdm", "hvtp", "npc"):
            bottom, top = t[layer]["bottom"], t[layer]["top"]
            c.rect(layer, 0, bottom, w, min(top, half + (half - bottom)))
            c.rect(layer, 0, max(h - top, half - (top - half)), w, h - bottom)
        rails = t["rails"]
        cut = self.rules["licon.1"]
        for net, y in (("VGND", 0.0), ("VPWR", half), ("VGND", h)):
            metal = c.rect("met1", 0, y - rails["met1_width"] / 2, w, y + rails["met1_width"] / 2, net)
            c.rect("li1", 0, y - rails["li1_width"] / 2, w, y + rails["li1_width"] / 2, net)
            x = rails["mcon_offset"]
            while x + cut / 2 <= w - rails["mcon_offset"] + cut / 2 + 1e-9:
                c.rect("mcon", x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2, net)
                x += rails["mcon_pitch"]
            c.pin(net, "met1", metal)
        x0 = rails["mcon_offset"] - cut / 2
        li = rails["li1_width"] / 2
        c.rect("nwell_pin", x0, half - li, x0 + cut, half + li, "VPB")
        c.label("nwell_label", "VPB", rails["mcon_offset"], half)
        c.rect("pwell_pin", x0, -li, x0 + cut, li, "VNB")
        c.label("pwell_label", "VNB", rails["mcon_offset"], 0)
        c.pins.append(("VPB", "nwell", None))
        c.pins.append(("VNB", "pwell", None))

    # ------------------------------------------------------------------------
    # Merging the halves
    # ------------------------------------------------------------------------
    def merge(self):
        """Copy both halves' shapes, labels and pins, the upper one mirrored."""
        c, h = self.canvas, self.height
        for shape in self.lower.canvas.shapes:
            c.shapes.append(shape)
        for layer, text, x, y in self.lower.canvas.labels:
            c.labels.append((layer, text, x, y))
        c.pins.extend(p for p in self.lower.canvas.pins if p[2] is not None)
        for shape in self.upper.canvas.shapes:
            c.shapes.append(self.mirror(shape))
        for layer, text, x, y in self.upper.canvas.labels:
            c.labels.append((layer, text, x, round(h - y, 4)))
        c.pins.extend((net, layer, self.mirror(shape)) for net, layer, shape in self.upper.canvas.pins
                      if shape is not None)

    def mirror(self, shape):
        h = self.height
        return Rect(shape.layer, shape.x0, round(h - shape.y1, 4), shape.x1, round(h - shape.y0, 4), shape.net)

    def mirror_y(self, y):
        return round(self.height - y, 4)

    def join_gates(self):
        """Poly through the middle for each aligned column with pfets on both sides."""
        r = self.rules
        for low, up in self.align.items():
            if not (self.lower.has("p", low) and self.upper.has("p", up)):
                raise DrawError(f"{self.subckt.name}: aligned columns {low} and {up} need a pfet on each side")
            if self.lower.columns[low].split or self.upper.columns[up].split:
                raise DrawError(f"{self.subckt.name}: aligned columns {low} and {up} must not be split")
            if self.lower.columns[low].gate != self.upper.columns[up].gate:
                raise DrawError(f"{self.subckt.name}: aligned columns {low} and {up} have different gates")
            length = min(self.lower.device("p", low).l, self.upper.device("p", up).l)
            x = self.lower.gate_c[low]
            y0 = self.lower.pdiff_top + r["poly.8"]
            y1 = self.mirror_y(self.upper.pdiff_top + r["poly.8"])
            self.canvas.rect("poly", x - length / 2, y0, x + length / 2, y1, self.lower.columns[low].gate)
