# ----------------------------------------------------------------------------
# canvas.py  snapped rectangles, labels and pins on a gdstk cell
# ----------------------------------------------------------------------------
"""A cell under construction: shapes on named layers, each with its net."""

from dataclasses import dataclass

import gdstk

# least width of a drawn layer, and the one size of each cut
WIDTHS = {"nwell": "nwell.1", "diff": "difftap.1", "poly": "poly.1a", "li1": "li.1", "met1": "m1.1", "met2": "m2.1"}
CUTS   = {"licon1": "licon.1", "mcon": "ct.1", "via": "via.1a"}


class DrawError(ValueError):
    """A shape that the rules do not allow or a cell that cannot be placed."""


@dataclass(frozen=True)
class Rect:
    layer: str
    x0:    float
    y0:    float
    x1:    float
    y1:    float
    net:   str = ""

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2


class Canvas:
    """Shapes of one cell, snapped to the rule table's grid."""

    def __init__(self, name, rules):
        self.name = name
        self.rules = rules
        self.widths = {layer: rules[rule] for layer, rule in WIDTHS.items()}
        self.cuts = {layer: rules[rule] for layer, rule in CUTS.items()}
        self.shapes = []
        self.labels = []
        self.pins = []

    def snap(self, value):
        return round(self.rules.snap(value), 4)

    def rect(self, layer, x0, y0, x1, y1, net=""):
        self.rules.layer(layer)
        x0, x1 = sorted((self.snap(x0), self.snap(x1)))
        y0, y1 = sorted((self.snap(y0), self.snap(y1)))
        if x1 <= x0 or y1 <= y0:
            raise DrawError(f"{self.name}: empty {layer} shape at ({x0}, {y0})")
        narrow = min(x1 - x0, y1 - y0)
        if layer in self.widths and narrow < self.widths[layer] - 1e-9:
            raise DrawError(f"{self.name}: {layer} shape at ({x0}, {y0}) is {narrow:.3f} um wide, "
                            f"under {WIDTHS[layer]} = {self.widths[layer]:g} um")
        size = self.cuts.get(layer)
        if size is not None and max(abs(x1 - x0 - size), abs(y1 - y0 - size)) > 1e-9:
            raise DrawError(f"{self.name}: {layer} cut at ({x0}, {y0}) is {x1 - x0:.3f} x {y1 - y0:.3f} um, "
                            f"not {CUTS[layer]} = {size:g} um square")
        shape = Rect(layer, x0, y0, x1, y1, net)
        self.shapes.append(shape)
        return shape

    def label(self, layer, text, x, y):
        self.rules.layer(layer)
        self.labels.append((layer, text, self.snap(x), self.snap(y)))

    def pin(self, net, layer, shape):
        """Mark a drawn shape as a port: pin box, label and the LEF port."""
        pin_layer = {"li1": "li1_pin", "met1": "met1_pin", "met2": "met2_pin",
                     "nwell": "nwell_pin", "pwell": "pwell_pin"}[layer]
        label_layer = {"li1": "li1_label", "met1": "met1_label", "met2": "met2_label",
                       "nwell": "nwell_label", "pwell": "pwell_label"}[layer]
        self.rect(pin_layer, shape.x0, shape.y0, shape.x1, shape.y1, net)
        self.label(label_layer, net, shape.cx, shape.cy)
        self.pins.append((net, layer, shape))

    def on(self, layer, net=None):
        return [s for s in self.shapes if s.layer == layer and (net is None or s.net == net)]

    # ------------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------------
    def to_gds(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = library.new_cell(self.name)
        for shape in self.shapes:
            layer, datatype = self.rules.layer(shape.layer)
            cell.add(gdstk.rectangle((shape.x0, shape.y0), (shape.x1, shape.y1),
                                     layer=layer, datatype=datatype))
        for layer_name, text, x, y in self.labels:
            layer, texttype = self.rules.layer(layer_name)
            cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=texttype))
        library.write_gds(str(path))
        return library
