# ----------------------------------------------------------------------------
# census.py  cuts of the terminal plan against the drawn GDS
# ----------------------------------------------------------------------------
from collections import Counter
from dataclasses import dataclass
from numbers import Real
from pathlib import Path

import gdstk

from sleepshift import rules

# cut layers, and the layer every plan cut type is drawn on
LAYERS    = ("licon1", "mcon", "via")
CUT_TYPES = {"ndc": "licon1", "pdc": "licon1", "pc": "licon1"}
NM_PER_UM = 1000
# float noise of a coordinate that lies on the 1 nm grid
NOISE_NM  = 1e-6


class CensusError(ValueError):
    """A plan or GDS whose cuts cannot be counted."""


@dataclass(frozen=True)
class Miss:
    kind:  str
    layer: str
    rect:  tuple

    def __str__(self):
        x0, y0, x1, y1 = (v / NM_PER_UM for v in self.rect)
        return f"{self.kind} {self.layer} cut at x {x0:.3f}..{x1:.3f}, y {y0:.3f}..{y1:.3f} um"


# ----------------------------------------------------------------------------
# Coordinates in whole nanometres
# ----------------------------------------------------------------------------
def _nm(value, where):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise CensusError(f"{where}: {value!r} is not a coordinate")
    scaled = value * NM_PER_UM
    whole = round(scaled)
    if abs(scaled - whole) > NOISE_NM:
        raise CensusError(f"{where}: {value} um is off the 1 nm grid")
    return whole


def _rect(values, where):
    if not isinstance(values, (list, tuple)) or len(values) != 4:
        raise CensusError(f"{where}: {values!r} is not a rectangle")
    x0, y0, x1, y1 = (_nm(v, where) for v in values)
    if x1 <= x0 or y1 <= y0:
        raise CensusError(f"{where}: {values!r} has no area")
    return (x0, y0, x1, y1)


# ----------------------------------------------------------------------------
# Planned cuts: terminal and diode cut positions, mcon and via shapes
# ----------------------------------------------------------------------------
def _positions(entry, half, where):
    cuts = entry.get("cuts") if isinstance(entry, dict) else None
    if not isinstance(cuts, dict) or not isinstance(cuts.get("positions"), list):
        raise CensusError(f"{where}: no cut positions")
    layer = CUT_TYPES.get(cuts.get("type"))
    if layer is None:
        raise CensusError(f"{where}: unknown cut type {cuts.get('type')!r}")
    if not cuts["positions"]:
        raise CensusError(f"{where}: empty cut list")
    found = set()
    for position in cuts["positions"]:
        if not isinstance(position, (list, tuple)) or len(position) != 2:
            raise CensusError(f"{where}: {position!r} is not a cut position")
        x, y = (_nm(v, where) for v in position)
        found.add((layer, (x - half, y - half, x + half, y + half)))
    return found


def planned(plan, table=None):
    """Set of (layer, rect in nm) of every cut the plan lists."""
    table = table or rules.load()
    if not isinstance(plan, dict):
        raise CensusError("the terminal plan is not a mapping")
    terminals, nets = plan.get("terminals"), plan.get("nets")
    if not isinstance(terminals, list) or not terminals:
        raise CensusError("the terminal plan lists no terminal")
    if not isinstance(nets, dict):
        raise CensusError("the terminal plan lists no nets")
    diodes = plan.get("diodes", [])
    if not isinstance(diodes, list):
        raise CensusError("the terminal plan's diodes are not a list")
    size = _nm(table["licon.1"], "licon.1")
    if size % 2:
        raise CensusError(f"licon.1 of {table['licon.1']} um has no centre on the 1 nm grid")
    half = size // 2

    found = set()
    for term in terminals:
        where = f"terminal {term.get('device')}.{term.get('terminal')}" if isinstance(term, dict) else "terminal"
        found |= _positions(term, half, where)
    for diode in diodes:
        found |= _positions(diode, half, f"diode on {diode.get('net') if isinstance(diode, dict) else '?'}")
    for net, wiring in nets.items():
        if not isinstance(wiring, dict):
            raise CensusError(f"net {net}: its wiring is not a mapping")
        for layer in ("mcon", "via"):
            shapes = wiring.get(layer, [])
            if not isinstance(shapes, list):
                raise CensusError(f"net {net}: its {layer} shapes are not a list")
            found |= {(layer, _rect(shape, f"net {net} {layer}")) for shape in shapes}
    return found


# ----------------------------------------------------------------------------
# Drawn cuts
# ----------------------------------------------------------------------------
def drawn(gds, cell, table=None):
    """Counter of (layer, rect in nm) of every cut polygon of the cell."""
    table = table or rules.load()
    path = Path(gds)
    if not path.is_file():
        raise CensusError(f"{path}: no such GDS")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise CensusError(f"{path}: unreadable GDS ({error})") from None
    found = [c for c in library.cells if c.name == cell]
    if len(found) != 1:
        raise CensusError(f"{path}: {len(found)} cells named {cell}")

    counts = Counter()
    for layer in LAYERS:
        number, datatype = table.layer(layer)
        for polygon in found[0].get_polygons(layer=number, datatype=datatype):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            where = f"{path.name} {layer} polygon at ({x0:.3f}, {y0:.3f})"
            if len(polygon.points) != 4 or abs(polygon.area() - (x1 - x0) * (y1 - y0)) > 1e-9:
                raise CensusError(f"{where}: not a rectangle")
            counts[(layer, _rect([x0, y0, x1, y1], where))] += 1
    return counts


# ----------------------------------------------------------------------------
# Census
# ----------------------------------------------------------------------------
def census(plan, gds, cell, table=None):
    """Every planned cut missing from the GDS, and every drawn cut the plan
    lacks or that is drawn twice, sorted."""
    table = table or rules.load()
    wanted = planned(plan, table)
    counts = drawn(gds, cell, table)
    for layer in sorted({layer for layer, _ in wanted}):
        if not any(drawn_layer == layer for drawn_layer, _ in counts):
            listed = sum(1 for kind, _ in wanted if kind == layer)
            raise CensusError(f"{Path(gds).name}: no {layer} shape, where the plan lists {listed} cuts")

    misses = [Miss("missing", layer, rect) for layer, rect in wanted if counts[(layer, rect)] == 0]
    for (layer, rect), count in counts.items():
        if (layer, rect) not in wanted:
            misses += [Miss("extra", layer, rect)] * count
        elif count > 1:
            misses += [Miss("doubled", layer, rect)] * (count - 1)
    return sorted(misses, key=lambda m: (m.layer, m.rect, m.kind))
