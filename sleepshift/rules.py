# ----------------------------------------------------------------------------
# rules.py  loader of the design-rule table and the row template
# ----------------------------------------------------------------------------
"""Design rules, layers and the row template, read from rules/*.toml."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Bounds on any value of the table
# ----------------------------------------------------------------------------
LARGEST_UM = 10.0
LARGEST_LAYER = 255

# ----------------------------------------------------------------------------
# Rules that the drawing reads, each of which the table must hold
# ----------------------------------------------------------------------------
DRAWN = (
    "nwell.1", "difftap.1", "difftap.3", "poly.1a", "poly.2", "poly.4", "poly.8",
    "licon.1", "licon.2", "licon.5a", "licon.5c", "licon.8", "licon.8a", "licon.9", "licon.11", "licon.14",
    "licon.15", "npc.2", "npc.4", "psd.1", "psd.2", "psd.5a", "li.1", "li.3", "li.5", "li.6", "ct.1",
    "m1.1", "m1.2", "m1.4", "m1.5", "via.1a", "via.4a", "via.5a", "m2.1", "m2.4", "m2.5",
)
FLOORS = ("width_floor", "length_floor")


class RuleError(ValueError):
    """A rule table or template that cannot be used."""


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RuleError(f"{where}: value {value!r} is not a number")
    if not math.isfinite(value):
        raise RuleError(f"{where}: value {value!r} is not finite")
    return float(value)


def _on_grid(value, grid, where):
    steps = value / grid
    if abs(steps - round(steps)) > 1e-6:
        raise RuleError(f"{where}: value {value} is off the {grid} um grid")


def _reason(text, where):
    if not isinstance(text, str) or not text.strip():
        raise RuleError(f"{where} is missing or empty")


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{path}: {error}") from error


# ----------------------------------------------------------------------------
# Rule table
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Rule:
    name:   str
    value:  float
    layers: tuple
    about:  str


class Rules:
    """The rule table: layers, rules and device floors."""

    def __init__(self, data, source="rules"):
        self.source = source
        self.grid = self._grid(data)
        self.layers = self._layers(data)
        self.rules = self._rules(data)
        self.devices = self._devices(data)

    def _grid(self, data):
        if "grid" not in data:
            raise RuleError(f"{self.source}: no grid")
        grid = _number(data["grid"], f"{self.source}: grid")
        if not 0 < grid <= 0.01:
            raise RuleError(f"{self.source}: grid {grid} is outside (0, 0.01] um")
        return grid

    def _layers(self, data):
        layers = {}
        for name, pair in data.get("layers", {}).items():
            where = f"{self.source}: layer {name}"
            if not isinstance(pair, list) or len(pair) != 2:
                raise RuleError(f"{where}: needs [layer, datatype]")
            numbers = []
            for item in pair:
                if isinstance(item, bool) or not isinstance(item, int):
                    raise RuleError(f"{where}: {item!r} is not an integer")
                if not 0 <= item <= LARGEST_LAYER:
                    raise RuleError(f"{where}: {item} is outside 0..{LARGEST_LAYER}")
                numbers.append(item)
            layers[name] = tuple(numbers)
        if not layers:
            raise RuleError(f"{self.source}: no layers")
        return layers

    def _rules(self, data):
        rules = {}
        for name, entry in data.get("rules", {}).items():
            where = f"{self.source}: rule {name}"
            if not isinstance(entry, dict) or "value" not in entry:
                raise RuleError(f"{where}: has no value")
            value = _number(entry["value"], where)
            if not 0 < value <= LARGEST_UM:
                raise RuleError(f"{where}: value {value} is outside (0, {LARGEST_UM}]")
            if entry.get("unit", "um") == "um":
                _on_grid(value, self.grid, where)
            elif entry["unit"] != "um2":
                raise RuleError(f"{where}: unknown unit {entry['unit']}")
            layers = entry.get("layers", [])
            if not layers:
                raise RuleError(f"{where}: names no layer")
            for layer in layers:
                if layer not in self.layers:
                    raise RuleError(f"{where}: unknown layer {layer}")
            rules[name] = Rule(name, value, tuple(layers), entry.get("about", ""))
        for name in DRAWN:
            if name not in rules:
                raise RuleError(f"{self.source}: rule {name} is missing, and the drawing reads it")
        return rules

    def _devices(self, data):
        devices = data.get("devices")
        if not isinstance(devices, dict):
            raise RuleError(f"{self.source}: no [devices] floors")
        for key in FLOORS:
            if key not in devices:
                raise RuleError(f"{self.source}: devices.{key} is missing")
            value = _number(devices[key], f"{self.source}: devices.{key}")
            if not 0 < value <= LARGEST_UM:
                raise RuleError(f"{self.source}: devices.{key} {value} is outside (0, {LARGEST_UM}]")
        _reason(devices.get("floor_reason"), f"{self.source}: devices.floor_reason")
        for window in devices.get("forbidden", []):
            if not isinstance(window.get("model"), str) or not window["model"]:
                raise RuleError(f"{self.source}: forbidden window names no model")
            _reason(window.get("reason"), f"{self.source}: forbidden window of {window['model']}: reason")
            for key in ("w", "l"):
                span = window.get(key)
                if not isinstance(span, list) or len(span) != 2:
                    raise RuleError(f"{self.source}: forbidden window needs {key} = [low, high]")
                for item in span:
                    _number(item, f"{self.source}: forbidden window {key}")
        return devices

    def __getitem__(self, name):
        if name not in self.rules:
            raise RuleError(f"{self.source}: rule {name} is missing")
        return self.rules[name].value

    def layer(self, name):
        if name not in self.layers:
            raise RuleError(f"{self.source}: unknown layer {name}")
        return self.layers[name]

    def snap(self, value):
        return round(value / self.grid) * self.grid

    def up(self, value):
        return math.ceil(value / self.grid - 1e-6) * self.grid

    def check_device(self, model, w, l, name="device"):
        """Refuse a size under the floors or inside a forbidden window."""
        floors = self.devices
        for size, value, key in (("W", w, "width_floor"), ("L", l, "length_floor")):
            if value < floors[key] - 1e-9:
                raise RuleError(f"{name}: {size} {value:g} um is under the floor devices.{key} = "
                                f"{floors[key]:g} um of {self.source} ({floors['floor_reason']})")
        for window in floors.get("forbidden", []):
            if window["model"] != model:
                continue
            if window["w"][0] <= w <= window["w"][1] and window["l"][0] <= l <= window["l"][1]:
                raise RuleError(f"{name}: {model} {w}/{l} lies in a forbidden window ({window['reason']})")


def load(path=None):
    path = Path(path) if path else ROOT / "rules" / "sky130.toml"
    return Rules(_read(path), str(path))


# ----------------------------------------------------------------------------
# Template
# ----------------------------------------------------------------------------
class Template:
    """The row template: sites, rails, wells, implants and tracks."""

    REQUIRED = {
        "site":    ("name", "width", "height"),
        "rails":   ("met1_width", "li1_width", "mcon_pitch", "mcon_offset"),
        "nwell":   ("overhang", "bottom", "top"),
        "nsdm":    ("bottom", "top"),
        "psdm":    ("bottom", "top"),
        "hvtp":    ("bottom", "top"),
        "npc":     ("bottom", "top"),
        "tracks":  ("li1_x_pitch", "li1_x_offset", "li1_y_pitch", "li1_y_offset",
                    "met2_x_pitch", "met2_x_offset"),
        "devices": ("ndiff_bottom", "pdiff_top"),
    }

    def __init__(self, data, rules, source="template"):
        self.source = source
        self.rules = rules
        self.data = {}
        for section, keys in self.REQUIRED.items():
            if section not in data:
                raise RuleError(f"{source}: section [{section}] is missing")
            values = {}
            for key in keys:
                where = f"{source}: {section}.{key}"
                if key not in data[section]:
                    raise RuleError(f"{where} is missing")
                raw = data[section][key]
                values[key] = raw if key == "name" else _number(raw, where)
                if key != "name":
                    _on_grid(values[key], rules.grid, where)
            self.data[section] = values
        self.double = data.get("double_site", {})

    def __getitem__(self, section):
        return self.data[section]


def load_template(rules, path=None):
    path = Path(path) if path else ROOT / "rules" / "template.toml"
    return Template(_read(path), rules, str(path))
