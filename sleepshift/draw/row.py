# ----------------------------------------------------------------------------
# row.py  single-height row cell: template, devices and wiring
# ----------------------------------------------------------------------------
"""Places the devices of a schematic in one nfet row and one pfet row.

Each column holds one gate, shared by the nfet below and the pfet above.
Each slot is the diffusion between two columns, or at a row end, and names
the net of its source or drain; a pair of nets marks a break in the
diffusion, with one contact on each side.
"""

import math
from dataclasses import dataclass, field

from sleepshift.draw.canvas import Canvas, DrawError

RAILS = {"n": "VGND", "p": "VPWR"}


@dataclass
class Column:
    gate:   str
    n:      str
    p:      str
    p_gate: str = None

    @property
    def split(self):
        return self.p_gate is not None

    def gate_of(self, row):
        return self.p_gate if row == "p" and self.split else self.gate


@dataclass
class Contact:
    row:     str
    slot:    int
    net:     str
    x:       float
    columns: int = 1
    cuts:    list = field(default_factory=list)
    strip:   object = None
    devices: tuple = ()


class RowCell:
    """One single-height cell drawn from a schematic and a placement."""

    def __init__(self, subckt, rules, template, columns, slots, spread=None, min_sites=0, budget=None,
                 min_gate_x0=None):
        self.subckt = subckt
        self.rules = rules
        self.template = template
        self.columns = columns
        self.slots = slots
        self.canvas = Canvas(subckt.name, rules)
        self.devices = {dev.name: dev for dev in subckt.devices}
        self.min_sites = min_sites
        self.spread = spread or {}
        self.budget = budget
        self.min_gate_x0 = min_gate_x0 or {}
        self.site = template["site"]["name"]
        self.poly_cuts = {}
        self.half_cuts = {}
        self.diode_cuts = []
        self._check_placement()
        self._derive()
        self._choose_columns()
        self._place()

    # ------------------------------------------------------------------------
    # Placement against the schematic
    # ------------------------------------------------------------------------
    def _check_placement(self):
        used = []
        for index, column in enumerate(self.columns):
            if column.split and (column.n is None or column.p is None):
                raise DrawError(f"{self.subckt.name}: split column {index} needs an nfet and a pfet")
            if column.split and column.p_gate == column.gate:
                raise DrawError(f"{self.subckt.name}: split column {index} has {column.gate} on both halves")
        for row in ("n", "p"):
            if len(self.slots[row]) != len(self.columns) + 1:
                raise DrawError(f"{self.subckt.name}: {row} row needs {len(self.columns) + 1} slots")
            for slot in range(len(self.columns) + 1):
                kind, entry = self.slot_kind(row, slot), self.slots[row][slot]
                if kind == "none" and entry is not None:
                    raise DrawError(f"{self.subckt.name}: {row} slot {slot} touches no device but names {entry}")
                if kind != "none" and entry is None:
                    raise DrawError(f"{self.subckt.name}: {row} slot {slot} touches a device but names no net")
                if kind != "inner" and isinstance(entry, tuple):
                    raise DrawError(f"{self.subckt.name}: {row} slot {slot} breaks the diffusion at its end")
            for index, column in enumerate(self.columns):
                name = getattr(column, row)
                if name is None:
                    continue
                if name not in self.devices:
                    raise DrawError(f"{self.subckt.name}: column {index} names no device {name}")
                dev = self.devices[name]
                if dev.kind != row:
                    raise DrawError(f"{self.subckt.name}: {name} is not a {row}fet")
                if dev.gate != column.gate_of(row):
                    raise DrawError(f"{self.subckt.name}: {name} has gate {dev.gate}, "
                                    f"column says {column.gate_of(row)}")
                left = self._side(row, index, "right")
                right = self._side(row, index + 1, "left")
                if {left, right} != {dev.drain, dev.source}:
                    raise DrawError(f"{self.subckt.name}: {name} joins {dev.drain} and {dev.source}, "
                                    f"its slots hold {left} and {right}")
                self.rules.check_device(dev.model, dev.w, dev.l, f"{self.subckt.name} {name}")
                used.append(name)
        for index, column in enumerate(self.columns):
            if column.n is None and column.p is None:
                raise DrawError(f"{self.subckt.name}: column {index} holds no device")
        missing = set(self.devices) - set(used)
        if missing:
            raise DrawError(f"{self.subckt.name}: devices not placed: {sorted(missing)}")

    def has(self, row, column):
        return 0 <= column < len(self.columns) and getattr(self.columns[column], row) is not None

    def slot_kind(self, row, slot):
        """inner (between two gates), left or right end of a diffusion, or none."""
        left, right = self.has(row, slot - 1), self.has(row, slot)
        if left and right:
            return "inner"
        if right:
            return "left_end"
        if left:
            return "right_end"
        return "none"

    def _side(self, row, slot, side):
        """Net of a slot as seen from the column on its left or right."""
        entry = self.slots[row][slot]
        if isinstance(entry, tuple):
            return entry[0] if side == "left" else entry[1]
        return entry

    def device(self, row, column):
        return self.devices[getattr(self.columns[column], row)]

    # ------------------------------------------------------------------------
    # Derived dimensions
    # ------------------------------------------------------------------------
    def _derive(self):
        r, t = self.rules, self.template
        self.cut = r["licon.1"]
        self.cut_pitch = r["licon.1"] + r["licon.2"]
        self.strip_w = r["licon.1"] + 2 * r["li.5"]
        self.pad_pitch = self.strip_w + r["li.3"]
        self.diff_edge = r["difftap.3"] / 2
        self.height = t["site"]["height"]
        self.rail_li = t["rails"]["li1_width"] / 2
        self.li_floor = self.rail_li + r["li.3"]
        self.li_ceiling = self.height - self.rail_li - r["li.3"]
        self.ndiff_bottom = t["devices"]["ndiff_bottom"]
        self.pdiff_top = t["devices"]["pdiff_top"]
        self.pc_y = r.snap((t["npc"]["bottom"] + t["npc"]["top"]) / 2)
        # the p half of a split column takes its poly contact one poly
        # space above the n half's pad
        self.pad_height = self.cut + 2 * r["licon.8a"]
        self.split_pc_y = r.up(self.pc_y + self.pad_height + r["poly.2"])
        self.met1_floor = t["rails"]["met1_width"] / 2 + r["m1.2"]
        self.met1_ceiling = self.height - self.met1_floor

    def _width(self, row, column):
        return self.device(row, column).w

    def _slot_height(self, row, slot):
        widths = [self._width(row, c) for c in (slot - 1, slot) if self.has(row, c)]
        return max(widths)

    def _column_length(self, column):
        return max(getattr(self.devices.get(getattr(self.columns[column], row) or "", None), "l", 0.0)
                   for row in ("n", "p"))

    def _gate_gap(self, row, slot, side):
        """Space from a gate edge to the contact of the slot on that side.

        Contacts on both sides of a gate keep their li1 strips one li1
        space apart; a gate whose diffusion is narrower than the slot's
        also keeps the slot's wider part one poly.4 space from its poly.
        """
        r = self.rules
        column = slot - 1 if side == "left" else slot
        length = self._column_length(column)
        gap = max(r["licon.11"], (self.pad_pitch - self.cut - length) / 2)
        stepped = not isinstance(self.slots[row][slot], tuple)
        if stepped and self._slot_height(row, slot) > self._width(row, column) + 1e-9:
            gap = max(gap, r["poly.4"] + r["licon.5a"])
        return r.up(gap)

    # ------------------------------------------------------------------------
    # Cut columns of each contact, from the contact budget
    # ------------------------------------------------------------------------
    def _sides(self, row, slot):
        """(side index, net, devices) of each contact of a slot."""
        entry = self.slots[row][slot]
        if entry is None:
            return []
        left = [self.device(row, slot - 1).name] if self.has(row, slot - 1) else []
        right = [self.device(row, slot).name] if self.has(row, slot) else []
        if isinstance(entry, tuple):
            return [(0, entry[0], tuple(left)), (1, entry[1], tuple(right))]
        return [(0, entry, tuple(left + right))]

    def _choose_columns(self):
        """One column of cuts per contact, or two where one misses the budget.

        budget.allowed(device) is the most resistance the contacts of one of
        its sources or drains may add; budget.cut_ohms(row) is one cut's.
        """
        self.column_count = {}
        for row in ("n", "p"):
            for slot in range(len(self.columns) + 1):
                for side, net, devices in self._sides(row, slot):
                    height = self._side_height(row, slot, side)
                    cuts = self._cut_count(height)
                    columns = 1
                    if self.budget is not None:
                        per_cut = self.budget.cut_ohms(row)
                        allowed = min(self.budget.allowed(name) for name in devices)
                        columns = 0
                        for trial in (1, 2):
                            if per_cut / (cuts * trial) <= allowed + 1e-9:
                                columns = trial
                                break
                        if columns == 0:
                            worst = min(devices, key=self.budget.allowed)
                            raise DrawError(f"{self.subckt.name}: {worst} {net} contact misses its budget: "
                                            f"{per_cut / (cuts * 2):.1f} ohm with two columns of {cuts} cuts "
                                            f"against {allowed:.1f} ohm")
                    self.column_count[(row, slot, side)] = columns

    def _side_height(self, row, slot, side):
        if isinstance(self.slots[row][slot], tuple):
            return self._width(row, slot - 1 if side == 0 else slot)
        return self._slot_height(row, slot)

    def _cut_count(self, height):
        r = self.rules
        count = int(math.floor((height - 2 * r["licon.5a"] - self.cut) / self.cut_pitch + 1e-6)) + 1
        if count < 1:
            raise DrawError(f"{self.subckt.name}: diffusion of {height} um holds no cut")
        return count

    def _cw(self, row, slot, side=0):
        """Width of a contact's cut array along the row."""
        return self.cut + (self.column_count[(row, slot, side)] - 1) * self.cut_pitch

    # ------------------------------------------------------------------------
    # Column and contact positions
    # ------------------------------------------------------------------------
    def _place(self):
        r = self.rules
        count = len(self.columns)
        self.gate_x0 = []
        self.lengths = []
        for index in range(count):
            length = self._column_length(index)
            self.lengths.append(length)
            need = self.min_gate_x0.get(index, 0.0)
            for row in ("n", "p"):
                if self.has(row, index):
                    need = max(need, self._left_of_gate(row, index))
            if index > 0:
                # neighbouring gates, and their poly contact pads in the band,
                # keep one poly space
                before = self.gate_x0[index - 1] + self.lengths[index - 1] / 2
                pad = self.cut / 2 + r["licon.8"]
                reach = max(self.lengths[index - 1] / 2, pad) + r["poly.2"] + max(length / 2, pad)
                need = max(need, before + self.pad_pitch - length / 2, before + reach - length / 2)
            need += self.spread.get(index, 0.0)
            self.gate_x0.append(r.up(need))
        self.gate_c = [x + length / 2 for x, length in zip(self.gate_x0, self.lengths)]
        right = 0.0
        for row in ("n", "p"):
            if any(self.has(row, c) for c in range(count)):
                right = max(right, self._right_end(row))
        pitch = self.template["site"]["width"]
        sites = max(self.min_sites, math.ceil((right + self.diff_edge) / pitch - 1e-6))
        self.width = round(sites * pitch, 4)
        self.contacts = {"n": [], "p": []}
        for row in ("n", "p"):
            for slot in range(count + 1):
                self.contacts[row].extend(self._slot_contacts(row, slot))

    def _island_end(self, row, column):
        """x where the diffusion ends right of a column's gate, at an island's end."""
        edge = self.gate_x0[column] + self.lengths[column]
        slot = column + 1
        return edge + self._gate_gap(row, slot, "left") + self._cw(row, slot) + self.rules["licon.5a"]

    def _left_of_gate(self, row, index):
        """Least x of a gate's left edge from what lies to its left in a row."""
        r = self.rules
        gap_right = self._gate_gap(row, index, "right")
        if self.slot_kind(row, index) == "left_end":
            before = [c for c in range(index) if self.has(row, c)]
            start = self._island_end(row, before[-1]) + r["difftap.3"] if before else self.diff_edge
            return start + r["licon.5a"] + self._cw(row, index) + gap_right
        gap_left = self._gate_gap(row, index, "left")
        prev_edge = self.gate_x0[index - 1] + self.lengths[index - 1]
        if isinstance(self.slots[row][index], tuple):
            left, right = self._cw(row, index, 0), self._cw(row, index, 1)
            span = gap_left + left + right + 2 * r["licon.5a"] + r["difftap.3"] + gap_right
            strips = (left + right) / 2 + 2 * r["li.5"] + r["li.3"]
            span = max(span, gap_left + left / 2 + strips + right / 2 + gap_right)
        else:
            span = gap_left + self._cw(row, index) + gap_right
        return prev_edge + span

    def _right_end(self, row):
        last = max(c for c in range(len(self.columns)) if self.has(row, c))
        return self._island_end(row, last)

    def _slot_contacts(self, row, slot):
        r = self.rules
        count = len(self.columns)
        entry = self.slots[row][slot]
        left_edge = self.gate_x0[slot - 1] + self.lengths[slot - 1] if self.has(row, slot - 1) else None
        right_edge = self.gate_x0[slot] if self.has(row, slot) else None
        kind = self.slot_kind(row, slot)
        if kind == "none":
            return []
        if kind == "left_end":
            xs = [(right_edge - self._gate_gap(row, slot, "right") - self._cw(row, slot) / 2, entry)]
        elif kind == "right_end":
            xs = [(left_edge + self._gate_gap(row, slot, "left") + self._cw(row, slot) / 2, entry)]
        elif isinstance(entry, tuple):
            xs = [(left_edge + self._gate_gap(row, slot, "left") + self._cw(row, slot, 0) / 2, entry[0]),
                  (right_edge - self._gate_gap(row, slot, "right") - self._cw(row, slot, 1) / 2, entry[1])]
        else:
            low = left_edge + self._gate_gap(row, slot, "left") + self._cw(row, slot) / 2
            high = right_edge - self._gate_gap(row, slot, "right") - self._cw(row, slot) / 2
            xs = [(r.snap((low + high) / 2), entry)]
        sides = self._sides(row, slot)
        return [Contact(row, slot, net, r.snap(x), self.column_count[(row, slot, side)], devices=devices)
                for (x, net), (side, _, devices) in zip(xs, sides)]

    def contact(self, row, slot, net=None):
        found = [c for c in self.contacts[row] if c.slot == slot and (net is None or c.net == net)]
        if len(found) != 1:
            raise DrawError(f"{self.subckt.name}: {row} slot {slot} has {len(found)} contacts of {net}")
        return found[0]

    # ------------------------------------------------------------------------
    # Drawing: template
    # ------------------------------------------------------------------------
    def draw_frame(self):
        c, t, w, h = self.canvas, self.template, self.width, self.height
        c.rect("prboundary", 0, 0, w, h)
        c.rect("areaid_sc", 0, 0, w, h)
        well = t["nwell"]
        c.rect("nwell", -well["overhang"], well["bottom"], w + well["overhang"], well["top"], "VPB")
        notches, raises = self._split_implants()
        for layer in ("nsdm", "psdm", "hvtp", "npc"):
            if layer == "psdm" and notches:
                self._draw_notched(layer, notches)
                continue
            c.rect(layer, 0, t[layer]["bottom"], w, t[layer]["top"])
        for x0, x1, top in raises:
            c.rect("npc", x0, t["npc"]["bottom"], x1, top)
        self.notches, self.raises = notches, raises
        rails = t["rails"]
        for net, y in (("VGND", 0.0), ("VPWR", h)):
            half = rails["met1_width"] / 2
            metal = c.rect("met1", 0, y - half, w, y + half, net)
            c.rect("li1", 0, y - self.rail_li, w, y + self.rail_li, net)
            x = rails["mcon_offset"]
            while x + self.cut / 2 <= w - rails["mcon_offset"] + self.cut / 2 + 1e-9:
                c.rect("mcon", x - self.cut / 2, y - self.cut / 2, x + self.cut / 2, y + self.cut / 2, net)
                x += rails["mcon_pitch"]
            c.pin(net, "met1", metal)
        x0 = rails["mcon_offset"] - self.cut / 2
        c.rect("nwell_pin", x0, h - self.rail_li, x0 + self.cut, h + self.rail_li, "VPB")
        c.label("nwell_label", "VPB", rails["mcon_offset"], h)
        c.rect("pwell_pin", x0, -self.rail_li, x0 + self.cut, self.rail_li, "VNB")
        c.label("pwell_label", "VNB", rails["mcon_offset"], 0)
        c.pins.append(("VPB", "nwell", None))
        c.pins.append(("VNB", "pwell", None))

    # ------------------------------------------------------------------------
    # Drawing: implants around the upper poly contacts of split columns
    # ------------------------------------------------------------------------
    def _split_implants(self):
        """psdm notches and npc raises (x0, x1, y) over each split column.

        The upper poly contact sits above the psdm edge of the row, so the
        psdm steps up over it by licon.9 and the npc steps up to enclose it.
        Spans closer than a width or spacing rule are merged.
        """
        r = self.rules
        half = self.cut / 2
        top = self.split_pc_y + half
        notches, raises = [], []
        for index, column in enumerate(self.columns):
            if not column.split:
                continue
            x = self.gate_c[index]
            reach = max(half + r["licon.9"], r["psd.2"] / 2)
            notches.append((x - reach, x + reach, r.up(top + r["licon.9"])))
            raises.append((x - half - r["licon.15"], x + half + r["licon.15"], r.up(top + r["licon.15"])))
        notches = self._merge(notches, r["psd.1"])
        raises = self._merge(raises, r["npc.2"])
        for x0, x1, _ in notches:
            if x0 < r["psd.1"] - 1e-9 or x1 > self.width - r["psd.1"] + 1e-9:
                raise DrawError(f"{self.subckt.name}: psdm notch at x {x0:.3f} to {x1:.3f} um leaves "
                                f"a sliver under psd.1 at the cell edge")
        return notches, raises

    @staticmethod
    def _merge(spans, gap):
        merged = []
        for x0, x1, y in sorted(spans):
            if merged and x0 - merged[-1][1] < gap - 1e-9:
                last = merged.pop()
                x0, x1, y = last[0], max(last[1], x1), max(last[2], y)
            merged.append((x0, x1, y))
        return merged

    def _draw_notched(self, layer, notches):
        c, t = self.canvas, self.template
        bottom, top = t[layer]["bottom"], t[layer]["top"]
        x = 0.0
        for x0, x1, y in notches:
            c.rect(layer, x, bottom, x0, top)
            c.rect(layer, x0, y, x1, top)
            x = x1
        c.rect(layer, x, bottom, self.width, top)

    def _check_split_implants(self):
        """Diffusion keeps psd.5a inside a psdm notch and npc.4 from an npc raise."""
        r = self.rules
        upper = [s for s in self.canvas.on("diff") if s.y0 > self.template["nwell"]["bottom"]]
        for spans, margin, what in ((self.notches, r["psd.5a"], "psdm notch"),
                                    (self.raises, r["npc.4"], "npc raise")):
            for x0, x1, y in spans:
                for shape in upper:
                    if shape.x1 > x0 - margin + 1e-9 and shape.x0 < x1 + margin - 1e-9 \
                            and shape.y0 < y + margin - 1e-9:
                        raise DrawError(f"{self.subckt.name}: pfet diffusion at x {shape.x0:.3f} um comes "
                                        f"within {margin} um of the {what} over a split column")

    # ------------------------------------------------------------------------
    # Drawing: diffusion, gates and source/drain contacts
    # ------------------------------------------------------------------------
    def _row_span(self, row, height):
        if row == "n":
            return self.ndiff_bottom, self.ndiff_bottom + height
        return self.pdiff_top - height, self.pdiff_top

    def draw_devices(self):
        for row in ("n", "p"):
            self._draw_diffusion(row)
            for contact in self.contacts[row]:
                self._draw_contact(contact)
        self._draw_poly()
        if any(column.split for column in self.columns):
            self._check_split_implants()

    def _draw_diffusion(self, row):
        r, c = self.rules, self.canvas
        count = len(self.columns)
        for index in range(count):
            if not self.has(row, index):
                continue
            y0, y1 = self._row_span(row, self._width(row, index))
            c.rect("diff", self.gate_x0[index], y0, self.gate_x0[index] + self.lengths[index], y1)
        for slot in range(count + 1):
            contacts = [k for k in self.contacts[row] if k.slot == slot]
            if not contacts:
                continue
            height = self._slot_height(row, slot)
            has_left, has_right = self.has(row, slot - 1), self.has(row, slot)
            left = self.gate_x0[slot - 1] + self.lengths[slot - 1] if has_left else None
            right = self.gate_x0[slot] if has_right else None
            outer_left = contacts[0].x - self._cw(row, slot, 0) / 2 - r["licon.5a"]
            outer_right = contacts[-1].x + self._cw(row, slot, len(contacts) - 1) / 2 + r["licon.5a"]
            if len(contacts) == 2:
                y0, y1 = self._row_span(row, self._width(row, slot - 1))
                c.rect("diff", left, y0, contacts[0].x + self._cw(row, slot, 0) / 2 + r["licon.5a"], y1)
                y0, y1 = self._row_span(row, self._width(row, slot))
                c.rect("diff", contacts[1].x - self._cw(row, slot, 1) / 2 - r["licon.5a"], y0, right, y1)
                continue
            x0 = left if left is not None else outer_left
            x1 = right if right is not None else outer_right
            low = min(self._width(row, col) for col in (slot - 1, slot) if self.has(row, col))
            y0, y1 = self._row_span(row, low)
            c.rect("diff", x0, y0, x1, y1)
            if height > low + 1e-9:
                tall_x0 = x0 if not has_left or self._width(row, slot - 1) >= height else x0 + r["poly.4"]
                tall_x1 = x1 if not has_right or self._width(row, slot) >= height else x1 - r["poly.4"]
                y0, y1 = self._row_span(row, height)
                c.rect("diff", tall_x0, y0, tall_x1, y1)

    def _cut_rows(self, row, net, height):
        """y of each cut of a contact column, kept clear of the rails' li1."""
        r = self.rules
        count = self._cut_count(height)
        span = count * self.cut + (count - 1) * r["licon.2"]
        y0, y1 = self._row_span(row, height)
        bottom = (y0 + y1 - span) / 2
        if row == "n" and net != RAILS["n"]:
            bottom = max(bottom, self.li_floor)
        if row == "p" and net != RAILS["p"]:
            bottom = min(bottom, self.li_ceiling - span)
        bottom = r.snap(bottom)
        if bottom < y0 + r["licon.5a"] - 1e-9 or bottom + span > y1 - r["licon.5a"] + 1e-9:
            raise DrawError(f"{self.subckt.name}: cuts of {net} do not fit the {row} diffusion")
        return [bottom + k * self.cut_pitch for k in range(count)]

    def _contact_height(self, contact):
        entry = self.slots[contact.row][contact.slot]
        if isinstance(entry, tuple):
            column = contact.slot - 1 if contact.net == entry[0] else contact.slot
            return self._width(contact.row, column)
        return self._slot_height(contact.row, contact.slot)

    def _draw_contact(self, contact):
        c = self.canvas
        height = self._contact_height(contact)
        rows = self._cut_rows(contact.row, contact.net, height)
        width = self.cut + (contact.columns - 1) * self.cut_pitch
        for k in range(contact.columns):
            x0 = contact.x - width / 2 + k * self.cut_pitch
            for y in rows:
                c.rect("licon1", x0, y, x0 + self.cut, y + self.cut, contact.net)
                contact.cuts.append((round(x0 + self.cut / 2, 4), round(y + self.cut / 2, 4)))
        y0, y1 = rows[0], rows[-1] + self.cut
        strip_w = width + 2 * self.rules["li.5"]
        if y1 - y0 < self.rules["li.6"] / strip_w:
            grow = (self.rules["li.6"] / strip_w - (y1 - y0)) / 2 + self.rules.grid
            y0, y1 = y0 - grow, y1 + grow
        if contact.net == RAILS[contact.row]:
            if contact.row == "n":
                y0 = 0.0
            else:
                y1 = self.height
        contact.strip = c.rect("li1", contact.x - strip_w / 2, y0, contact.x + strip_w / 2, y1, contact.net)

    def _draw_poly(self):
        r, c = self.rules, self.canvas
        for index, column in enumerate(self.columns):
            cx = self.gate_c[index]
            if column.split:
                self._draw_split(index, column)
                continue
            if self.has("n", index):
                n_dev = self.device("n", index)
                c.rect("poly", cx - n_dev.l / 2, self.ndiff_bottom - r["poly.8"], cx + n_dev.l / 2, self.pc_y,
                       column.gate)
                if self.ndiff_bottom + n_dev.w + r["licon.14"] > self.pc_y - self.cut / 2 + 1e-9:
                    raise DrawError(f"{self.subckt.name}: {n_dev.name} leaves no room for a poly contact")
            if self.has("p", index):
                p_dev = self.device("p", index)
                c.rect("poly", cx - p_dev.l / 2, self.pc_y, cx + p_dev.l / 2, self.pdiff_top + r["poly.8"],
                       column.gate)
                if self.pdiff_top - p_dev.w - r["licon.9"] - r["psd.5a"] < self.pc_y + self.cut / 2 - 1e-9:
                    raise DrawError(f"{self.subckt.name}: {p_dev.name} leaves no room for a poly contact")

    def _draw_split(self, index, column):
        """Two gates on one column, the poly cut between their contacts."""
        r, c = self.rules, self.canvas
        cx = self.gate_c[index]
        n_dev, p_dev = self.device("n", index), self.device("p", index)
        c.rect("poly", cx - n_dev.l / 2, self.ndiff_bottom - r["poly.8"], cx + n_dev.l / 2, self.pc_y, column.gate)
        c.rect("poly", cx - p_dev.l / 2, self.split_pc_y, cx + p_dev.l / 2, self.pdiff_top + r["poly.8"],
               column.p_gate)
        if self.ndiff_bottom + n_dev.w + r["licon.14"] > self.pc_y - self.cut / 2 + 1e-9:
            raise DrawError(f"{self.subckt.name}: {n_dev.name} leaves no room for a poly contact")
        top = self.split_pc_y + self.cut / 2
        floor = self.pdiff_top - p_dev.w
        need = max(r["licon.14"], r["licon.9"] + r["psd.5a"], r["licon.15"] + r["npc.4"])
        if top + need > floor + 1e-9:
            raise DrawError(f"{self.subckt.name}: {p_dev.name} leaves no room for the upper poly contact "
                            f"of a split column")

    def gate_cuts(self, column, row):
        """Poly cuts that reach the gate of a column's device in a row."""
        if self.columns[column].split:
            return self.half_cuts.get((column, row), [])
        return self.poly_cuts.get(column, [])

    # ------------------------------------------------------------------------
    # Wiring primitives
    # ------------------------------------------------------------------------
    def poly_contact(self, column, x=None, across=True, row=None):
        """Poly contact on a column's gate; returns its li1 pad.

        A split column takes the row of the half; the upper half's contact
        stays on the gate's centre, where the implants step round it.
        """
        r, c = self.rules, self.canvas
        split = self.columns[column].split
        if split and row not in ("n", "p"):
            raise DrawError(f"{self.subckt.name}: split column {column} needs the row of its poly contact")
        if not split and row is not None:
            raise DrawError(f"{self.subckt.name}: column {column} is not split, its poly contact takes no row")
        if split and row == "p" and x is not None and abs(x - self.gate_c[column]) > 1e-9:
            raise DrawError(f"{self.subckt.name}: the upper poly contact of split column {column} "
                            f"stays on the gate's centre")
        net = self.columns[column].gate_of(row)
        x = self.gate_c[column] if x is None else x
        y = self.split_pc_y if row == "p" else self.pc_y
        half = self.cut / 2
        c.rect("licon1", x - half, y - half, x + half, y + half, net)
        if split:
            self.half_cuts.setdefault((column, row), []).append((round(x, 4), round(y, 4)))
        else:
            self.poly_cuts.setdefault(column, []).append((round(x, 4), round(y, 4)))
        c.rect("poly", x - half - r["licon.8"], y - half - r["licon.8a"],
               x + half + r["licon.8"], y + half + r["licon.8a"], net)
        gate_half = self.lengths[column] / 2
        cx = self.gate_c[column]
        if abs(x - cx) > 1e-9:
            c.rect("poly", min(x, cx - gate_half), y - half - r["licon.8"],
                   max(x, cx + gate_half), y + half + r["licon.8"], net)
        if across:
            return c.rect("li1", x - half - r["li.5"], y - half, x + half + r["li.5"], y + half, net)
        return c.rect("li1", x - half, y - half - r["li.5"], x + half, y + half + r["li.5"], net)

    def mcon(self, x, y, net, across=True):
        """mcon with its met1 enclosure; the caller provides the li1 below."""
        r, c = self.rules, self.canvas
        half = self.cut / 2
        c.rect("mcon", x - half, y - half, x + half, y + half, net)
        wide, narrow = half + r["m1.5"], half + r["m1.4"]
        if across:
            return c.rect("met1", x - wide, y - narrow, x + wide, y + narrow, net)
        return c.rect("met1", x - narrow, y - wide, x + narrow, y + wide, net)

    def li(self, x0, y0, x1, y1, net):
        return self.canvas.rect("li1", x0, y0, x1, y1, net)

    def met1(self, x0, y0, x1, y1, net):
        if min(y0, y1) < self.met1_floor - 1e-9 or max(y0, y1) > self.met1_ceiling + 1e-9:
            raise DrawError(f"{self.subckt.name}: met1 of {net} comes too near a rail")
        return self.canvas.rect("met1", x0, y0, x1, y1, net)

    def via_clearance(self):
        """Least distance from a track to met1 of the cell's own wiring.

        A router's mcon on a pin carries a met1 pad as wide as the rules
        allow; the cell's wiring keeps one met1 space from the widest pad.
        """
        r = self.rules
        return self.cut / 2 + r["m1.5"] + r["m1.2"]

    def track_x(self, near):
        tracks = self.template["tracks"]
        k = round((near - tracks["li1_x_offset"]) / tracks["li1_x_pitch"])
        return round(tracks["li1_x_offset"] + k * tracks["li1_x_pitch"], 4)

    def track_y(self, near):
        tracks = self.template["tracks"]
        k = round((near - tracks["li1_y_offset"]) / tracks["li1_y_pitch"])
        return round(tracks["li1_y_offset"] + k * tracks["li1_y_pitch"], 4)
