# ----------------------------------------------------------------------------
# latch.py  decks and readings of a transparent latch
# ----------------------------------------------------------------------------
"""Enable arc, held leakage, and setup, hold and pulse width by bisection."""

import re
from dataclasses import dataclass
from pathlib import Path

from sleepshift.char import sim
from sleepshift.char.corners import header

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------
CONSTRAINT_SLEWS = (0.01, 0.2, 1.5)   # ns, 20% to 80%, points of the delay grid
BISECTIONS       = 14
QUICK_NS         = 0.05               # slew of edges that only set up a trial
HOLD_NS          = 1.0                # wait after such an edge
HEAD_NS          = 2.0                # data ahead of the enable at the passing end of a bracket
TAIL_NS          = 0.5                # data behind the closed enable at the failing end
WIDTH_NS         = 2.0                # widest pulse of the width bracket beyond its edges
AFTER_NS         = 2.0                # wait after the last edge of a constraint trial
SHARE            = 0.1                # share of the supply from a rail that still counts as that level
KINDS            = ("setup", "hold", "width")
EDGES            = ("rise", "fall")   # edge of the data pin


def check(found):
    """The record's latch, if the characteriser can take it."""
    latch = found.latch
    if latch is None:
        raise sim.CharError(f"{found.name}: the record has no latch")
    if latch.transparent != 1:
        raise sim.CharError(f"{found.name}: the characteriser takes latches that pass data while the enable is high")
    if found.inputs != (latch.data, latch.enable) and found.inputs != (latch.enable, latch.data):
        raise sim.CharError(f"{found.name}: inputs {' '.join(found.inputs)} are not the latch's data and enable alone")
    return latch


def check_slews(slews=CONSTRAINT_SLEWS):
    if len(slews) < 2 or list(slews) != sorted(set(slews)):
        raise sim.CharError("constraint slews are not two or more rising values")
    missing = [slew for slew in slews if slew not in sim.SLEWS]
    if missing:
        raise sim.CharError(f"constraint slews {missing} are not points of the delay grid")


def _instance(cell, ports, suffix=""):
    return f"xdut{suffix} {' '.join(port.lower() + suffix for port in ports)} {cell}"


def _supplies(suffix=""):
    return "\n".join(f"v{name}{suffix} {name}{suffix} 0 {value}" for name, value in
                     (("vgnd", "0"), ("vnb", "0"), ("vpb", "{vdd}"), ("vpwr", "{vdd}")))


# ----------------------------------------------------------------------------
# Enable arc: the enable opens on the other stored value, twice per point
# ----------------------------------------------------------------------------
# per point and measured edge k: the enable falls at tfk, the data moves at
# tdk while the latch holds, and the enable rises at tk and turns the output
EXTRA = ("qfall1", "qfall2", "xstart1", "xstart2")


def enable_times(slew, load, settle_base=sim.SETTLE_NS):
    """Times (s) of one point of the enable deck."""
    ramp, quick = slew * sim.RAMP * 1e-9, QUICK_NS * sim.RAMP * 1e-9
    settle = sim.settle_ns(load, settle_base) * 1e-9
    times = {"ramp": ramp, "quick": quick, "tf1": sim.START_NS * 1e-9}
    times["td1"] = times["tf1"] + ramp + HOLD_NS * 1e-9
    times["t1"]  = times["td1"] + quick + HOLD_NS * 1e-9
    times["tf2"] = times["t1"] + ramp + settle
    times["td2"] = times["tf2"] + ramp + HOLD_NS * 1e-9
    times["t2"]  = times["td2"] + quick + HOLD_NS * 1e-9
    times["stop"] = times["t2"] + ramp + settle
    return times


def enable_deck(cell, ports, netlist, corner, options, latch, output, slews=sim.SLEWS, loads=sim.LOADS,
                settle_base=sim.SETTLE_NS, points=None):
    sim.check_grid(slews, loads)
    points = sim.grid_points(slews, loads, points)
    enable, data, out = latch.enable.lower(), latch.data.lower(), output.lower()
    lines = [f"* sleepshift characterisation of {cell}, {latch.enable} opening on the held value, "
             f"corner {corner.name}",
             header(corner, options), f'.include "{Path(netlist).resolve()}"', _instance(cell, ports), _supplies(),
             ".param ramp=1e-10 quick=1e-10 tf1=2e-10 td1=1e-9 t1=2e-9 tf2=4e-9 td2=5e-9 t2=6e-9 cl=1e-15",
             f"v{enable} {enable} 0 pwl(0 {{vdd}} {{tf1}} {{vdd}} {{tf1+ramp}} 0 {{t1}} 0 {{t1+ramp}} {{vdd}} "
             f"{{tf2}} {{vdd}} {{tf2+ramp}} 0 {{t2}} 0 {{t2+ramp}} {{vdd}})",
             f"v{data} {data} 0 pwl(0 0 {{td1}} 0 {{td1+quick}} {{vdd}} {{td2}} {{vdd}} {{td2+quick}} 0)",
             f"cload {out} 0 {{cl}}", sim.OPTIONS, ".control", "set num_threads=1"]
    half = corner.vdd / 2
    for i, j in points:
        slew, load = slews[i], loads[j]
        times = enable_times(slew, load, settle_base)
        ramp = times["ramp"]
        step = max(ramp / 50, 1e-13)
        tmax = max(1e-12, min(ramp / 10, sim.output_slew_ns(load) * 1e-9 / 20))
        lines += [f"alterparam {name}={times[name]:.6e}" for name in
                  ("ramp", "quick", "tf1", "td1", "t1", "tf2", "td2", "t2")]
        lines += [f"alterparam cl={load * 1e-12:.6e}", "reset", f"tran {step:.4e} {times['stop']:.6e} 0 {tmax:.4e}"]
        measures = []
        for edge, (start, end, fall, moved) in enumerate(((times["t1"], times["tf2"], times["tf1"], times["td1"]),
                                                          (times["t2"], times["stop"], times["tf2"], times["td2"])), 1):
            td = f"{start:.6e}"
            lines += [
                f"meas tran tin{edge} when v({enable})={half:.6g} cross=1 td={td}",
                f"meas tran tout{edge} when v({out})={half:.6g} cross=1 td={td}",
                f"meas tran xa{edge} when v({out})={0.2 * corner.vdd:.6g} cross=1 td={td}",
                f"meas tran xb{edge} when v({out})={0.8 * corner.vdd:.6g} cross=1 td={td}",
                f"meas tran qin{edge} integ i(v{enable}) from={td} to={end:.6e}",
                f"meas tran qpwr{edge} integ i(vvpwr) from={td} to={end:.6e}",
                f"meas tran qpb{edge} integ i(vvpb) from={td} to={end:.6e}",
                f"meas tran xend{edge} find v({out}) at={end - 1e-12:.6e}",
                f"meas tran qfall{edge} integ i(v{enable}) from={fall:.6e} to={moved:.6e}",
                f"meas tran xstart{edge} find v({out}) at={td}",
            ]
            measures += [f"tin{edge}", f"tout{edge}", f"xa{edge}", f"xb{edge}", f"qin{edge}",
                         f"qpwr{edge}", f"qpb{edge}", f"xend{edge}", f"qfall{edge}", f"xstart{edge}"]
        lines.append(f'echo "point {i} {j} ' + " ".join(f"{m}=$&{m}" for m in measures) + '"')
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_enable(log, corner, slews=sim.SLEWS, loads=sim.LOADS, chosen=None):
    """Points of the enable deck: each edge turns the output from the value it held.

    charge_in holds the mean charge of the two rising and of the two falling
    enable edges.
    """
    points = sim.read_arc(log, corner, slews, loads, chosen=chosen, extra=EXTRA)
    for (i, j), point in points.items():
        for edge, held in ((1, 0), (2, 1)):
            level = point.extra[f"xstart{edge}"] / corner.vdd
            if abs(level - held) > SHARE:
                raise sim.CharError(f"point {i} {j}: the output was at {point.extra[f'xstart{edge}']:.3f} V before "
                                    f"enable edge {edge}, not holding {held}")
        point.charge_in = ((point.charge_in[0] + point.charge_in[1]) / 2,
                           -(point.extra["qfall1"] + point.extra["qfall2"]) / 2)
    return points


# ----------------------------------------------------------------------------
# Leakage: one instance per state, a held value set by .nodeset
# ----------------------------------------------------------------------------
def output_level(latch, state):
    """Level of the output in a state of the record."""
    if state.levels[latch.enable] == latch.transparent:
        return state.levels[latch.data]
    return state.stored


def leakage_deck(cell, ports, netlist, corner, options, latch, states, output):
    inputs = sorted(states[0].levels)
    lines = [f"* sleepshift leakage of {cell}, corner {corner.name}, one instance per state", header(corner, options),
             f'.include "{Path(netlist).resolve()}"']
    for k, state in enumerate(states):
        suffix = str(k)
        lines += [_instance(cell, ports, suffix), _supplies(suffix)]
        for name in inputs:
            lines.append(f"v{name.lower()}{suffix} {name.lower()}{suffix} 0 {corner.vdd if state.levels[name] else 0}")
        lines.append(f"cload{suffix} {output.lower()}{suffix} 0 1e-15")
        if state.stored is not None:
            volts = {node: corner.vdd * level for node, level in sorted(latch.nodes(state.stored).items())}
            lines.append(".nodeset " + " ".join(f"v(xdut{suffix}.{node})={value:g}" for node, value in volts.items()))
    lines += [".control", "set num_threads=1", "op"]
    for k in range(len(states)):
        lines.append(f'echo "state {k} ' + " ".join(f"{supply}=$&i(v{supply.lower()}{k})" for supply in sim.SUPPLIES)
                     + f' x=$&v({output.lower()}{k})"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_leakage(log, corner, latch, states):
    """Supply currents of each state; the output must sit at the state's level."""
    for line in log.splitlines():
        if "nodeset" in line.lower() and "ignored" in line.lower():
            raise sim.CharError(f"leakage: ngspice ignored a node set: {line.strip()}")
    readings = sim.read_leakage(log, len(states))
    for k, state in enumerate(states):
        wanted = output_level(latch, state)
        level = readings[k]["x"] / corner.vdd
        if abs(level - wanted) > SHARE:
            raise sim.CharError(f"leakage state {k} ({state.levels}, stored {state.stored}): the output is at "
                                f"{readings[k]['x']:.3f} V, not {wanted}")
    return readings


# ----------------------------------------------------------------------------
# Setup, hold and pulse width: a bisection inside one ngspice run
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Trial:
    """One bracket: offsets low (fails) and high (passes), and the times around them (s)."""
    low:    float
    high:   float
    enable: float      # 50% point of the enable edge that the offset is taken from
    stop:   float


def bracket(kind, related, constrained):
    """The bracket of one kind of trial at the related and constrained slews (ns).

    setup: the data's 50% point lies the offset before the enable falls.
    hold: the data's 50% point lies the offset after the enable falls.
    width: the enable is high for the offset, 50% to 50%, the data moved before.
    """
    rr, rc = related * sim.RAMP * 1e-9, constrained * sim.RAMP * 1e-9
    start, head, tail, after = sim.START_NS * 1e-9, HEAD_NS * 1e-9, TAIL_NS * 1e-9, AFTER_NS * 1e-9
    if kind == "setup":
        low, high = -(rr + rc) / 2 - tail, (rr + rc) / 2 + head
        enable = start + rc / 2 + high
        stop = enable + max(rr / 2, -low + rc / 2) + after
    elif kind == "hold":
        low, high = -(rr + rc) / 2 - head, (rr + rc) / 2 + tail
        enable = start + rc / 2 - low
        stop = enable + high + rc / 2 + after
    elif kind == "width":
        # the pulse can be no narrower than its own two edges
        low, high = rr * 1.001, rr + WIDTH_NS * 1e-9
        quick = QUICK_NS * sim.RAMP * 1e-9
        enable = start + 2 * quick + 2 * HOLD_NS * 1e-9 + rr / 2
        stop = enable + high + rr / 2 + after
    else:
        raise sim.CharError(f"no constraint kind {kind}")
    return Trial(low, high, enable, stop)


def _sources(kind, enable, data):
    """The enable and data sources of a kind of trial, in parameters."""
    if kind == "setup":
        return [f"v{enable} {enable} 0 pwl(0 {{vdd}} {{te-rr/2}} {{vdd}} {{te+rr/2}} 0)",
                f"v{data} {data} 0 pwl(0 {{vold}} {{te-off-rc/2}} {{vold}} {{te-off+rc/2}} {{vnew}})"]
    if kind == "hold":
        return [f"v{enable} {enable} 0 pwl(0 {{vdd}} {{te-rr/2}} {{vdd}} {{te+rr/2}} 0)",
                f"v{data} {data} 0 pwl(0 {{vold}} {{te+off-rc/2}} {{vold}} {{te+off+rc/2}} {{vnew}})"]
    return [f"v{enable} {enable} 0 pwl(0 {{vdd}} {{t0}} {{vdd}} {{t0+rq}} 0 {{te-rr/2}} 0 {{te+rr/2}} {{vdd}} "
            f"{{te+off-rr/2}} {{vdd}} {{te+off+rr/2}} 0)",
            f"v{data} {data} 0 pwl(0 {{vold}} {{t0+rq+hw}} {{vold}} {{t0+2*rq+hw}} {{vnew}})"]


def _passes(kind, edge, out, vdd, stop, name):
    """ngspice lines that set the variable name to 1 where the trial passes, else 0."""
    new = 1 if edge == "rise" else 0
    if kind == "hold":
        # the output stays near its old level all along
        measure = f"meas tran level {'max' if new else 'min'} v({out}) from=0 to={stop:.6e}"
        test = f"level < {SHARE * vdd:.6g}" if new else f"level > {(1 - SHARE) * vdd:.6g}"
    else:
        measure = f"meas tran level find v({out}) at={stop - 1e-12:.6e}"
        test = f"level > {(1 - SHARE) * vdd:.6g}" if new else f"level < {SHARE * vdd:.6g}"
    return [measure, f"if {test}", f"set {name} = 1", "else", f"set {name} = 0", "end"]


def constraint_deck(kind, cell, ports, netlist, corner, options, latch, output, related,
                    slews=CONSTRAINT_SLEWS, steps=BISECTIONS):
    """Both data edges at every constrained slew, for one related slew index.

    A width trial has no constrained slew; its lines name index 0.
    """
    check_slews(slews)
    if not 0 <= related < len(slews):
        raise sim.CharError(f"related slew index {related} lies outside {len(slews)} slews")
    if not steps >= 1:
        raise sim.CharError(f"{steps} bisection steps")
    enable, data, out = latch.enable.lower(), latch.data.lower(), output.lower()
    lines = [f"* sleepshift {kind} of {cell}, {latch.data} against {latch.enable} at slew {slews[related]} ns, "
             f"corner {corner.name}",
             header(corner, options), f'.include "{Path(netlist).resolve()}"', _instance(cell, ports), _supplies(),
             ".param rr=1e-10 rc=1e-10 rq=1e-10 te=1e-9 t0=2e-10 hw=1e-9 off=0 vold=0 vnew=0",
             *_sources(kind, enable, data), f"cload {out} 0 {sim.LOADS[0] * 1e-12:.6e}",
             sim.OPTIONS, ".control", "set num_threads=1"]
    constrained = [0] if kind == "width" else range(len(slews))
    for edge in EDGES:
        old, new = (0, corner.vdd) if edge == "rise" else (corner.vdd, 0)
        for j in constrained:
            rc_slew = QUICK_NS if kind == "width" else slews[j]
            trial = bracket(kind, slews[related], rc_slew)
            rr, rc = slews[related] * sim.RAMP * 1e-9, rc_slew * sim.RAMP * 1e-9
            step = max(min(rr, rc) / 50, 1e-13)
            tmax = max(1e-12, min(rr, rc) / 10, 1e-11)
            run = ["reset", f"tran {step:.4e} {trial.stop:.6e} 0 {tmax:.4e}"]
            lines += [f"alterparam rr={rr:.6e}", f"alterparam rc={rc:.6e}",
                      f"alterparam rq={QUICK_NS * sim.RAMP * 1e-9:.6e}", f"alterparam te={trial.enable:.6e}",
                      f"alterparam t0={sim.START_NS * 1e-9:.6e}", f"alterparam hw={HOLD_NS * 1e-9:.6e}",
                      f"alterparam vold={old:g}", f"alterparam vnew={new:g}",
                      f"set low = {trial.low:.6e}", f"set high = {trial.high:.6e}"]
            for end in ("high", "low"):
                lines += [f"alterparam off = ${end}", *run,
                          *_passes(kind, edge, out, corner.vdd, trial.stop, "top" if end == "high" else "bottom"),
                          "destroy all"]
            lines += [f"repeat {steps}", "let middle = ($low + $high) / 2", 'set off = "$&middle"',
                      "alterparam off = $off", *run, *_passes(kind, edge, out, corner.vdd, trial.stop, "passed"),
                      "if $passed", 'set high = "$off"', "else", 'set low = "$off"', "end", "destroy all", "end"]
            lines.append(f'echo "constraint {kind} {edge} {related} {j} top=$top bottom=$bottom '
                         f'low=$low high=$high floor={trial.low:.6e}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


_LINE = re.compile(r"^constraint (\w+) (\w+) (\d+) (\d+) (.*)$")
_WORDS = ("top", "bottom", "low", "high", "floor")


def read_constraints(log, kind, related, count):
    """{(data edge, constrained index): ns} of one constraint run.

    The top of each bracket must pass, and its bottom fail, but for a width
    whose pulse passes as narrow as its own edges: that is its value.
    """
    found = {}
    for line in log.splitlines():
        match = _LINE.match(line.strip())
        if not match:
            continue
        where = f"{kind} line '{line.strip()}'"
        if match.group(1) != kind or match.group(2) not in EDGES or int(match.group(3)) != related:
            raise sim.CharError(f"{where}: not a line of this run")
        j = int(match.group(4))
        if not 0 <= j < count:
            raise sim.CharError(f"{where}: constrained index {j} lies outside {count}")
        values = {}
        for word in match.group(5).split():
            name, _, text = word.partition("=")
            try:
                values[name] = float(text)
            except ValueError:
                raise sim.CharError(f"{where}: unread value '{word}'") from None
        if sorted(values) != sorted(_WORDS):
            raise sim.CharError(f"{where}: values {sorted(values)}, not {sorted(_WORDS)}")
        key = (match.group(2), j)
        if key in found:
            raise sim.CharError(f"{where}: read twice")
        if values["top"] != 1:
            raise sim.CharError(f"{where}: fails at the passing end of its bracket")
        if values["bottom"] == 1 and kind != "width":
            raise sim.CharError(f"{where}: passes at the failing end of its bracket")
        if not values["low"] < values["high"]:
            raise sim.CharError(f"{where}: the bracket closed the wrong way")
        found[key] = (values["floor"] if values["bottom"] == 1 else values["high"]) * 1e9
    expected = {(edge, j) for edge in EDGES for j in range(count)}
    if set(found) != expected:
        raise sim.CharError(f"{kind} at related index {related}: {len(expected - set(found))} of {len(expected)} "
                            "brackets have no reading")
    return found


def widest(widths):
    """The minimum pulse width that serves both data edges: the larger of the two."""
    if sorted(widths) != sorted(EDGES):
        raise sim.CharError(f"pulse widths of {sorted(widths)}, not of both data edges")
    return max(widths.values())
