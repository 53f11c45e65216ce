# ----------------------------------------------------------------------------
# bench.py  static and delay benches of the release-2 clamp studies
# ----------------------------------------------------------------------------
"""Schematic benches shared by the iso0p_2 and iso0n_1 sizing studies."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from sleepshift import cdl, ngspice  # noqa: E402

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------
CORNERS = {
    "tt25":  ("tt", 1.80, 25),
    "tt100": ("tt", 1.80, 100),
    "ss100": ("ss", 1.60, 100),
    "ff100": ("ff", 1.95, 100),
}
GATED    = ("tt25", "tt100", "ss100")
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
OUTPUT   = "X"
NFET     = "sky130_fd_pr__nfet_01v8"
PFET     = "sky130_fd_pr__pfet_01v8_hvt"
REGION   = 0.29
WORKERS  = 3
TIMEOUT  = 1800

# Liberty grid of the characteriser
LOADS_PF = (0.0005, 0.002, 0.006, 0.015, 0.035, 0.075, 0.13)
SLEW_NS  = 0.1
RAMP     = 1 / 0.6
EDGE_NS  = (1.0, 7.0)
STOP_NS  = 13.0


class StudyError(RuntimeError):
    """A run that failed or a figure that is missing."""


# ----------------------------------------------------------------------------
# Kit files, read where they lie
# ----------------------------------------------------------------------------
def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    return Path(root) / os.environ.get("PDK", "sky130A")


def model_lib():
    path = kit_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise StudyError(f"no model library at {path}")
    return path


def kit_schematic(cell):
    """Text of one subcircuit of the kit's schematic netlist."""
    path = kit_root() / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise StudyError(f"no kit netlist at {path}")
    match = re.search(rf"^\.subckt {re.escape(cell)} .*?^\.ends\b.*?$", path.read_text(), re.M | re.S | re.I)
    if not match:
        raise StudyError(f"{path}: no subcircuit {cell}")
    return match.group(0)


def kit_ports(text):
    return text.splitlines()[0].split()[2:]


# ----------------------------------------------------------------------------
# Variants
# ----------------------------------------------------------------------------
@dataclass
class Variant:
    """One circuit under test: a subcircuit text and its ports."""

    label: str
    text:  str
    ports: list

    @property
    def inputs(self):
        return [port for port in self.ports if port not in SUPPLIES and port != OUTPUT]


def geometry(sub, strips, sizes):
    """AD, PD, AS, PS of every device from the diffusion strips."""
    devices = {dev.name: dev for dev in sub.devices}
    share   = {name: {} for name in devices}
    placed  = []
    for strip in strips:
        if len(strip) % 2 == 0:
            raise StudyError(f"{sub.name}: strip {strip} does not end on a net")
        for k in range(1, len(strip), 2):
            name = strip[k]
            if name not in devices:
                raise StudyError(f"{sub.name}: strip names unknown device {name}")
            dev = devices[name]
            if {strip[k - 1], strip[k + 1]} != {dev.drain, dev.source}:
                raise StudyError(f"{sub.name}: {name} does not sit between {strip[k - 1]} and {strip[k + 1]}")
            placed.append(name)
        for k in range(0, len(strip), 2):
            neighbours = [strip[j] for j in (k - 1, k + 1) if 0 < j < len(strip)]
            width = max(sizes[name][0] for name in neighbours)
            area  = width * REGION / len(neighbours)
            perim = 2 * (width + REGION) / len(neighbours)
            for name in neighbours:
                share[name][strip[k]] = (area, perim)
    if sorted(placed) != sorted(devices):
        raise StudyError(f"{sub.name}: strips place {sorted(placed)}, schematic has {sorted(devices)}")
    return {name: (*share[name][dev.drain], *share[name][dev.source]) for name, dev in devices.items()}


def schematic_variant(label, path, sizes=None, strips=None):
    """A CDL schematic with some sizes replaced; junctions from the strips, none without."""
    sub   = cdl.read(path)
    sizes = {**{dev.name: (dev.w, dev.l) for dev in sub.devices}, **(sizes or {})}
    geom  = geometry(sub, strips, sizes) if strips else {}
    lines = [f".subckt {label} {' '.join(sub.ports)}"]
    for dev in sub.devices:
        w, l = sizes[dev.name]
        if w < 0.42 - 1e-9:
            raise StudyError(f"{label}: {dev.name} is {w} um wide, below the narrowest nfet bin")
        if dev.model == PFET and 0.42 <= w <= 0.43 and 0.40 <= l <= 0.60:
            raise StudyError(f"{label}: {dev.name} {w}/{l} lies in the broken hvt bin")
        junction = ""
        if strips:
            ad, pd, as_, ps = geom[dev.name]
            junction = f" ad={ad:.5f} pd={pd:.4f} as={as_:.5f} ps={ps:.4f}"
        lines.append(f"{dev.name} {dev.drain} {dev.gate} {dev.source} {dev.body} {dev.model} "
                     f"w={w:.2f} l={l:.2f}{junction}")
    lines.append(f".ends {label}")
    return Variant(label, "\n".join(lines), list(sub.ports))


def kit_variant(cell):
    """The kit cell's schematic netlist, with no junction areas."""
    text = kit_schematic(cell)
    return Variant(cell, text, kit_ports(text))


def extracted_variant(cell, folder):
    """The kit cell as signoff extract wrote it."""
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise StudyError(f"{path}: no extracted netlist, run the extract step first")
    text  = path.read_text()
    match = re.search(rf"^\.subckt {re.escape(cell)} (.*)$", text, re.M | re.I)
    if not match:
        raise StudyError(f"{path}: no subcircuit {cell}")
    renamed = re.sub(rf"\b{re.escape(cell)}\b", f"{cell}_ext", text)
    return Variant(f"{cell}_ext", renamed, match.group(1).split())


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------
def fill(template, **values):
    text = (HERE / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise StudyError(f"{template}: unfilled {left}")
    return text


def run_one(job):
    folder, text = job
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.prepare(folder)
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=TIMEOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or re.search(r"^\s*error|could not find|singular|aborted|"
                                                 r"redefinition of \.subckt|too (many|few) parameters", log, re.I | re.M):
        raise StudyError(f"ngspice failed in {folder}, see run.log")
    return done.stdout


def run_all(jobs):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(run_one, jobs))


def deck_values(corner):
    process, vdd, temp = CORNERS[corner]
    return {"LIB": model_lib(), "PROCESS": process, "TEMP": temp, "VDD": f"{vdd:.2f}"}


def branches(text):
    return {match.group(1).lower(): float(match.group(2))
            for match in re.finditer(r"^(\S+)#branch\s*=\s*(\S+)", text, re.M)}


# ----------------------------------------------------------------------------
# Static bench
# ----------------------------------------------------------------------------
def states(variant):
    """Every input vector, in binary order of the inputs as the ports list them."""
    count = len(variant.inputs)
    return [tuple((k >> (count - 1 - j)) & 1 for j in range(count)) for k in range(2 ** count)]


def static(variants, corners, folder):
    """VPWR + VPB current of every state in pA: {corner: {label: [per state]}}."""
    texts, inst, keys = [], [], []
    for k, variant in enumerate(variants):
        texts.append(variant.text)
        for s, levels in enumerate(states(variant)):
            key   = f"{k}_{s}"
            level = dict(zip(variant.inputs, levels))
            pins  = []
            for port in variant.ports:
                if port in level:
                    pins.append("hi" if level[port] else "vgnd")
                elif port in ("VGND", "VNB"):
                    pins.append("vgnd")
                elif port in ("VPB", "VPWR"):
                    pins.append(f"p{key}")
                else:
                    pins.append(f"o{key}")
            inst.append(f"x{key} {' '.join(pins)} {variant.label}")
            inst.append(f"vs{key} p{key} 0 @VDD@")
            keys.append((variant.label, key))
    jobs = []
    for corner in corners:
        body = fill("static.sp", CELLS="\n".join(texts), INSTANCES="\n".join(inst), **deck_values(corner))
        jobs.append((Path(folder) / corner, body))
    result = {}
    for corner, out in zip(corners, run_all(jobs)):
        found = branches(out)
        table = result.setdefault(corner, {})
        for label, key in keys:
            if f"vs{key}" not in found:
                raise StudyError(f"{folder}/{corner}: no current for vs{key}")
            table.setdefault(label, []).append(-found[f"vs{key}"] * 1e12)
    return result


# ----------------------------------------------------------------------------
# Delay against load
# ----------------------------------------------------------------------------
@dataclass
class Delays:
    rise: list = field(default_factory=list)
    fall: list = field(default_factory=list)

    def slope(self, edge):
        """ps per fF between the two largest loads."""
        values = getattr(self, edge)
        return (values[-1] - values[-2]) / ((LOADS_PF[-1] - LOADS_PF[-2]) * 1e3)


def delay(variants, levels, folder, corner="tt25", swept=None, inverting=None):
    """Delay to X at every load of the grid, by output edge.

    levels maps each label to the levels of its inputs that are held, swept
    to the input that is ramped (A by default) and inverting to whether X
    falls when that input rises.
    """
    swept     = swept or {}
    inverting = inverting or {}
    values = deck_values(corner)
    vdd    = float(values["VDD"])
    half   = vdd / 2
    ramp   = SLEW_NS * RAMP
    a_wave = (f"pwl(0 0 {EDGE_NS[0]}n 0 {EDGE_NS[0] + ramp:.4f}n {vdd} {EDGE_NS[1]}n {vdd} "
              f"{EDGE_NS[1] + ramp:.4f}n 0)")
    texts, inst, meas, names = [], [f"va a 0 {a_wave}"], [], []
    for k, variant in enumerate(variants):
        texts.append(variant.text)
        for j, load in enumerate(LOADS_PF):
            key  = f"{k}_{j}"
            pins = []
            for port in variant.ports:
                if port == swept.get(variant.label, "A"):
                    pins.append("a")
                elif port in levels[variant.label]:
                    pins.append("vdd" if levels[variant.label][port] else "vgnd")
                elif port in ("VGND", "VNB"):
                    pins.append("vgnd")
                elif port in ("VPB", "VPWR"):
                    pins.append("vdd")
                else:
                    pins.append(f"x{key}")
            inst.append(f"xd{key} {' '.join(pins)} {variant.label}")
            inst.append(f"cl{key} x{key} 0 {load * 1e-12:.4e}")
            for edge in ("rise", "fall"):
                name  = f"t{edge}{key}"
                cause = {"rise": "fall", "fall": "rise"}[edge] if inverting.get(variant.label) else edge
                meas.append(f"meas tran {name} trig v(a) val={half:.3f} {cause}=1 "
                            f"targ v(x{key}) val={half:.3f} {edge}=1")
                meas.append(f"echo {name} = $&{name}")
                names.append(name)
    body = fill("delay.sp", CELLS="\n".join(texts), INSTANCES="\n".join(inst), MEASURES="\n".join(meas),
                STOP=f"{STOP_NS}n", **values)
    out   = run_one((Path(folder) / corner, body))
    found = {match.group(1): float(match.group(2))
             for match in re.finditer(r"^(t(?:rise|fall)\S+) = (\S+)$", out, re.M)}
    result = {}
    for k, variant in enumerate(variants):
        delays = Delays()
        for j in range(len(LOADS_PF)):
            for edge in ("rise", "fall"):
                name = f"t{edge}{k}_{j}"
                if name not in found:
                    raise StudyError(f"{folder}/{corner}: no {edge} delay for {variant.label} at load {j}")
                getattr(delays, edge).append(found[name] * 1e12)
        result[variant.label] = delays
    return result


# ----------------------------------------------------------------------------
# Off current of single hvt pfets with the drain low
# ----------------------------------------------------------------------------
def pfet_off(sizes, corners, folder):
    """Current from VPWR of an off hvt pfet (gate, source and body high, drain low), pA."""
    lines = []
    for k, (w, l) in enumerate(sizes):
        lines.append(f"x{k} d{k} hi s{k} s{k} {PFET} w={w:.2f} l={l:.2f} "
                     f"ad={w * REGION:.5f} pd={2 * (w + REGION):.4f}")
        lines.append(f"vs{k} s{k} 0 @VDD@")
        lines.append(f"vd{k} d{k} 0 0")
    jobs = [(Path(folder) / corner, fill("device.sp", DEVICES="\n".join(lines), **deck_values(corner)))
            for corner in corners]
    result = {}
    for corner, out in zip(corners, run_all(jobs)):
        found = branches(out)
        result[corner] = [-found[f"vs{k}"] * 1e12 for k in range(len(sizes))]
    return result


# ----------------------------------------------------------------------------
# The project's static bench on a study netlist
# ----------------------------------------------------------------------------
def product_static(name, path, strips, corners, folder):
    """Worst VPWR + VPB state of sleepshift.benches.static in pA, its states taken from the cell record."""
    from sleepshift import record
    from sleepshift.benches import static as product

    found = record.load(ROOT / "cells" / f"{name}.toml")
    if found.pair or found.input_supply:
        raise StudyError(f"{name}: only clamps without a pair or input supply are run here")

    # the record's states must be the ones the bench walks for a plain clamp
    cell = product.Cell(inputs=found.inputs)
    walked = [(state.levels, state.domain_on) for state in product.states(cell)]
    if walked != [(state.levels, state.domain) for state in found.states]:
        raise StudyError(f"{name}: the record's states differ from the bench's")
    product.CELLS[name] = cell

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{name}.spice"
    netlist.write_text(schematic_variant(name, path, strips=strips).text + "\n")
    result = {}
    for corner in corners:
        process, vdd, temp = CORNERS[corner]
        header = folder / f"header_{corner}.sp"
        header.write_text(f".lib '{model_lib()}' {process}\n.option gmin=1e-15\n.temp {temp}\n")
        _, _, results = product.run(name, folder / corner, header, netlist, vdd, None, temp)
        (figure, value, label), = product.figures(cell, results)
        result[corner] = (value, label)
    return result


# ----------------------------------------------------------------------------
# The project's floating bench on a study netlist
# ----------------------------------------------------------------------------
FLOAT_CORNERS = {"tt": 1.80, "ss": 1.60}
FLOAT_TEMPS   = (-40, 25, 100)


def product_floating(name, path, strips, folder):
    """Largest VPWR + VPB current (pA) and X error (V) of sleepshift.benches.floating, per corner and temperature.

    The bench drives its enable to VPWR. A record whose enable is asserted low
    gets that source set to 0 V in the bench's own copy lines.
    """
    from sleepshift import record
    from sleepshift.benches import floating as product
    from sleepshift.benches import static as product_static_bench

    found = record.load(ROOT / "cells" / f"{name}.toml")
    if found.pair or found.input_supply or found.enable is None:
        raise StudyError(f"{name}: only clamps without a pair or input supply are run here")
    pin, asserted = found.enable
    cell = product_static_bench.Cell(inputs=found.inputs)
    product_static_bench.CELLS[name] = cell
    product.CLAMPS[name] = found.clamp()
    product.ENABLE = pin
    drawn = product.copy_lines

    def copy_lines(cell_name, cell, start, ports, vdd):
        lines = drawn(cell_name, cell, start, ports, vdd)
        source = f"vi{pin.lower()}_{start.name} {pin}_{start.name} 0 {vdd}"
        if source not in lines:
            raise StudyError(f"{name}: the bench's enable source '{source}' is not in its deck")
        return [f"vi{pin.lower()}_{start.name} {pin}_{start.name} 0 {vdd if asserted else 0.0}"
                if line == source else line for line in lines]

    product.copy_lines = copy_lines
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{name}.spice"
    netlist.write_text(schematic_variant(name, path, strips=strips).text + "\n")
    result = {}
    try:
        for process, vdd in FLOAT_CORNERS.items():
            for temp in FLOAT_TEMPS:
                key = f"{process}{temp}"
                header = folder / f"header_{key}.sp"
                header.write_text(f".lib '{model_lib()}' {process}\n.option gmin=1e-15\n.temp {temp}\n")
                _, sweeps = product.run(name, folder / key, header, netlist, vdd, temp)
                worst_i = product.greatest(sweeps, "current")
                worst_x = product.greatest(sweeps, "error")
                result[key] = (worst_i.current * 1e12, worst_i.a_at_i, worst_x.error, worst_x.a_at_x)
    finally:
        product.copy_lines = drawn
    return result
