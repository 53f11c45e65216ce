# ----------------------------------------------------------------------------
# kit.py  kit cells in our port names, and their extractions
# ----------------------------------------------------------------------------
"""Kit cells wrapped in the ports of the cells that replace them."""

import dataclasses
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from sleepshift import record
from sleepshift.benches import static
from sleepshift.rules import ROOT

# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------
LIBRARY  = "sky130_fd_sc_hd__"
SHIFTER  = LIBRARY + "lpflow_lsbuf_lh_isowell_tap_1"
SHIFTER2 = LIBRARY + "lpflow_lsbuf_lh_isowell_tap_2"
CLAMP0   = LIBRARY + "lpflow_inputiso0p_1"
CONFIG   = ROOT / "signoff" / "sleepshift.toml"
TIME_LIMIT_S = 600

# each kit shifter's pair: a_620_911 follows A and the other node is its complement
KIT_PAIR  = ("x1.a_620_911", "x1.a_714_58")
KIT_PAIR2 = ("x1.a_620_911", "x1.a_714_47")

# storage nodes of each kit latch at the level of Q and at the opposite level
KIT_LATCH = {LIBRARY + "lpflow_inputisolatch_1": (("x1.a_629_21",), ("x1.a_476_47",))}

CLAMP_PORTS   = ("A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "X")
SHIFTER_PORTS = ("A", "VGND", "VNB", "VPB", "VPWR", "VPWRIN", "X")
BOTH_PORTS    = ("A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "VPWRIN", "X")


class KitError(RuntimeError):
    """A kit cell that cannot be extracted or wrapped."""


@dataclass(frozen=True)
class Part:
    """One kit cell inside a wrapper: each of its ports on a wrapper net."""

    cell: str
    nets: tuple        # (kit port, wrapper net) pairs


@dataclass(frozen=True)
class Pair:
    """One of our cells and the kit cells it replaces."""

    ours:       str
    wrapper:    str
    parts:      tuple
    ports:      tuple
    kit:        static.Cell      # the wrapper as the static and floating benches see it
    clamp:      object = None    # level of X in sleep as a share of VPWR; None: no enable
    # the stored output is high when the first pair node is high (ours, kit)
    first_high: tuple = (True, True)

    @property
    def kit_cell(self):
        return "+".join(part.cell for part in self.parts)

    @property
    def shifter(self):
        return bool(self.kit.input_supply)

    @property
    def latch(self):
        return self.kit.latch is not None

    @property
    def floats(self):
        """True for a cell that the floating bench sweeps: a clamp, or a latch that holds."""
        return self.clamp is not None or self.latch


def same_nets(ports):
    return tuple((port, port) for port in ports)


def kit_latch(found):
    """The kit latch of a record as the benches see it, with the kit's storage nodes and our stored states."""
    if found.kit[0] not in KIT_LATCH:
        raise KitError(f"{found.kit[0]}: the storage nodes of this kit latch are not known")
    follows, inverts = KIT_LATCH[found.kit[0]]
    ours = static.from_record(found)
    return static.Cell(inputs=found.inputs, internal=follows + inverts, output=found.output,
                       latch=dataclasses.replace(found.latch, follows=follows, inverts=inverts), stored=ours.stored)


def clamp_pair(found):
    """A clamp or latch beside the one kit cell of its record, port for port."""
    short = found.name.removeprefix("sleepshift__")
    cell = kit_latch(found) if found.latch is not None else static.Cell(inputs=found.inputs)
    return Pair(found.name, f"kit__{short}", (Part(found.kit[0], same_nets(found.port_names)),), found.port_names,
                cell, clamp=found.clamp())


# clamps and latches with one kit cell of the same ports come from their records
CLAMP_PAIRS = tuple(clamp_pair(found) for found in record.library().values()
                    if not found.input_supply and len(found.kit) == 1)


def shifter_pair(ours, wrapper, cell, nodes):
    """A shifter without enable beside one kit shifter, whose pair nodes are given."""
    # the kit shifter ties its nfet bodies to VGND, so the wrapper's VNB is left open
    return Pair(ours, wrapper,
                (Part(cell, (("A", "A"), ("LOWLVPWR", "VPWRIN"), ("VGND", "VGND"), ("VPB", "VPB"),
                             ("VPWR", "VPWR"), ("X", "X"))),),
                SHIFTER_PORTS,
                static.Cell(inputs=("A",), input_supply="VPWRIN", pair=nodes, internal=nodes,
                            pair_high={(0,): False, (1,): True}),
                first_high=(False, True))


SHIFTER_PAIRS = (
    shifter_pair("sleepshift__lsup_1", "kit__lsup_1", SHIFTER, KIT_PAIR),
    shifter_pair("sleepshift__lsup_2", "kit__lsup_2", SHIFTER2, KIT_PAIR2),
    # SLEEP reaches only the kit clamp, so the kit shifter keeps either state in sleep
    Pair("sleepshift__lsupiso0_1", "kit__lsupiso0_1",
         (Part(SHIFTER, (("A", "A"), ("LOWLVPWR", "VPWRIN"), ("VGND", "VGND"), ("VPB", "VPB"), ("VPWR", "VPWR"),
                         ("X", "shifted"))),
          Part(CLAMP0, (("A", "shifted"), ("SLEEP", "SLEEP"), ("VGND", "VGND"), ("VNB", "VNB"), ("VPB", "VPB"),
                        ("VPWR", "VPWR"), ("X", "X")))),
         BOTH_PORTS,
         static.Cell(inputs=("A", "SLEEP"), input_supply="VPWRIN", pair=KIT_PAIR, internal=KIT_PAIR,
                     pair_high={(0, 0): False, (1, 0): True, (0, 1): False, (1, 1): True},
                     input_domain=("A",), off_levels={"SLEEP": 1}, enable_sets=False),
         clamp=0, first_high=(False, True)),
)

PAIRS = tuple(sorted(CLAMP_PAIRS + SHIFTER_PAIRS, key=lambda pair: pair.ours))


def kit_cells(pairs=PAIRS):
    return sorted({part.cell for pair in pairs for part in pair.parts})


# ----------------------------------------------------------------------------
# Wrappers
# ----------------------------------------------------------------------------
def wrapper_text(pair, netlists):
    """A netlist holding the wrapper of a pair; netlists maps each kit cell to its extracted netlist."""
    lines = [f"* {pair.wrapper}: {pair.kit_cell} in the ports of {pair.ours}, written by sleepshift.compare"]
    for cell in dict.fromkeys(part.cell for part in pair.parts):
        if cell not in netlists or not Path(netlists[cell]).is_file():
            raise KitError(f"{cell}: no extracted netlist")
        lines.append(f'.include "{Path(netlists[cell]).resolve()}"')
    lines.append(f".subckt {pair.wrapper} {' '.join(pair.ports)}")
    for index, part in enumerate(pair.parts, 1):
        try:
            ports = static.subckt_ports(netlists[part.cell], part.cell)
        except static.BenchError as error:
            raise KitError(str(error)) from None
        nets = dict(part.nets)
        if sorted(nets) != sorted(ports):
            raise KitError(f"{part.cell} has ports {ports}, the wrapper {pair.wrapper} wires {sorted(nets)}")
        lines.append(f"x{index} {' '.join(nets[port] for port in ports)} {part.cell}")
    lines.append(f".ends {pair.wrapper}")

    # probed nodes of the first part must exist in its netlist
    text = Path(netlists[pair.parts[0].cell]).read_text()
    for node in pair.kit.internal:
        inner = node.split(".", 1)[1]
        if not re.search(rf"(?m)(^|\s){re.escape(inner)}(\s|$)", text):
            raise KitError(f"{pair.parts[0].cell}: no node {inner} to probe")
    return "\n".join(lines) + "\n"


def write_wrappers(folder, netlists, pairs=PAIRS):
    """Wrapper netlist of each pair in folder; returns {wrapper: path}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for pair in pairs:
        path = folder / f"{pair.wrapper}.spice"
        path.write_text(wrapper_text(pair, netlists))
        paths[pair.wrapper] = path
    return paths


# ----------------------------------------------------------------------------
# Extraction by signoff extract
# ----------------------------------------------------------------------------
def c_only_config(path, config=CONFIG):
    """A sign-off configuration like ours whose extraction keeps capacitors only."""
    text = Path(config).read_text()
    include = re.search(r'(?m)^include\s*=\s*"([^"]+)"', text)
    cells = re.search(r"(?m)^cells\s*=\s*(\[[^\]]*\])", text)
    if not include or not cells:
        raise KitError(f"{config}: no include or [library] cells")
    lines = ["# written by sleepshift.compare: the extraction of signoff/sleepshift.toml with capacitors only",
             f'include = "{include.group(1)}"', 'name    = "compare_c"', "", "[library]",
             f"cells      = {cells.group(1)}", 'layout     = "build/gds/{cell}.gds"',
             'schematic  = "cells/{cell}.cdl"', 'lef        = ["lef/{cell}.lef", "lef/sleepshift__site.lef"]',
             'parasitics = "c"', 'tap        = "sky130_fd_sc_hd__tapvpwrvgnd_1"', "", "[spice]",
             'options = "gmin=1e-15"', ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))
    return Path(path)


def extract(config, cells, to, out, jobs=2):
    """signoff extract of the named cells into to; returns {cell: netlist}."""
    to = Path(to)
    to.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        (to / f"{cell}.spice").unlink(missing_ok=True)
    command = ["signoff", "extract", str(config), *cells, "--to", str(to), "--out", str(out), "-j", str(jobs)]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIME_LIMIT_S,
                              stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise KitError("signoff is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise KitError(f"signoff extract ran past {TIME_LIMIT_S} s") from None
    if done.returncode != 0:
        raise KitError(f"signoff extract exited {done.returncode}: {(done.stdout + done.stderr)[-400:]}")
    found = {}
    for cell in cells:
        path = to / f"{cell}.spice"
        if not path.is_file():
            raise KitError(f"signoff extract wrote no {path}")
        found[cell] = path
    return found


def elements(path):
    """Element lines of a netlist, without comments."""
    return [line.strip() for line in Path(path).read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("*")]


def resistors(path):
    return sum(1 for line in elements(path) if line[0] in "Rr")
