# ----------------------------------------------------------------------------
# techfile.py  contact and sheet resistance from the Magic tech file
# ----------------------------------------------------------------------------
"""Contact and sheet resistance of each extraction style of the Magic tech file."""

import functools
import re
from dataclasses import dataclass
from pathlib import Path

from sleepshift import kit

# ----------------------------------------------------------------------------
# Forms of the fields
# ----------------------------------------------------------------------------
NUMBER         = re.compile(r"(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][+-]?[0-9]+)?\Z")
VARIANT        = re.compile(r"\(([A-Za-z0-9_]*)\)\Z")
TYPE_NAME      = re.compile(r"\*?[A-Za-z_][A-Za-z0-9_]*\Z")
GROUPED_TYPES  = re.compile(r"\(([^()]*)\)(?:/([A-Za-z0-9_]+))?\Z")
BARE_TYPES     = re.compile(r"([^()/]+)(?:/([A-Za-z0-9_]+))?\Z")

MILLIOHM_PER_OHM = 1000.0
ALIAS_DEPTH      = 16
NOT_A_NODE       = "None"


class TechError(ValueError):
    """A Magic tech file whose resistances cannot be read."""


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Sheet:
    """One `resist` line: its types field, value and corner factor."""

    text:     str
    types:    tuple
    plane:    str | None
    milliohm: float | None
    factor:   float | None
    line:     int


class Style:
    """Contact and sheet resistance of one extraction style and variant."""

    def __init__(self, name, line, layers, filename="tech file"):
        self.name          = name
        self.line          = line
        self.layers        = layers
        self.filename      = filename
        self.contacts      = {}
        self.contact_lines = {}
        self.sheet_rules   = []
        self.sheets        = {}

    @property
    def where(self):
        return f"{self.filename} style {self.name} (line {self.line})"

    def __repr__(self):
        return f"Style({self.name!r}, {len(self.contacts)} contacts, {len(self.sheets)} sheets)"

    def contact(self, name):
        """Milliohm per cut of a contact type, by any of its names."""
        if name in self.contacts:
            return self.contacts[name]

        if self.layers is not None and self.layers.knows(name):
            wanted = self.layers.canonical(name)
            for written, value in self.contacts.items():
                if self.layers.canonical(written) == wanted:
                    return value

        raise TechError(f"{self.where}: no contact resistance for {name!r}")

    def sheet(self, name):
        """Milliohm per square of a layer or type, by name."""
        return self.sheet_rule(name).milliohm

    def sheet_rule(self, name):
        """The one resist line that a layer or type name selects.

        A name written in the types field of a resist line, bare or with
        Magic's '*' prefix, selects that line.  The parentheses only group the
        list, so 'ndiff' and '*ndiff' both select `(*ndiff,nsd)/active` and
        'allli' selects `(allli)/locali`.

        Any other name is resolved the way Magic reads a type list, with the
        file's own tables.  A synonym of the `types` section stands for its
        type, an alias of the `aliases` section for its list, '*x' adds every
        contact type that has x as a residue in the `contact` section, and a
        '/plane' suffix keeps the types with an image on that plane.  The name
        is looked up on its home plane, or on the plane of 'name/plane', so
        'li1' selects `(allli)/locali`, 'ndc' selects `(*ndiff,nsd)/active`
        and 'ndc/locali' selects `(allli)/locali`.

        Exactly one line must match.  A line whose value is `None` (not an
        electrical node) is an error rather than a zero.
        """
        found = [rule for rule in self.sheet_rules
                 if name == rule.text or name in rule.types or "*" + name in rule.types]

        if not found:
            if self.layers is None:
                raise TechError(f"{self.where}: no resist line names {name!r}")
            kind, plane = self.layers.image(name, f"{self.where}: sheet lookup")
            found = [rule for rule in self.sheet_rules
                     if self.layers.rule_plane(rule) in (None, plane)
                     and kind in self.layers.rule_types(rule)]

        if not found:
            raise TechError(f"{self.where}: no sheet resistance for {name!r}")
        if len(found) > 1:
            lines = ", ".join(str(rule.line) for rule in found)
            raise TechError(f"{self.where}: {name!r} is ambiguous, resist lines {lines}")

        rule = found[0]
        if rule.milliohm is None:
            raise TechError(f"{self.where}: {name!r} is not an electrical node "
                            f"(resist line {rule.line})")
        return rule


class TechFile:
    """The extraction styles of one Magic tech file, by name."""

    def __init__(self, path, styles, layers):
        self.path   = path
        self.styles = styles
        self.layers = layers

    def __repr__(self):
        return f"TechFile({self.path.name!r}, {list(self.styles)})"

    def __iter__(self):
        return iter(self.styles)

    def __len__(self):
        return len(self.styles)

    def __contains__(self, name):
        return name in self.styles

    def __getitem__(self, name):
        return self.style(name)

    def style(self, name):
        """One style such as 'ngspice()' or 'ngspice(hrhc)'."""
        if name in self.styles:
            return self.styles[name]

        base = name.split("(", 1)[0]
        known = [key for key in self.styles if key.split("(", 1)[0] == base]
        if known:
            line = self.styles[known[0]].line
            raise TechError(f"{self.path.name}: style {base} (line {line}) has no variant "
                            f"{name[len(base):]!r}; it has {', '.join(known)}")
        raise TechError(f"{self.path.name}: no extraction style {name!r}")


# ----------------------------------------------------------------------------
# Type tables of the file (planes, types, contact, aliases)
# ----------------------------------------------------------------------------
class Layers:
    """Names of planes and types, contact residues and aliases."""

    def __init__(self, sections):
        self.planes   = {}
        self.types    = {}
        self.home     = {}
        self.residues = {}
        self.aliases  = {}
        self._expanded = {}

        # plane names
        for number, tokens in sections.get("planes", []):
            names = tokens[0].split(",")
            for name in names:
                self.planes[name] = names[0]

        # type names and home planes
        for number, tokens in sections["types"]:
            if len(tokens) != 2:
                raise TechError(f"types line {number}: expected a plane and a list of names")
            plane = self.planes.get(tokens[0].lstrip("-"), tokens[0].lstrip("-"))
            names = tokens[1].split(",")
            for name in names:
                self.types[name] = names[0]
            self.home[names[0]] = plane

        # contact residues
        for number, tokens in sections.get("contact", []):
            if tokens[0] in ("stackable", "lock", "contact", "image"):
                continue
            kind = self.canonical(tokens[0], f"contact line {number}")
            self.residues[kind] = {self.canonical(name, f"contact line {number}")
                                   for name in tokens[1:]}

        # aliases
        for number, tokens in sections.get("aliases", []):
            if len(tokens) != 2:
                raise TechError(f"aliases line {number}: expected a name and a list of types")
            self.aliases[tokens[0]] = tokens[1].split(",")

    def knows(self, name):
        return name in self.types

    def canonical(self, name, where=""):
        if name not in self.types:
            raise TechError(f"{where}: unknown type {name!r}")
        return self.types[name]

    def plane(self, name, where):
        if name not in self.planes:
            raise TechError(f"{where}: unknown plane {name!r}")
        return self.planes[name]

    def on_plane(self, kind, plane):
        planes = {self.home[kind]} | {self.home[residue] for residue in self.residues.get(kind, ())}
        return plane in planes

    def expand(self, element, where, depth=0):
        """The types one element of a type list stands for."""
        if depth > ALIAS_DEPTH:
            raise TechError(f"{where}: aliases nested deeper than {ALIAS_DEPTH} at {element!r}")

        star = element.startswith("*")
        name = element[1:] if star else element

        if name in self.aliases:
            kinds = set()
            for item in self.aliases[name]:
                kinds |= self.expand(("*" if star and not item.startswith("*") else "") + item,
                                     where, depth + 1)
            return kinds

        kind = self.canonical(name, where)
        kinds = {kind}
        if star:
            kinds |= {contact for contact, residues in self.residues.items() if kind in residues}
        return kinds

    def rule_types(self, rule):
        """The types of a resist line, restricted to its plane."""
        key = (rule.text, rule.line)
        if key not in self._expanded:
            where = f"resist line {rule.line}"
            kinds = set()
            for element in rule.types:
                kinds |= self.expand(element, where)
            if rule.plane is not None:
                plane = self.plane(rule.plane, where)
                kinds = {kind for kind in kinds if self.on_plane(kind, plane)}
            self._expanded[key] = kinds
        return self._expanded[key]

    def rule_plane(self, rule):
        if rule.plane is None:
            return None
        return self.plane(rule.plane, f"resist line {rule.line}")

    def image(self, name, where):
        """A type name, or 'type/plane', as a type and a plane."""
        kind_name, _, plane_name = name.partition("/")
        kind = self.canonical(kind_name, where)
        if not plane_name:
            return kind, self.home[kind]

        plane = self.plane(plane_name, where)
        if not self.on_plane(kind, plane):
            raise TechError(f"{where}: type {kind_name!r} has no image on plane {plane_name!r}")
        return kind, plane


# ----------------------------------------------------------------------------
# Lines and sections
# ----------------------------------------------------------------------------
def logical_lines(text):
    """Line number and tokens of each statement, continuations joined."""
    pending, start = "", 0
    for number, raw in enumerate(text.splitlines(), start=1):
        if not pending:
            start = number
        if raw.rstrip().endswith("\\"):
            pending += raw.rstrip()[:-1] + " "
            continue

        line, pending = pending + raw, ""
        stripped = line.strip()
        if stripped and not stripped.startswith("#"):
            yield start, stripped.split()

    if pending.strip():
        yield start, pending.split()


def split_sections(text):
    """Statements of each top-level section, by section name."""
    sections, name = {}, None
    for number, tokens in logical_lines(text):
        if name is None:
            name = tokens[0]
            if name in sections:
                raise TechError(f"line {number}: section {name!r} appears twice")
            sections[name] = []
        elif tokens == ["end"]:
            name = None
        else:
            sections[name].append((number, tokens))

    if name is not None:
        raise TechError(f"section {name!r} has no 'end' line")
    return sections


# ----------------------------------------------------------------------------
# Fields of contact and resist lines
# ----------------------------------------------------------------------------
def milliohm(text, where):
    if not NUMBER.match(text):
        raise TechError(f"{where}: value {text!r} is not a number")
    value = float(text)
    if value <= 0:
        raise TechError(f"{where}: value {text!r} is not above zero")
    return value


def variant_list(text, where):
    names = []
    for item in text.split(","):
        match = VARIANT.match(item)
        if not match:
            raise TechError(f"{where}: variant {item!r} is not of the form (name)")
        names.append(match.group(1))
    return names


def type_list(text, where):
    match = GROUPED_TYPES.match(text) or BARE_TYPES.match(text)
    if not match:
        raise TechError(f"{where}: types {text!r} are not a list of names")

    names = match.group(1).split(",")
    for name in names:
        if not TYPE_NAME.match(name):
            raise TechError(f"{where}: type {name!r} in {text!r} is not a type name")
    return tuple(names), match.group(2)


def contact_line(tokens, where):
    if len(tokens) < 3:
        raise TechError(f"{where}: contact line has no value")
    if len(tokens) > 3:
        raise TechError(f"{where}: contact line has extra fields {tokens[3:]}")

    names = tokens[1].split(",")
    for name in names:
        if not TYPE_NAME.match(name) or name.startswith("*"):
            raise TechError(f"{where}: contact type {name!r} is not a type name")
    return names, milliohm(tokens[2], where)


def resist_line(tokens, number, where):
    if len(tokens) < 3:
        raise TechError(f"{where}: resist line has no value")
    if len(tokens) > 4:
        raise TechError(f"{where}: resist line has extra fields {tokens[4:]}")

    types, plane = type_list(tokens[1], where)
    value = None if tokens[2] == NOT_A_NODE else milliohm(tokens[2], where)
    factor = milliohm(tokens[3], where + ", corner factor") if len(tokens) == 4 else None
    return Sheet(tokens[1], types, plane, value, factor, number)


# ----------------------------------------------------------------------------
# The extract section
# ----------------------------------------------------------------------------
def read_extract(statements, layers, filename):
    # A `variants LIST` line holds until the next one or the next style, and
    # `variants *` selects every variant again.  Each variant becomes its own
    # Style, named as Magic names it ('ngspice()', 'ngspice(hrhc)').
    styles = {}
    base, declared, active = None, [], []

    for number, tokens in statements:
        word = tokens[0]
        where = f"{filename} line {number}"

        # style and its variants
        if word == "style":
            if len(tokens) == 2:
                base, declared = tokens[1], []
                keys = [base]
            elif len(tokens) >= 4 and tokens[2] == "variants":
                base = tokens[1]
                declared = variant_list("".join(tokens[3:]), where)
                keys = [f"{base}({name})" for name in declared]
            else:
                raise TechError(f"{where}: style line is not 'style NAME [variants LIST]'")
            for key in keys:
                if key in styles:
                    raise TechError(f"{where}: style {key} is declared twice")
                styles[key] = Style(key, number, layers, filename)
            active = keys
            continue

        if word not in ("variants", "contact", "resist"):
            continue
        if base is None:
            raise TechError(f"{where}: {word} line before any style line")

        # variant selection
        if word == "variants":
            if not declared:
                raise TechError(f"{where}: style {base} declares no variants")
            if tokens[1:] == ["*"]:
                active = [f"{base}({name})" for name in declared]
                continue
            chosen = variant_list("".join(tokens[1:]), where)
            for name in chosen:
                if name not in declared:
                    raise TechError(f"{where}: style {base} declares no variant ({name})")
            active = [f"{base}({name})" for name in chosen]
            continue

        where = f"{where} (style {', '.join(active)})"

        # contact lines
        if word == "contact":
            names, value = contact_line(tokens, where)
            for name in names:
                if layers is not None:
                    layers.canonical(name, where)
                for key in active:
                    style = styles[key]
                    if name in style.contacts:
                        raise TechError(f"{where}: contact {name} already set for {key} "
                                        f"on line {style.contact_lines[name]}")
                    style.contacts[name] = value
                    style.contact_lines[name] = number
            continue

        # resist lines
        rule = resist_line(tokens, number, where)
        if layers is not None:
            layers.rule_types(rule)
        for key in active:
            style = styles[key]
            for earlier in style.sheet_rules:
                if earlier.text == rule.text:
                    raise TechError(f"{where}: resist {rule.text} already set for {key} "
                                    f"on line {earlier.line}")
            style.sheet_rules.append(rule)
            if rule.milliohm is not None:
                style.sheets[rule.text] = rule.milliohm

    if not styles:
        raise TechError(f"{filename}: extract section has no style line")
    for key, style in styles.items():
        if not style.contacts:
            raise TechError(f"{filename}: style {key} (line {style.line}) has no resistance "
                            f"block, no contact line applies to it")
    return styles


# ----------------------------------------------------------------------------
# Loading
# ----------------------------------------------------------------------------
def default_path():
    """$PDK_ROOT/$PDK/libs.tech/magic/$PDK.tech"""
    try:
        return kit.folder() / "libs.tech" / "magic" / f"{kit.name()}.tech"
    except kit.KitError as error:
        raise TechError(str(error)) from None


def load(path=None):
    """Contact and sheet resistance of every extraction style of a tech file."""
    path = Path(path) if path is not None else default_path()
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise TechError(f"no Magic tech file at {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TechError(f"Magic tech file {path} cannot be read: {error}") from None

    try:
        sections = split_sections(text)
    except TechError as error:
        raise TechError(f"{path.name}: {error}") from None
    if "extract" not in sections:
        raise TechError(f"{path.name}: no extract section")

    layers = Layers(sections) if "types" in sections else None
    styles = read_extract(sections["extract"], layers, path.name)
    return TechFile(path, styles, layers)


@functools.lru_cache(maxsize=4)
def _load_cached(path):
    return load(path)


def installed():
    """The kit's tech file, read once per path."""
    return _load_cached(str(default_path()))


def _style(style):
    return style if isinstance(style, Style) else installed().style(style)


def ohms_per_cut(style, contact):
    """Ohm per cut of a contact type; style is a Style or a style name."""
    return _style(style).contact(contact) / MILLIOHM_PER_OHM


def ohms_per_square(style, layer):
    """Ohm per square of a layer or type; style is a Style or a style name."""
    return _style(style).sheet(layer) / MILLIOHM_PER_OHM


def require(styles, contacts=(), sheets=()):
    """Raise unless every style gives each contact and sheet value."""
    for style in styles:
        for name in contacts:
            ohms_per_cut(style, name)
        for name in sheets:
            ohms_per_square(style, name)
