# ----------------------------------------------------------------------------
# __main__.py  run our cells and the kit cells on one set of benches
# ----------------------------------------------------------------------------
"""Command line: python3 -m sleepshift.compare [--work DIR] [--csv FILE] [--rst FILE]"""

import argparse
import dataclasses
import datetime
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from sleepshift import logic
from sleepshift.benches import floating, static, vpwrin_min
from sleepshift.char import __main__ as characteriser
from sleepshift.char import corners as corner_data
from sleepshift.char import sim
from sleepshift.char.arcs import Arc, arcs_of, slowest
from sleepshift.compare import document, kit, report
from sleepshift.compare.report import ReportError, Row, csv_text, largest, paired
from sleepshift.contacts import magic
from sleepshift.rules import ROOT

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------
JOBS           = 2                      # ngspice processes at once
POINTS         = ((0, 0), (2, 2), (6, 6))
FLOAT_TEMPS    = (-40, 25, 100)
FLOOR_TEMPS    = (-40, 100)
FLOOR_HIGH_VDD = 1.95
FF_VDD         = 1.95
FF_VPWRIN      = 1.20
HOT            = 100


class CompareError(RuntimeError):
    """A run of the comparison that failed or cannot be read."""


def conditions(spec=None):
    """Corners of each bench, named as the CSV names them."""
    found = corner_data.load(spec) if spec else corner_data.load()
    if "tt" not in found or "ss" not in found:
        raise CompareError("the specification has no tt or ss corner")
    tt, ss = found["tt"], found["ss"]
    ff = corner_data.Corner("ff_100C_1v95", "ff", FF_VDD, HOT, params={"vpwrin": FF_VPWRIN})

    def at(corner, temp):
        return dataclasses.replace(corner, name=f"{corner.process}_{temp:g}C", temp=float(temp))

    def high(corner):
        return dataclasses.replace(corner, name=f"{corner.name}_{FLOOR_HIGH_VDD:.2f}".replace(".", "v"),
                                   vdd=FLOOR_HIGH_VDD)

    return {
        "static":   {"tt_25C": at(tt, 25), "tt_100C": at(tt, HOT), "ss_100C": at(ss, ss.temp), ff.name: ff},
        "floating": {at(corner, temp).name: at(corner, temp) for corner in (tt, ss) for temp in FLOAT_TEMPS},
        "floor":    {floor.name: floor for temp in FLOOR_TEMPS for floor in (at(ss, temp), high(at(ss, temp)))},
        "arcs":     {at(tt, tt.temp).name: at(tt, tt.temp), at(ss, ss.temp).name: at(ss, ss.temp)},
    }


# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------
@dataclass
class Job:
    """One bench run of one side of a pair at one condition."""

    kind:      str
    pair:      kit.Pair
    side:      str             # ours or kit
    condition: str
    action:    object          # callable returning the readings
    runs:      int = 1         # ngspice processes it starts
    pin:       str = ""
    result:    object = None

    @property
    def key(self):
        return (self.kind, self.pair.ours, self.side, self.condition, self.pin)

    def __call__(self):
        try:
            self.result = self.action()
        except (static.BenchError, sim.CharError, magic.MagicError, OSError, ValueError) as error:
            raise CompareError(f"{self.kind} of {self.name} at {self.condition} {self.pin}: {error}") from error
        return self

    @property
    def name(self):
        return self.pair.ours if self.side == "ours" else self.pair.wrapper


def header_file(folder, corner, options):
    path = Path(folder) / f"{corner.name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {corner.name}, written by sleepshift.compare\n" + corner_data.header(corner, options))
    return path


def vin_of(cell, corner):
    return float(corner.params["vpwrin"]) if cell.input_supply else None


# ----------------------------------------------------------------------------
# Arcs of a pair
# ----------------------------------------------------------------------------
# the characteriser's decks name the output X
DECK_OUTPUT = "X"


def data_pin(pair):
    """The input whose arc is taken over the grid: a latch's data, else A."""
    return pair.kit.latch.data if pair.latch else "A"


def pair_arcs(pair):
    """Arcs of our cell's function; a latch's arcs are taken with its enable at the transparent level."""
    output, function = logic.function_of(pair.ours)
    arcs = arcs_of(output, function)
    if not pair.latch:
        return arcs
    latch = pair.kit.latch
    return [Arc(arc.pin, arc.output, arc.sense, [{**side, latch.enable: latch.transparent} for side in arc.sides])
            for arc in arcs]


def grid_with(grid, value):
    """A grid of as many points that holds value, and the index of value in it."""
    if value in grid:
        return tuple(grid), list(grid).index(value)
    values = sorted(set(grid) | {value})
    values.remove(values[-1] if values[-1] != value else values[0])
    return tuple(values), values.index(value)


def shifter_point():
    """Slews, loads and the (i, j) of the shifters' delay point off the grid."""
    slews, i = grid_with(sim.SLEWS, report.SHIFTER_RAMP_NS / sim.RAMP)
    loads, j = grid_with(sim.LOADS, report.SHIFTER_LOAD_PF)
    sim.check_grid(slews, loads)
    return slews, loads, (i, j)


def shifter_corner(chosen):
    """The arc corner of the shifters' delay point."""
    if report.SHIFTER_CORNER not in chosen["arcs"]:
        raise CompareError(f"no arc corner {report.SHIFTER_CORNER} for the shifters' delay point")
    return chosen["arcs"][report.SHIFTER_CORNER]


def deck_ports(ports, output):
    """Ports as the characteriser's decks wire them, the output on their net x."""
    if output not in ports:
        raise CompareError(f"no output port {output} among {' '.join(ports)}")
    if output != DECK_OUTPUT and DECK_OUTPUT in ports:
        raise CompareError(f"ports {' '.join(ports)} hold both {output} and {DECK_OUTPUT}")
    return [DECK_OUTPUT if port == output else port for port in ports]


def arc_states(arcs):
    """Input states at both ends of every arc and side, once each, in order."""
    found = []
    for arc in arcs:
        for side in arc.sides:
            for level in (0, 1):
                state = {**side, arc.pin: level}
                if state not in found:
                    found.append(state)
    return found


def static_action(name, cell, folder, header, netlist, corner):
    def action():
        cell_, _, results = static.run(name, folder, header, netlist, corner.vdd, vin_of(cell, corner),
                                       corner.temp, cell=cell)
        return results, static.figures(cell_, results)
    return action


def floating_action(name, cell, clamp, loose, enable, folder, header, netlist, corner):
    def action():
        _, sweeps = floating.run(name, folder, header, netlist, corner.vdd, corner.temp, cell=cell, clamp=clamp,
                                 loose=loose, enable=enable)
        return floating.greatest(sweeps, "current"), floating.greatest(sweeps, "error")
    return action


def floor_action(name, folder, header, netlist, corner, slow):
    def action():
        _, found = vpwrin_min.run(name, folder, header, netlist, corner.vdd, float(corner.params["vpwrin"]),
                                  corner.process, corner.temp, slow=slow)
        figures = vpwrin_min.figures(found, corner.vdd)
        missing = [figure for figure, value in figures if value is None]
        if missing:
            raise static.BenchError(f"no step passed for {', '.join(missing)}")
        return dict(figures)
    return action


def delay_arc(pair):
    """The arc from A of a shifter."""
    found = [arc for arc in pair_arcs(pair) if arc.pin == data_pin(pair)]
    if len(found) != 1:
        raise CompareError(f"{pair.ours}: {len(found)} arcs from {data_pin(pair)}")
    return found[0]


def arc_action(name, ours, pin, sides, folder, netlist, corner, options, points, slews=sim.SLEWS,
               loads=sim.LOADS):
    def action():
        ports = deck_ports(static.subckt_ports(netlist, name), static.CELLS[ours].output)
        supply = characteriser.INPUT_SUPPLY.get(ours)
        levels = characteriser.LEVELS.get(ours, {})
        readings = {}
        for side in sides:
            tag = "_".join(f"{k}{v}" for k, v in sorted(side.items())) or "alone"
            deck = sim.arc_deck(name, ports, netlist, corner, options, pin, side, slews, loads, levels=levels,
                                input_supply=supply, settle_base=characteriser.SETTLE.get(ours, sim.SETTLE_NS),
                                points=points)
            log = sim.run(deck, Path(folder) / f"{pin}_{tag}")
            readings[tuple(sorted(side.items()))] = (side, sim.read_arc(log, corner, slews, loads,
                                                                        input_supply=supply, chosen=points))
        return readings
    return action


def leakage_action(name, ours, folder, netlist, corner, options, states=None):
    """Supply currents of the function's states, or of the states given (a latch's, with its enable set)."""
    def action():
        ports = deck_ports(static.subckt_ports(netlist, name), static.CELLS[ours].output)
        _, function = logic.function_of(ours)
        supply = characteriser.INPUT_SUPPLY.get(ours)
        chosen = list(function.states()) if states is None else states
        deck = sim.leakage_deck(name, ports, netlist, corner, options, chosen, characteriser.LEVELS.get(ours, {}),
                                supply)
        log = sim.run(deck, folder)
        if states is None:
            _, currents = characteriser.leakage_entries(log, corner, function, supply)
            return currents
        readings = sim.read_leakage(log, len(chosen), supply)
        supplies = sim.SUPPLIES + ((supply,) if supply else ())
        return {tuple(sorted(state.items())): {pin: -readings[k][pin] for pin in supplies}
                for k, state in enumerate(chosen)}
    return action


def plan(pairs, netlists, work, options, chosen):
    """Jobs of every pair; netlists maps (side, use) to {cell or wrapper: path}."""
    jobs = []
    headers = {}

    def header(corner):
        if corner.name not in headers:
            headers[corner.name] = header_file(Path(work) / "headers", corner, options)
        return headers[corner.name]

    for pair in pairs:
        ours_cell = static.CELLS[pair.ours]
        for side, name, cell in (("ours", pair.ours, ours_cell), ("kit", pair.wrapper, pair.kit)):
            dc = netlists[(side, "dc")][name]
            tran = netlists[(side, "tran")][name]
            base = Path(work) / "runs" / name
            for corner in chosen["static"].values():
                jobs.append(Job("static", pair, side, corner.name,
                                static_action(name, cell, base / "static" / corner.name, header(corner), dc, corner)))
            if pair.floats:
                clamp = floating.CLAMPS[pair.ours] if side == "ours" else pair.clamp
                loose = floating.FLOAT_NODES.get(pair.ours, ()) if side == "ours" else ()
                for corner in chosen["floating"].values():
                    jobs.append(Job("floating", pair, side, corner.name,
                                    floating_action(name, cell, clamp, loose, floating.ENABLES[pair.ours],
                                                    base / "floating" / corner.name,
                                                    header(corner), dc, corner)))
            if pair.shifter:
                for corner in chosen["floor"].values():
                    searches = 1 if corner.process == vpwrin_min.SKEWED else 2
                    jobs.append(Job("floor", pair, side, corner.name,
                                    floor_action(name, base / "floor" / corner.name, header(corner), tran, corner,
                                                 slow=side == "ours"), runs=searches))
            arcs = pair_arcs(pair)
            states = arc_states(arcs) if pair.latch else None
            for corner in chosen["arcs"].values():
                jobs.append(Job("leakage", pair, side, corner.name,
                                leakage_action(name, pair.ours, base / "leakage" / corner.name, tran, corner,
                                               options, states)))
                for arc in arcs:
                    points = POINTS if arc.pin == data_pin(pair) else POINTS[:1]
                    jobs.append(Job("arc", pair, side, corner.name,
                                    arc_action(name, pair.ours, arc.pin, arc.sides, base / "arcs" / corner.name,
                                               tran, corner, options, points),
                                    runs=len(arc.sides), pin=arc.pin))
            if pair.shifter:
                corner = shifter_corner(chosen)
                slews, loads, point = shifter_point()
                arc = delay_arc(pair)
                jobs.append(Job("delay", pair, side, corner.name,
                                arc_action(name, pair.ours, arc.pin, arc.sides, base / "delay" / corner.name, tran,
                                           corner, options, [point], slews, loads),
                                runs=len(arc.sides), pin=arc.pin))
    return jobs


def run_jobs(jobs, workers=JOBS, progress=None):
    """Run every job, at most workers at once; the first failure stops the rest."""
    failed = threading.Event()
    lock = threading.Lock()
    done = []

    def one(job):
        if failed.is_set():
            return None
        try:
            job()
        except CompareError:
            failed.set()
            raise
        with lock:
            done.append(job)
            if progress:
                progress(f"{len(done)}/{len(jobs)} {job.kind} {job.name} {job.condition} {job.pin}".rstrip())
        return job

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = [pool.submit(one, job) for job in jobs]
        for future in futures:
            future.result()
    return {job.key: job.result for job in jobs}


# ----------------------------------------------------------------------------
# Rows from the readings
# ----------------------------------------------------------------------------
def state_label(state, first_high):
    """A state named by its inputs, its input domain and the stored output where the cell holds one."""
    inputs = " ".join(f"{name}_{'high' if level else 'low'}" for name, level in state.levels.items())
    label = f"{inputs} {'domain_on' if state.domain_on else 'domain_off'}"
    if not state.domain_on and state.pair_high is not None:
        stored = state.pair_high == first_high
        label += f" stored_{'high' if stored else 'low'}"
    if state.stored is not None:
        label += f" stored_{'high' if state.stored else 'low'}"
    return label


def static_rows(pair, condition, ours, kit_, run):
    """Rows of one static condition from both sides' (results, figures)."""
    rows = []
    figures = {"i_max_pa": "static_max_pa", "i_in_max_pa": "static_input_max_pa",
               "i_off_domain_pa": "static_off_domain_max_pa"}
    ours_figures = {name: value for name, value, _ in ours[1]}
    kit_figures = {name: value for name, value, _ in kit_[1]}
    for name, figure in figures.items():
        if name in ours_figures or name in kit_figures:
            rows.append(Row(pair.ours, pair.kit_cell, figure, condition, ours_figures.get(name),
                            kit_figures.get(name), "pA", run))

    # largest over the input-domain-on states alone, as the specification's anchors were taken
    on = [{state_label(result.state, first): result.supply * 1e12 for result in results
           if result.state.domain_on} for results, first in ((ours[0], pair.first_high[0]), (kit_[0], pair.first_high[1]))]
    rows.append(Row(pair.ours, pair.kit_cell, "static_on_max_pa", condition, largest(on[0])[1], largest(on[1])[1],
                    "pA", run))

    per_state = []
    for results, first in ((ours[0], pair.first_high[0]), (kit_[0], pair.first_high[1])):
        per_state.append({state_label(result.state, first): result for result in results})
    for label, mine, theirs in paired(per_state[0], per_state[1]):
        rows.append(Row(pair.ours, pair.kit_cell, "static_pa", f"{condition} {label}",
                        None if mine is None else mine.supply * 1e12, None if theirs is None else theirs.supply * 1e12,
                        "pA", run))
        if pair.shifter and (mine is None or mine.state.domain_on):
            rows.append(Row(pair.ours, pair.kit_cell, "input_domain_pa", f"{condition} {label}",
                            None if mine is None else mine.domain * 1e12,
                            None if theirs is None else theirs.domain * 1e12, "pA", run))
    return rows


def floating_rows(pair, condition, ours, kit_, run):
    return [Row(pair.ours, pair.kit_cell, "floating_i_max_pa", condition, ours[0].current * 1e12,
                kit_[0].current * 1e12, "pA", run),
            Row(pair.ours, pair.kit_cell, "floating_x_error_v", condition, ours[1].error, kit_[1].error, "V", run)]


def floor_rows(pair, condition, ours, kit_, run):
    return [Row(pair.ours, pair.kit_cell, figure, condition, ours[figure], kit_[figure], "V", run)
            for figure in ours]


def point_name(condition, i, j):
    return f"{condition} slew_{sim.SLEWS[i]:g}ns load_{sim.LOADS[j] * 1000:g}fF"


def arc_figures(ours_name, arc, readings, corner, currents, points):
    """{(figure, i, j): value} of one arc: delay, slew and energy of the slowest side per output edge."""
    settle = characteriser.SETTLE.get(ours_name, sim.SETTLE_NS)
    per_edge = {"rise": {}, "fall": {}}
    for key, (side, found) in readings.items():
        for (i, j), point in found.items():
            for edge in (0, 1):
                output_edge, values = characteriser.edge_figures(arc, side, point, edge, corner, currents, settle)
                per_edge[output_edge].setdefault(key, {})[(i, j)] = values
    figures = {}
    for output_edge, tables in per_edge.items():
        chosen = slowest({key: {p: v[:2] for p, v in table.items()} for key, table in tables.items()})
        for (i, j), (delay, slew, key) in chosen.items():
            if (i, j) not in points:
                raise CompareError(f"point {i} {j} was read but not chosen")
            figures[(f"delay_{output_edge}_ns", i, j)] = delay
            figures[(f"slew_{output_edge}_ns", i, j)] = slew
            figures[(f"energy_{output_edge}_fj", i, j)] = tables[key][(i, j)][2] * 1000
    return figures


def capacitance_figures(ours_name, pin, readings, corner):
    side, found = next(iter(readings.values()))
    if (0, 0) not in found:
        raise CompareError(f"{pin}: no reading at the shortest transition and lightest load")
    swing = sim.level(corner, characteriser.LEVELS.get(ours_name, {}).get(pin, "vdd"))
    rise, fall = characteriser.capacitance(found[(0, 0)], swing)
    return {"cap_rise_ff": rise * 1000, "cap_fall_ff": fall * 1000}


def arc_rows(pair, corner, results, run):
    rows = []
    for arc in pair_arcs(pair):
        sides = {}
        for side in ("ours", "kit"):
            readings = results[("arc", pair.ours, side, corner.name, arc.pin)]
            currents = results[("leakage", pair.ours, side, corner.name, "")]
            data = arc.pin == data_pin(pair)
            points = POINTS if data else POINTS[:1]
            figures = arc_figures(pair.ours, arc, readings, corner, currents, points) if data else {}
            caps = capacitance_figures(pair.ours, arc.pin, readings, corner)
            sides[side] = (figures, caps)
        for figure in ("cap_rise_ff", "cap_fall_ff"):
            rows.append(Row(pair.ours, pair.kit_cell, figure, f"{corner.name} pin_{arc.pin}",
                            sides["ours"][1][figure], sides["kit"][1][figure], "fF", run))
        for key in sides["ours"][0]:
            figure, i, j = key
            if key not in sides["kit"][0]:
                raise CompareError(f"{pair.wrapper}: no {figure} at point {i} {j}")
            unit = "fJ" if figure.startswith("energy") else "ns"
            rows.append(Row(pair.ours, pair.kit_cell, figure, point_name(corner.name, i, j),
                            sides["ours"][0][key], sides["kit"][0][key], unit, run))
    return rows


def shifter_rows(pair, corner, results, run):
    """Delay and slew of both output edges at the shifters' delay point."""
    arc = delay_arc(pair)
    _, _, point = shifter_point()
    sides = {}
    for side in ("ours", "kit"):
        for kind, pin in (("delay", arc.pin), ("leakage", "")):
            if (kind, pair.ours, side, corner.name, pin) not in results:
                raise CompareError(f"{pair.ours}: no {kind} run of the {side} side at {corner.name}")
        readings = results[("delay", pair.ours, side, corner.name, arc.pin)]
        currents = results[("leakage", pair.ours, side, corner.name, "")]
        sides[side] = arc_figures(pair.ours, arc, readings, corner, currents, [point])
    rows = []
    for figure in ("delay_rise_ns", "delay_fall_ns", "slew_rise_ns", "slew_fall_ns"):
        key = (figure, *point)
        if key not in sides["ours"] or key not in sides["kit"]:
            raise CompareError(f"{pair.ours}: no {figure} at the shifters' delay point")
        rows.append(Row(pair.ours, pair.kit_cell, figure, report.SHIFTER_POINT, sides["ours"][key],
                        sides["kit"][key], "ns", run))
    return rows


def kit_area(cells):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CompareError("PDK_ROOT is not set")
    path = Path(pdk_root) / os.environ.get("PDK", "sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"
    if not path.is_file():
        raise CompareError(f"{path}: no kit LEF")
    text = path.read_text()
    total = 0.0
    for cell in cells:
        match = re.search(rf"(?ms)^MACRO {re.escape(cell)}\s*$.*?^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", text)
        if not match:
            raise CompareError(f"{path}: no SIZE of {cell}")
        total += float(match.group(1)) * float(match.group(2))
    return total


def rows_of(pairs, chosen, results, lef, run):
    rows = []
    for pair in pairs:
        try:
            area = characteriser.cell_area(lef, pair.ours)
        except sim.CharError as error:
            raise CompareError(str(error)) from error
        rows.append(Row(pair.ours, pair.kit_cell, "area_um2", "", area,
                        kit_area([part.cell for part in pair.parts]), "um2", run))
        for name in chosen["static"]:
            rows += static_rows(pair, name, results[("static", pair.ours, "ours", name, "")],
                                results[("static", pair.ours, "kit", name, "")], run)
        for corner in chosen["arcs"].values():
            rows += arc_rows(pair, corner, results, run)
        if pair.shifter:
            rows += shifter_rows(pair, shifter_corner(chosen), results, run)
        if pair.floats:
            for name in chosen["floating"]:
                rows += floating_rows(pair, name, results[("floating", pair.ours, "ours", name, "")],
                                      results[("floating", pair.ours, "kit", name, "")], run)
        if pair.shifter:
            for name in chosen["floor"]:
                rows += floor_rows(pair, name, results[("floor", pair.ours, "ours", name, "")],
                                   results[("floor", pair.ours, "kit", name, "")], run)
    return rows


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def commit():
    done = subprocess.run(["git", "rev-parse", "--short=10", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise CompareError("git cannot name the commit")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    return done.stdout.strip() + (" with uncommitted changes" if dirty else "")


def extractions(work, pairs):
    """Netlists of both sides: {(side, dc or tran): {name: path}}, and the kit extractions' comparison."""
    work = Path(work)
    ours = [pair.ours for pair in pairs]
    cells = kit.kit_cells(pairs)
    rc = kit.extract(kit.CONFIG, ours + cells, work / "extracted" / "rc", work / "extract_rc")
    config = kit.c_only_config(work / "compare_c.toml")
    c_only = kit.extract(config, cells, work / "extracted" / "c", work / "extract_c")
    wrappers_rc = kit.write_wrappers(work / "wrappers" / "rc", rc, pairs)
    wrappers_c = kit.write_wrappers(work / "wrappers" / "c", c_only, pairs)
    netlists = {("ours", "dc"): {cell: rc[cell] for cell in ours}, ("ours", "tran"): {cell: rc[cell] for cell in ours},
                ("kit", "dc"): wrappers_rc, ("kit", "tran"): wrappers_c}
    same = {cell: kit.elements(rc[cell])[1:] == kit.elements(c_only[cell])[1:] for cell in cells}
    resistors = {cell: (kit.resistors(rc[cell]), kit.resistors(c_only[cell])) for cell in cells}
    resistors |= {cell: (kit.resistors(rc[cell]), None) for cell in ours}
    return netlists, same, resistors


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sleepshift.compare")
    parser.add_argument("--work", default="build/compare", help="folder of extractions and runs")
    parser.add_argument("--lef", default="build/lef", help="folder of our LEF views (for areas)")
    parser.add_argument("--csv", default="doc/comparison.csv")
    parser.add_argument("--rst", default="doc/comparison.rst")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice processes at once")
    args = parser.parse_args(argv)

    started = time.monotonic()
    when = datetime.datetime.now(datetime.timezone.utc)
    try:
        revision = commit()
        run = f"sleepshift.compare {when:%Y-%m-%d} {revision.split()[0]}"
        chosen = conditions()
        options = corner_data.spice_options()
        netlists, same, resistors = extractions(args.work, kit.PAIRS)
        jobs = plan(kit.PAIRS, netlists, args.work, options, chosen)
        results = run_jobs(jobs, args.jobs, progress=lambda text: print(text, flush=True))
        rows = rows_of(kit.PAIRS, chosen, results, args.lef, run)
        wall = time.monotonic() - started
        facts = document.Facts(command="make compare", date=f"{when:%Y-%m-%d %H:%M} UTC", commit=revision,
                               wall_s=wall, ngspice_runs=sum(job.runs for job in jobs), jobs=args.jobs,
                               same_kit_extractions=same, resistors=resistors)
        text = document.rst(rows, facts, chosen)
        data = csv_text(rows)
    except (CompareError, kit.KitError, ReportError, corner_data.CornerError, static.BenchError,
            sim.CharError, logic.LogicError, OSError) as error:
        print(f"sleepshift.compare: {error}", file=sys.stderr)
        return 1

    for path, content in ((args.csv, data), (args.rst, text)):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(content)
        print(f"{path}: {len(content.splitlines())} lines")
    print(f"{sum(job.runs for job in jobs)} ngspice runs in {wall:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
