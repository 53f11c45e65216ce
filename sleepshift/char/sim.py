# ----------------------------------------------------------------------------
# sim.py  ngspice decks, runs and readings of the characteriser
# ----------------------------------------------------------------------------
"""One ngspice process per cell, corner and arc, stepping the grid."""

import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from sleepshift import ngspice as ngspice_setup
from sleepshift.char.corners import header

# ----------------------------------------------------------------------------
# Grid and measurement conditions
# ----------------------------------------------------------------------------
SLEWS = (0.01, 0.03, 0.08, 0.2, 0.45, 0.9, 1.5)            # ns, 20% to 80%
LOADS = (0.0005, 0.002, 0.006, 0.015, 0.035, 0.075, 0.13)  # pF
SLEW_RANGE = (0.01, 1.5)
LOAD_RANGE = (0.0005, 0.13)
RAMP = 1 / 0.6                   # 0% to 100% of a straight ramp, per 20% to 80%
START_NS = 0.2
SETTLE_NS = 2.0                  # time after an edge, plus SETTLE_NS_PER_PF per pF of load
SETTLE_NS_PER_PF = 40.0
TIMEOUT = 900
SUPPLIES = ("VPWR", "VPB", "VGND", "VNB")
OPTIONS = ".option method=gear reltol=1e-4"


def settle_ns(load, base=SETTLE_NS):
    return base + SETTLE_NS_PER_PF * load


def output_slew_ns(load):
    """A low guess of the output's 20% to 80% time, which bounds the time step."""
    return 0.01 + 8.0 * load


class CharError(RuntimeError):
    """A characterisation run that failed or cannot be read."""


def check_grid(slews=SLEWS, loads=LOADS):
    for name, values, (low, high) in (("slew", slews, SLEW_RANGE), ("load", loads, LOAD_RANGE)):
        if len(values) != 7:
            raise CharError(f"{name} grid has {len(values)} points, not 7")
        if list(values) != sorted(set(values)):
            raise CharError(f"{name} grid is not strictly rising")
        if values[0] < low - 1e-12 or values[-1] > high + 1e-12:
            raise CharError(f"{name} grid {values[0]}..{values[-1]} lies outside {low}..{high}")


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def read_ports(netlist, cell):
    """Port order of the cell's subcircuit in an extracted netlist."""
    path = Path(netlist)
    if not path.is_file():
        raise CharError(f"{path}: no extracted netlist")
    text = path.read_text()
    pattern = re.compile(r"^\.subckt[ \t]+(\S+)((?:[ \t]+\S+)*)[ \t]*\n(.*?)^\.ends\b",
                         re.MULTILINE | re.IGNORECASE | re.DOTALL)
    for match in pattern.finditer(text):
        if match.group(1) != cell:
            continue
        if not re.search(r"^X\S*\s.*sky130_fd_pr__", match.group(3), re.MULTILINE):
            raise CharError(f"{path}: {cell} holds no device")
        if re.search(r"^\+", match.group(3), re.MULTILINE) and not match.group(2).strip():
            raise CharError(f"{path}: {cell} lists its ports on continuation lines")
        return match.group(2).split()
    raise CharError(f"{path}: no complete subcircuit {cell}")


def _instance(cell, ports):
    return f"xdut {' '.join(port.lower() for port in ports)} {cell}"


def _supplies(input_supply=None):
    lines = ["vvgnd vgnd 0 0", "vvnb vnb 0 0", "vvpb vpb 0 {vdd}", "vvpwr vpwr 0 {vdd}"]
    if input_supply:
        lines.append(f"v{input_supply.lower()} {input_supply.lower()} 0 {{{input_supply.lower()}}}")
    return "\n".join(lines)


def level(corner, name):
    """Value of a drive level: 'vdd' or a corner parameter such as 'vpwrin'."""
    if name == "vdd":
        return corner.vdd
    if name not in corner.params:
        raise CharError(f"corner {corner.name} has no parameter {name}")
    return float(corner.params[name])


# ----------------------------------------------------------------------------
# Arc deck: one related pin, one side state, every grid point
# ----------------------------------------------------------------------------
@dataclass
class Point:
    slew:      float
    load:      float
    t_in:      tuple
    t_out:     tuple
    slew_out:  tuple
    charge_in: tuple
    energy:    tuple
    settled:   tuple
    extra:     dict = field(default_factory=dict)


def grid_points(slews=SLEWS, loads=LOADS, points=None):
    """(i, j) of the points to run, every point of the grid by default."""
    if points is None:
        return [(i, j) for i in range(len(slews)) for j in range(len(loads))]
    points = list(points)
    if not points:
        raise CharError("no grid point is chosen")
    if len(set(points)) != len(points):
        raise CharError("a grid point is chosen twice")
    for i, j in points:
        if not (0 <= i < len(slews) and 0 <= j < len(loads)):
            raise CharError(f"point {i} {j} lies outside the {len(slews)} x {len(loads)} grid")
    return points


def arc_deck(cell, ports, netlist, corner, options, pin, side, slews=SLEWS, loads=LOADS,
             levels=None, input_supply=None, settle_base=SETTLE_NS, points=None, output="X"):
    """levels maps an input to the parameter of its high level (default vdd)."""
    check_grid(slews, loads)
    points = grid_points(slews, loads, points)
    levels = levels or {}
    out = output.lower()
    high = levels.get(pin, "vdd")
    lines = [f"* sleepshift characterisation of {cell}, {pin} with {side or 'no side input'}, corner {corner.name}",
             header(corner, options), f'.include "{Path(netlist).resolve()}"', _instance(cell, ports),
             _supplies(input_supply), ".param ramp=1e-10 cl=1e-15 t1=2e-10 t2=1e-8",
             f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 {{t1}} 0 {{t1+ramp}} {{{high}}} {{t2}} {{{high}}} "
             f"{{t2+ramp}} 0)"]
    for name, value in sorted(side.items()):
        lines.append(f"v{name.lower()} {name.lower()} 0 {'{' + levels.get(name, 'vdd') + '}' if value else '0'}")
    lines += [f"cload {out} 0 {{cl}}", OPTIONS, ".control", "set num_threads=1"]
    half = corner.vdd / 2
    half_in = level(corner, high) / 2
    for i, j in points:
        slew, load = slews[i], loads[j]
        ramp = slew * RAMP * 1e-9
        t1 = START_NS * 1e-9
        t2 = t1 + ramp + settle_ns(load, settle_base) * 1e-9
        stop = t2 + ramp + settle_ns(load, settle_base) * 1e-9
        step = max(ramp / 50, 1e-13)
        tmax = max(1e-12, min(ramp / 10, output_slew_ns(load) * 1e-9 / 20))
        lines += [f"alterparam ramp={ramp:.6e}", f"alterparam t1={t1:.6e}", f"alterparam t2={t2:.6e}",
                  f"alterparam cl={load * 1e-12:.6e}", "reset",
                  f"tran {step:.4e} {stop:.6e} 0 {tmax:.4e}"]
        measures = []
        for edge, (start, end) in enumerate(((t1, t2), (t2, stop)), 1):
            td = f"{start:.6e}"
            lines += [
                f"meas tran tin{edge} when v({pin.lower()})={half_in:.6g} cross=1 td={td}",
                f"meas tran tout{edge} when v({out})={half:.6g} cross=1 td={td}",
                f"meas tran xa{edge} when v({out})={0.2 * corner.vdd:.6g} cross=1 td={td}",
                f"meas tran xb{edge} when v({out})={0.8 * corner.vdd:.6g} cross=1 td={td}",
                f"meas tran qin{edge} integ i(v{pin.lower()}) from={td} to={end:.6e}",
                f"meas tran qpwr{edge} integ i(vvpwr) from={td} to={end:.6e}",
                f"meas tran qpb{edge} integ i(vvpb) from={td} to={end:.6e}",
                f"meas tran xend{edge} find v({out}) at={end - 1e-12:.6e}",
            ]
            measures += [f"tin{edge}", f"tout{edge}", f"xa{edge}", f"xb{edge}", f"qin{edge}",
                         f"qpwr{edge}", f"qpb{edge}", f"xend{edge}"]
            if input_supply:
                source = f"v{input_supply.lower()}"
                lines.append(f"meas tran qin_supply{edge} integ i({source}) from={td} to={end:.6e}")
                measures.append(f"qin_supply{edge}")
        lines.append(f'echo "point {i} {j} ' + " ".join(f"{m}=$&{m}" for m in measures) + '"')
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


_POINT = re.compile(r"^point (\d+) (\d+) (.*)$")
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_PAIR = re.compile(r"(\w+)=(" + _NUMBER + r")$")
KEYS = [f"{name}{edge}" for edge in (1, 2) for name in
        ("tin", "tout", "xa", "xb", "qin", "qpwr", "qpb", "xend")]


def read_arc(log, corner, slews=SLEWS, loads=LOADS, input_supply=None, chosen=None, extra=()):
    """Points of an arc run's log (the chosen points, else the grid); any missing measure fails.

    extra names further measures that each point must hold, kept in Point.extra.
    """
    keys = KEYS + ([f"qin_supply{edge}" for edge in (1, 2)] if input_supply else []) + list(extra)
    points = {}
    for line in log.splitlines():
        match = _POINT.match(line.strip())
        if not match:
            continue
        i, j = int(match.group(1)), int(match.group(2))
        if not (0 <= i < len(slews) and 0 <= j < len(loads)):
            raise CharError(f"point {i} {j} lies outside the {len(slews)} x {len(loads)} grid")
        if (i, j) in points:
            raise CharError(f"point {i} {j} is read twice")
        values = {}
        for word in match.group(3).split():
            pair = _PAIR.match(word)
            if not pair:
                raise CharError(f"point {i} {j}: unread measure '{word}'")
            values[pair.group(1)] = float(pair.group(2))
        missing = [key for key in keys if key not in values]
        if missing:
            raise CharError(f"point {i} {j}: no value of {', '.join(missing)}")
        points[(i, j)] = _point(values, slews[i], loads[j], corner, input_supply)
        points[(i, j)].extra = {key: values[key] for key in extra}
    expected = set(grid_points(slews, loads, chosen))
    extra = sorted(set(points) - expected)
    if extra:
        raise CharError(f"point {extra[0][0]} {extra[0][1]} was read but not run")
    if set(points) != expected:
        raise CharError(f"{len(expected - set(points))} grid points have no reading")
    return points


def _point(values, slew, load, corner, input_supply=None):
    vdd = corner.vdd
    extra = [0.0, 0.0]
    if input_supply:
        supply = level(corner, input_supply.lower())
        extra = [-supply * values[f"qin_supply{edge}"] for edge in (1, 2)]
    return Point(
        slew, load,
        (values["tin1"], values["tin2"]),
        (values["tout1"], values["tout2"]),
        (abs(values["xb1"] - values["xa1"]), abs(values["xb2"] - values["xa2"])),
        (-values["qin1"], -values["qin2"]),
        (-vdd * (values["qpwr1"] + values["qpb1"]) + extra[0], -vdd * (values["qpwr2"] + values["qpb2"]) + extra[1]),
        (values["xend1"], values["xend2"]),
    )


# ----------------------------------------------------------------------------
# Leakage deck: every input state
# ----------------------------------------------------------------------------
def leakage_deck(cell, ports, netlist, corner, options, states, levels=None, input_supply=None):
    levels = levels or {}
    supplies = SUPPLIES + ((input_supply,) if input_supply else ())
    lines = [f"* sleepshift leakage of {cell}, corner {corner.name}", header(corner, options),
             f'.include "{Path(netlist).resolve()}"', _instance(cell, ports), _supplies(input_supply)]
    inputs = sorted(states[0])
    for name in inputs:
        lines.append(f"v{name.lower()} {name.lower()} 0 0")
    lines += ["cload x 0 1e-15", ".control", "set num_threads=1"]
    for k, state in enumerate(states):
        for name in inputs:
            high = level(corner, levels.get(name, "vdd"))
            lines.append(f"alter v{name.lower()} dc = {high if state[name] else 0}")
        lines.append("op")
        lines.append(f'echo "state {k} ' + " ".join(
            f"{supply}=$&i(v{supply.lower()})" for supply in supplies) + ' x=$&v(x)"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


_STATE = re.compile(r"^state (\d+) (.*)$")


def read_leakage(log, count, input_supply=None):
    supplies = set(SUPPLIES) | ({input_supply} if input_supply else set())
    states = {}
    for line in log.splitlines():
        match = _STATE.match(line.strip())
        if not match:
            continue
        values = {}
        for word in match.group(2).split():
            pair = _PAIR.match(word)
            if not pair:
                raise CharError(f"leakage state {match.group(1)}: unread value '{word}'")
            values[pair.group(1)] = float(pair.group(2))
        if set(values) != supplies | {"x"}:
            raise CharError(f"leakage state {match.group(1)}: values {sorted(values)}")
        if int(match.group(1)) in states:
            raise CharError(f"leakage state {match.group(1)} is read twice")
        states[int(match.group(1))] = values
    if sorted(states) != list(range(count)):
        raise CharError(f"leakage: {len(states)} of {count} states read")
    return states


# ----------------------------------------------------------------------------
# Running ngspice
# ----------------------------------------------------------------------------
def error_line(log):
    """The first line of an ngspice log that reports an error, or None."""
    for line in log.splitlines():
        lowered = line.lower()
        if ("error" in lowered and "reltol" not in lowered) or "could not find" in lowered or "failed" in lowered:
            return line.strip()
    return None


def run(deck_text, folder, ngspice="ngspice", stop=None):
    """Run one deck in its own folder, single-threaded; return the log."""
    folder = Path(folder)
    try:
        ngspice_setup.prepare(folder)
    except ngspice_setup.StartupError as error:
        raise CharError(str(error)) from error
    deck = folder / "deck.sp"
    deck.write_text(deck_text)
    try:
        code, log = ngspice_setup.execute([ngspice, "-b", deck.name], folder, TIMEOUT, stop)
    except FileNotFoundError as error:
        raise CharError(f"{folder}: ngspice cannot be started ({error})") from error
    except subprocess.TimeoutExpired:
        raise CharError(f"{deck}: ngspice ran past {TIMEOUT} s") from None
    except ngspice_setup.Stopped as error:
        raise CharError(str(error)) from None
    (folder / "run.log").write_text(log)
    first = error_line(log)
    if code != 0:
        shown = f"'{first}'" if first else "none in its log"
        raise CharError(f"{deck}: ngspice exited {code}, first error line {shown}")
    if first:
        raise CharError(f"{deck}: ngspice printed '{first}'")
    return log
