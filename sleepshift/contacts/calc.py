# ----------------------------------------------------------------------------
# calc.py  terminal and contact-array resistance from the terminal plan
# ----------------------------------------------------------------------------
"""Builds a resistor network of each net from the plan and solves it.

A source or drain terminal is a node at the middle of its gate edge, as in
Magic. Each column of its cut array is one contact region at the column's
centre, as Magic merges cuts at the rule pitch, and the diffusion joins
each region to the terminal: across the gap to the gate edge, through the
slot's full height except one poly.4 step beside a narrower gate, and along
W, as a ladder step, where the column sits off the middle. A farther column
is reached across the nearer one. li1, mcon and met1 carry the current
along each rectangle's centre line, which a strip joins at the middle of
its overlap with a rail, to the port or rail, taken as its whole pin
shape, or to the other drains of the net; via and met2 join in where the
plan draws them (the met2 pin of a double-height cell).
"""

from sleepshift.contacts import magic

STYLES = ("ngspice()", "ngspice(hrhc)", "ngspice(lrlc)")
DIFFUSION = {"n": "ndiff", "p": "pdiff"}
SMALLEST_OHM = 1e-3
PAD_UM = 0.27
CUT_UM = 0.17


class CalcError(ValueError):
    """A plan that the calculator cannot turn into a network."""


def _inside(rect, x, y):
    return rect[0] - 1e-9 <= x <= rect[2] + 1e-9 and rect[1] - 1e-9 <= y <= rect[3] + 1e-9


def _key(x, y):
    return (round(x, 4), round(y, 4))


class Builder:
    """Nodes and resistors of one net, in um and ohm."""

    def __init__(self, net):
        self.graph = magic.Graph(net)
        self.links = set()

    def node(self, name, x=0.0, y=0.0):
        if name not in self.graph.nodes:
            self.graph.nodes[name] = magic.Node(name, self.graph.net, x, y, 0.0)
        return name

    def resistor(self, a, b, ohms):
        if a == b:
            return
        self.graph.resistors.append((a, b, max(ohms, SMALLEST_OHM)))


# ----------------------------------------------------------------------------
# Wiring: points on rectangles, joined along each rectangle's long axis
# ----------------------------------------------------------------------------
def _wire(builder, layer, rects, points, sheet):
    """Join the points that lie on each rectangle of one layer."""
    for rect in rects:
        on = [(x, y, name) for (x, y, name) in points if _inside(rect, x, y)]
        if len(on) < 2:
            continue
        width, height = rect[2] - rect[0], rect[3] - rect[1]
        along_x = width >= height
        across = height if along_x else width
        centre = (rect[1] + rect[3]) / 2 if along_x else (rect[0] + rect[2]) / 2

        def place(point):
            return point[0] if along_x else point[1]

        def offset(point):
            return point[1] if along_x else point[0]

        # points at one place along the axis hang off the one nearest the
        # centre line, so a strip lands on a rail at the middle of the overlap
        stations = {}
        for point in on:
            stations.setdefault(round(place(point), 4), []).append(point)
        chain = []
        for key in sorted(stations):
            first, *others = sorted(stations[key], key=lambda p: (abs(offset(p) - centre), p[0], p[1]))
            for point in others:
                builder.resistor(first[2], point[2], sheet * abs(offset(point) - offset(first)) / across)
            chain.append(first)

        for a, b in zip(chain, chain[1:]):
            run = abs(place(b) - place(a))
            side = abs(offset(b) - offset(a))
            squares = run / across + side / max(run, across)
            builder.resistor(a[2], b[2], sheet * squares)


def _overlaps(rects):
    """The middle and both ends of each overlap of two rectangles, so that
    current may cross over the whole length of a junction."""
    points = []
    for i, a in enumerate(rects):
        for b in rects[i + 1:]:
            x0, y0 = max(a[0], b[0]), max(a[1], b[1])
            x1, y1 = min(a[2], b[2]), min(a[3], b[3])
            if x0 <= x1 + 1e-9 and y0 <= y1 + 1e-9:
                xm, ym = (x0 + x1) / 2, (y0 + y1) / 2
                points.append((xm, ym))
                if x1 - x0 >= y1 - y0:
                    points += [(x0, ym), (x1, ym)]
                else:
                    points += [(xm, y0), (xm, y1)]
    return points


def build_net(plan, net, style, tech, devices_of):
    """The modelled network of one net and its terminal nodes."""
    builder = Builder(net)
    wiring = plan["nets"].get(net, {})
    li_rects, met_rects = wiring.get("li1", []), wiring.get("met1", [])
    top_rects = wiring.get("met2", [])
    li_points, met_points, top_points = [], [], []

    def li_point(x, y):
        name = builder.node(f"li:{_key(x, y)}", x, y)
        li_points.append((x, y, name))
        return name

    def met_point(x, y):
        name = builder.node(f"m1:{_key(x, y)}", x, y)
        met_points.append((x, y, name))
        return name

    def top_point(x, y):
        name = builder.node(f"m2:{_key(x, y)}", x, y)
        top_points.append((x, y, name))
        return name

    # a port is its pin shape: every point of the pin's layer inside it
    pins = plan.get("pins", {}).get(net, [])
    layers = {"li1": (li_point, li_points), "met1": (met_point, met_points), "met2": (top_point, top_points)}
    for pin in pins:
        if pin["layer"] not in layers:
            raise CalcError(f"pin of {net} on {pin['layer']}, which the calculator does not wire")
        x, y = pin["rect"][0], pin["rect"][1]
        layers[pin["layer"]][0](x, y)

    # mcons join li1 and met1
    mcon_ohm = tech.ohms_per_cut(style, "mcon")
    for rect in wiring.get("mcon", []):
        x, y = (rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2
        builder.resistor(li_point(x, y), met_point(x, y), mcon_ohm)
    if wiring.get("via"):
        via_ohm = tech.ohms_per_cut(style, "via")
        for rect in wiring["via"]:
            x, y = (rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2
            builder.resistor(met_point(x, y), top_point(x, y), via_ohm)
    for x, y in _overlaps(li_rects):
        li_point(x, y)
    for x, y in _overlaps(met_rects):
        met_point(x, y)
    for x, y in _overlaps(top_rects):
        top_point(x, y)

    terminals = {}
    poly_points, poly_rects = [], set()
    for term in plan["terminals"]:
        if term["net"] != net:
            continue
        if term["terminal"] == "g" and "poly" in term:
            _gate_on_poly(builder, term, style, tech, li_point, terminals, poly_points, poly_rects)
        elif term["terminal"] == "g":
            _gate(builder, term, style, tech, li_point, terminals)
        else:
            _source_drain(builder, term, style, tech, li_point, terminals)
    if poly_rects:
        rects = sorted(poly_rects)
        for x, y in _overlaps(rects):
            poly_points.append((x, y, builder.node(f"poly:{_key(x, y)}", x, y)))
        _wire(builder, "poly", [list(r) for r in rects], poly_points, tech.ohms_per_square(style, "poly"))

    _wire(builder, "li1", li_rects, li_points, tech.ohms_per_square(style, "li1"))
    _wire(builder, "met1", met_rects, met_points, tech.ohms_per_square(style, "met1"))
    if top_rects:
        _wire(builder, "met2", top_rects, top_points, tech.ohms_per_square(style, "met2"))
    port_nodes = []
    for pin in pins:
        points = layers[pin["layer"]][1]
        port_nodes += [name for x, y, name in points if _inside(pin["rect"], x, y)]
    return builder.graph, terminals, sorted(set(port_nodes))


def _source_drain(builder, term, style, tech, li_point, terminals):
    """Each column of cuts, one contact region at its centre, then the
    diffusion to the middle of the gate edge: across the gap, and along W,
    as a ladder step, where the column sits off the middle."""
    diffusion = term["diffusion"]
    sheet = tech.ohms_per_square(style, DIFFUSION[term["row"]])
    per_cut = tech.ohms_per_cut(style, term["cuts"]["type"])
    edge, width = diffusion["gate_edge_x"], diffusion["w"]
    height = max(diffusion.get("height", width), width)
    step = diffusion.get("step", 0.0) if height > width + 1e-9 else 0.0
    y0, y1 = diffusion["y"]
    middle = (y0 + y1) / 2
    tag = f"{term['device']}.{term['terminal']}"
    terminal = builder.node(f"T:{tag}", edge, middle)

    columns = {}
    for x, y in term["cuts"]["positions"]:
        columns.setdefault(round(x, 4), []).append(y)
    nearer = None
    for x, ys in sorted(columns.items(), key=lambda item: abs(edge - item[0])):
        y_region = sum(ys) / len(ys)
        region = f"diff:{_key(x, y_region)}"
        shared = region in builder.graph.nodes
        builder.node(region, x, y_region)
        if not shared:
            builder.resistor(region, li_point(x, y_region), per_cut / len(ys))

        # a farther column is reached across the nearer one, through the slot
        if nearer is not None:
            link = tuple(sorted((nearer[0], region)))
            if link not in builder.links:
                builder.links.add(link)
                builder.resistor(nearer[0], region, sheet * abs(x - nearer[1]) / height)
            nearer = (region, x)
            continue

        # the region spans its cut rows; only W beyond it is a ladder step
        gap = max(abs(edge - x), 1e-3)
        offset = max(min(ys) - CUT_UM / 2 - middle, middle - max(ys) - CUT_UM / 2, 0.0)
        squares = max(gap - step, 0.0) / height + min(step, gap) / width + offset / gap
        builder.resistor(region, terminal, sheet * squares)
        nearer = (region, x)
    terminals[tag] = terminal


def _gate(builder, term, style, tech, li_point, terminals):
    poly = tech.ohms_per_square(style, "poly")
    per_cut = tech.ohms_per_cut(style, "pc")
    x_channel, y_channel = term["channel"]
    tag = f"{term['device']}.g"
    terminal = builder.node(f"T:{tag}", x_channel, y_channel)
    for x, y in term["cuts"]["positions"]:
        name = f"poly:{_key(x, y)}"
        shared = name in builder.graph.nodes
        pad = builder.node(name, x, y)
        squares = abs(y - y_channel) / term["l"] + abs(x - x_channel) / PAD_UM
        builder.resistor(terminal, pad, poly * squares)
        if not shared:
            builder.resistor(pad, li_point(x, y), per_cut)
    terminals[tag] = terminal


def _gate_on_poly(builder, term, style, tech, li_point, terminals, poly_points, poly_rects):
    """A gate whose poly is listed in the plan: its channel and poly contacts
    are points on those shapes, wired once for the whole net."""
    per_cut = tech.ohms_per_cut(style, "pc")
    x_channel, y_channel = term["channel"]
    tag = f"{term['device']}.g"
    terminal = builder.node(f"T:{tag}", x_channel, y_channel)
    poly_points.append((x_channel, y_channel, terminal))
    if not term["poly"]:
        raise CalcError(f"{tag}: the plan lists no poly of {term['net']}")
    poly_rects.update(tuple(rect) for rect in term["poly"])
    for x, y in term["cuts"]["positions"]:
        name = f"poly:{_key(x, y)}"
        shared = name in builder.graph.nodes
        pad = builder.node(name, x, y)
        if not shared:
            builder.resistor(pad, li_point(x, y), per_cut)
        if all(point[2] != pad for point in poly_points):
            poly_points.append((x, y, pad))
    terminals[tag] = terminal


# ----------------------------------------------------------------------------
# Terminals and arrays
# ----------------------------------------------------------------------------
def far_end(plan, term, terminals, port_nodes):
    """Port nodes, or the other sources and drains of an internal net."""
    if term["reaches"]["kind"] in ("port", "rail"):
        if not port_nodes:
            raise CalcError(f"{term['device']}.{term['terminal']}: no pin of {term['net']}")
        return set(port_nodes)
    own = f"{term['device']}.{term['terminal']}"
    others = {name for tag, name in terminals.items() if not tag.endswith(".g") and tag != own}
    if not others:
        raise CalcError(f"{own}: the net {term['net']} has no other source or drain")
    return others


class Zeroed:
    """The tech values with one contact type's resistance set to zero."""

    def __init__(self, tech, kind):
        self.tech, self.kind = tech, kind

    def ohms_per_cut(self, style, contact):
        return 0.0 if contact == self.kind else self.tech.ohms_per_cut(style, contact)

    def ohms_per_square(self, style, layer):
        return self.tech.ohms_per_square(style, layer)


def net_types(plan, net):
    """Contact types on a net: its cut arrays, and mcon where it has any."""
    kinds = {term["cuts"]["type"] for term in plan["terminals"] if term["net"] == net}
    if plan["nets"].get(net, {}).get("mcon"):
        kinds.add("mcon")
    return sorted(kinds)


def _solve(plan, net, style, tech):
    graph, terminals, ports = build_net(plan, net, style, tech, None)
    values = {}
    for term in plan["terminals"]:
        if term["net"] == net:
            tag = f"{term['device']}.{term['terminal']}"
            values[(term["device"], term["terminal"])] = magic.resistance(
                graph, terminals[tag], far_end(plan, term, terminals, ports))
    return values


def _difference(whole, without):
    """An array's share; a solver's rounding below a micro-ohm is zero."""
    share = whole - without
    return 0.0 if abs(share) < 1e-6 else share


def calculate(plan, tech, styles=STYLES):
    """{(device, terminal): {style: {'terminal': ohm, 'arrays': {type: ohm}}}}

    An array's share of a terminal is the terminal's resistance less the
    same with that contact type at zero, which is how the extraction side
    isolates it too.
    """
    result = {}
    nets = sorted({term["net"] for term in plan["terminals"]})
    for style in styles:
        for net in nets:
            whole = _solve(plan, net, style, tech)
            kinds = net_types(plan, net)
            without = {kind: _solve(plan, net, style, Zeroed(tech, kind)) for kind in kinds}
            for key, ohms in whole.items():
                result.setdefault(key, {})[style] = {
                    "terminal": ohms,
                    "arrays": {kind: _difference(ohms, without[kind][key]) for kind in kinds}}
    return result
