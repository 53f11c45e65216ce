# ----------------------------------------------------------------------------
# __main__.py  characterise the cells and write Liberty per corner
# ----------------------------------------------------------------------------
import argparse
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from sleepshift import cdl, kit, logic, record
from sleepshift.char import corners as corner_data
from sleepshift.char import latch, sim
from sleepshift.char.arcs import Arc, arcs_of, slowest
from sleepshift.rules import ROOT
from sleepshift.stage import Stage, StageError
from sleepshift.views import liberty, verilog

CELLS = tuple(record.library())

# inputs driven from another supply than VPWR, and that supply's pin
LEVELS = {name: {port: found.input_supply.lower() for port in found.inputs
                 if found.domain_of(port) == found.input_supply}
          for name, found in record.library().items() if found.input_supply}
INPUT_SUPPLY = {name: found.input_supply for name, found in record.library().items() if found.input_supply}

# A shifter's pair flips slowly at ss from the low input supply: each edge
# gets a longer window before the next
SETTLE = {name: found.settle_ns for name, found in record.library().items() if found.settle_ns is not None}


def roles(cell, inputs):
    """Liberty attributes of each input pin, space-separated."""
    found = record.get(cell)
    return {name: " ".join(found.port(name).liberty) for name in inputs}


def isolation(cell):
    """Whether Liberty marks the cell an isolation cell: it has an enable."""
    return record.get(cell).enable is not None


SETTLE_SHARE = 0.1
SPECIFY_POINT = (0.1, 0.005)     # ns, pF
SPECIFY_CORNER = "tt"


class Job:
    """One ngspice process: an arc of a cell at a corner, or its leakage."""

    def __init__(self, kind, cell, corner, deck, folder, pin=None, side=None):
        self.kind, self.cell, self.corner = kind, cell, corner
        self.deck, self.folder, self.pin, self.side = deck, folder, pin, side
        self.log = None

    def __call__(self, stop=None):
        self.log = sim.run(self.deck, self.folder, stop=stop)
        return self


def run_all(jobs, workers):
    """Run the jobs; the first failure stops the others and is raised."""
    stop = threading.Event()
    pool = ThreadPoolExecutor(max_workers=max(1, workers))
    futures = [pool.submit(job, stop) for job in jobs]
    done = []
    try:
        for future in as_completed(futures):
            done.append(future.result())
            print(f"sleepshift.char: {len(done)} of {len(jobs)} runs done", flush=True)
    except BaseException:
        stop.set()
        raise
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return done


def cell_area(lef_folder, cell):
    path = Path(lef_folder) / f"{cell}.lef"
    if not path.is_file():
        raise sim.CharError(f"{path}: no LEF to take the area from")
    match = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", path.read_text())
    if not match:
        raise sim.CharError(f"{path}: no SIZE statement")
    return float(match.group(1)) * float(match.group(2))


def plan(cells, corners, netlists, work, options):
    jobs, shapes = [], {}
    for corner in corners:
        for cell in cells:
            netlist = Path(netlists) / f"{cell}.spice"
            ports = sim.read_ports(netlist, cell)
            if record.get(cell).latch is not None:
                shapes[cell], found = latch_plan(record.get(cell), corner, ports, netlist,
                                                 Path(work) / corner.name / cell, options)
                jobs += found
                continue
            output, function = logic.function_of(cell)
            arcs = arcs_of(output, function)
            shapes[cell] = (output, function, arcs)
            folder = Path(work) / corner.name / cell
            states = list(function.states())
            levels, supply = LEVELS.get(cell, {}), INPUT_SUPPLY.get(cell)
            jobs.append(Job("leakage", cell, corner,
                            sim.leakage_deck(cell, ports, netlist, corner, options, states, levels, supply),
                            folder / "leakage"))
            for arc in arcs:
                for side in arc.sides:
                    tag = "_".join(f"{k}{v}" for k, v in sorted(side.items())) or "alone"
                    deck = sim.arc_deck(cell, ports, netlist, corner, options, arc.pin, side,
                                        levels=levels, input_supply=supply,
                                        settle_base=SETTLE.get(cell, sim.SETTLE_NS))
                    jobs.append(Job("arc", cell, corner, deck, folder / f"{arc.pin}_{tag}", arc.pin, side))
    return jobs, shapes


@dataclass(frozen=True)
class LatchShape:
    output:   str
    function: logic.Function
    data:     Arc               # data to output while the latch is open
    enable:   Arc               # the opening enable edge to output


def latch_plan(found, corner, ports, netlist, folder, options):
    """Shape and jobs of a latch: leakage, the data and enable arcs, and each constraint by related slew."""
    gate = latch.check(found)
    cell, output = found.name, found.output
    data = Arc(gate.data, output, "positive_unate", [{gate.enable: gate.transparent}])
    enable = Arc(gate.enable, output, "positive_unate", [{}])
    states = [state for state in found.states if state.domain]
    side = data.sides[0]
    settle = SETTLE.get(cell, sim.SETTLE_NS)
    jobs = [Job("leakage", cell, corner, latch.leakage_deck(cell, ports, netlist, corner, options, gate, states, output),
                folder / "leakage"),
            Job("arc", cell, corner, sim.arc_deck(cell, ports, netlist, corner, options, gate.data, side,
                                                  settle_base=settle, output=output),
                folder / f"{gate.data}_{gate.enable}{gate.transparent}", gate.data, side),
            Job("enable", cell, corner, latch.enable_deck(cell, ports, netlist, corner, options, gate, output,
                                                          settle_base=settle),
                folder / f"{gate.enable}_opening", gate.enable, {})]
    for kind in latch.KINDS:
        for i in range(len(latch.CONSTRAINT_SLEWS)):
            deck = latch.constraint_deck(kind, cell, ports, netlist, corner, options, gate, output, i)
            jobs.append(Job(kind, cell, corner, deck, folder / f"{kind}_{i}", kind, {"related": i}))
    return LatchShape(output, logic.Function(gate.data), data, enable), jobs


# ----------------------------------------------------------------------------
# Tables from the readings
# ----------------------------------------------------------------------------
def leakage_entries(log, corner, function, supply=None):
    states = list(function.states())
    readings = sim.read_leakage(log, len(states), supply)
    supplies = sim.SUPPLIES + ((supply,) if supply else ())
    volts = {"VPWR": corner.vdd, "VPB": corner.vdd}
    if supply:
        volts[supply] = sim.level(corner, supply.lower())
    entries, currents = [], {}
    for k, state in enumerate(states):
        condition = logic.when(state)
        current = {name: -readings[k][name] for name in supplies}
        currents[tuple(sorted(state.items()))] = current
        for pg, voltage in volts.items():
            entries.append({"when": condition, "pg": pg, "power": voltage * current[pg] * 1e9})
    return entries, currents


def _edges(arc):
    """Output edge of the first and second input edge (input rises, then falls)."""
    return ("rise", "fall") if arc.sense == "positive_unate" else ("fall", "rise")


def edge_figures(arc, side, point, edge, corner, currents, settle_base=sim.SETTLE_NS, after=None):
    """Output edge, and delay (ns), slew (ns) and energy (pJ) of one input edge at one point.

    after is the state that the edge leaves, by default the side state with
    the arc's pin at its new level.
    """
    output_edge = _edges(arc)[edge]
    delay = (point.t_out[edge] - point.t_in[edge]) * 1e9
    settled = point.settled[edge]
    want_high = output_edge == "rise"
    if want_high and settled < (1 - SETTLE_SHARE) * corner.vdd or \
       not want_high and settled > SETTLE_SHARE * corner.vdd:
        raise sim.CharError(f"{arc.pin} -> {arc.output} {output_edge} at slew {point.slew} ns, "
                            f"load {point.load} pF: X ended at {settled:.3f} V")
    if after is None:
        after = {**side, arc.pin: 1 if edge == 0 else 0}
    leak = currents[tuple(sorted(after.items()))]
    leak_power = corner.vdd * (leak["VPWR"] + leak["VPB"])
    for name, amps in leak.items():
        if name not in sim.SUPPLIES:
            leak_power += sim.level(corner, name.lower()) * amps
    window = sim.settle_ns(point.load, settle_base) * 1e-9 + point.slew * sim.RAMP * 1e-9
    energy = point.energy[edge] - leak_power * window
    if want_high:
        energy -= point.load * 1e-12 * corner.vdd ** 2
    return output_edge, (delay, point.slew_out[edge] * 1e9, energy * 1e12)


def arc_tables(arc, readings, corner, currents, slews, loads, settle_base=sim.SETTLE_NS, after=None):
    """Delay, transition and energy tables of one arc from its side states.

    after gives the state that each input edge leaves, where the side state does not.
    """
    per_edge = {"rise": {}, "fall": {}}
    for key, (side, points) in readings.items():
        for (i, j), point in points.items():
            for edge in (0, 1):
                output_edge, values = edge_figures(arc, side, point, edge, corner, currents, settle_base,
                                                   after[edge] if after else None)
                per_edge[output_edge].setdefault(key, {})[(i, j)] = values
    tables = {}
    for output_edge, results in per_edge.items():
        chosen = slowest({key: {p: v[:2] for p, v in table.items()} for key, table in results.items()})
        delay = [[chosen[(i, j)][0] for j in range(len(loads))] for i in range(len(slews))]
        tran = [[chosen[(i, j)][1] for j in range(len(loads))] for i in range(len(slews))]
        energy = [[results[chosen[(i, j)][2]][(i, j)][2] for j in range(len(loads))] for i in range(len(slews))]
        tables[output_edge] = (delay, tran, energy)
    return tables


def capacitance(point, swing):
    """Rising and falling input capacitance (pF): charge drawn from the driver over the swing."""
    return abs(point.charge_in[0]) / swing * 1e12, abs(point.charge_in[1]) / swing * 1e12


def cell_data(cell, corner, shapes, results, area):
    if isinstance(shapes[cell], LatchShape):
        return latch_data(cell, corner, shapes, results, area)
    output, function, arcs = shapes[cell]
    supply = INPUT_SUPPLY.get(cell)
    leak_job = results[(cell, corner.name, "leakage", None)]
    entries, currents = leakage_entries(leak_job.log, corner, function, supply)
    timings, pins = [], {}
    for arc in arcs:
        readings = {}
        for side in arc.sides:
            job = results[(cell, corner.name, arc.pin, tuple(sorted(side.items())))]
            readings[tuple(sorted(side.items()))] = (side, sim.read_arc(job.log, corner, input_supply=supply))
        tables = arc_tables(arc, readings, corner, currents, sim.SLEWS, sim.LOADS, SETTLE.get(cell, sim.SETTLE_NS))
        timings.append(liberty.Timing(arc.pin, arc.sense, tables["rise"][0], tables["fall"][0],
                                      tables["rise"][1], tables["fall"][1], tables["rise"][2], tables["fall"][2]))
        first = next(iter(readings.values()))[1][(0, 0)]
        swing = sim.level(corner, LEVELS.get(cell, {}).get(arc.pin, "vdd"))
        role = roles(cell, function.inputs).get(arc.pin, "")
        pins[arc.pin] = liberty.InputPin(arc.pin, *capacitance(first, swing), role,
                                         supply if arc.pin in LEVELS.get(cell, {}) else "VPWR")
    inputs = [pins[name] for name in function.inputs if name in pins]
    shifter = None
    if supply:
        shifter = {"supply": supply, "volts": sim.level(corner, supply.lower()), "vdd": corner.vdd}
    return liberty.CellData(cell, area, output, function.liberty(), inputs, timings, entries,
                            isolation=isolation(cell),
                            shifter=shifter)


# ----------------------------------------------------------------------------
# A latch: its arcs, constraints and held leakage
# ----------------------------------------------------------------------------
def latch_leakage(readings, corner, gate, states, output):
    """Leakage entries with the output in each condition, and the currents of the open states by their levels."""
    entries, currents = [], {}
    for k, state in enumerate(states):
        condition = logic.when({**state.levels, output: latch.output_level(gate, state)})
        current = {name: -readings[k][name] for name in sim.SUPPLIES}
        if state.stored is None:
            currents[tuple(sorted(state.levels.items()))] = current
        for pg in ("VPWR", "VPB"):
            entries.append({"when": condition, "pg": pg, "power": corner.vdd * current[pg] * 1e9})
    return entries, currents


def constraint_tables(kind, cell, corner, results, slews=latch.CONSTRAINT_SLEWS):
    """{data edge: rows by related slew} of setup or hold, or [widths by related slew] of the pulse width."""
    found = {}
    for i in range(len(slews)):
        job = results[(cell, corner.name, kind, (("related", i),))]
        count = 1 if kind == "width" else len(slews)
        for (edge, j), value in latch.read_constraints(job.log, kind, i, count).items():
            found.setdefault(edge, {})[(i, j)] = value
    if kind == "width":
        return [latch.widest({edge: found[edge][(i, 0)] for edge in found}) for i in range(len(slews))]
    return {edge: [[found[edge][(i, j)] for j in range(len(slews))] for i in range(len(slews))] for edge in latch.EDGES}


def latch_data(cell, corner, shapes, results, area):
    found = record.get(cell)
    gate = latch.check(found)
    output, data, enable = shapes[cell].output, shapes[cell].data, shapes[cell].enable
    states = [state for state in found.states if state.domain]
    settle = SETTLE.get(cell, sim.SETTLE_NS)
    readings = latch.read_leakage(results[(cell, corner.name, "leakage", None)].log, corner, gate, states)
    entries, currents = latch_leakage(readings, corner, gate, states, output)

    side = data.sides[0]
    key = tuple(sorted(side.items()))
    data_points = sim.read_arc(results[(cell, corner.name, gate.data, key)].log, corner)
    through = arc_tables(data, {key: (side, data_points)}, corner, currents, sim.SLEWS, sim.LOADS, settle)
    enable_points = latch.read_enable(results[(cell, corner.name, gate.enable, ())].log, corner)
    opened = ({gate.data: 1, gate.enable: gate.transparent}, {gate.data: 0, gate.enable: gate.transparent})
    opening = arc_tables(enable, {(): ({}, enable_points)}, corner, currents, sim.SLEWS, sim.LOADS, settle,
                         after=opened)
    timings = [liberty.Timing(gate.data, "positive_unate", *_ordered(through)),
               liberty.Timing(gate.enable, "non_unate", *_ordered(opening), kind="rising_edge")]

    setup, hold = (constraint_tables(kind, cell, corner, results) for kind in ("setup", "hold"))
    width = constraint_tables("width", cell, corner, results)
    pins = {
        gate.data: liberty.InputPin(gate.data, *capacitance(data_points[(0, 0)], corner.vdd),
                                    roles(cell, [gate.data])[gate.data], constraints=[
                                        liberty.Constraint(gate.enable, "setup_falling", setup["rise"], setup["fall"]),
                                        liberty.Constraint(gate.enable, "hold_falling", hold["rise"], hold["fall"])]),
        gate.enable: liberty.InputPin(gate.enable, *capacitance(enable_points[(0, 0)], corner.vdd),
                                      roles(cell, [gate.enable])[gate.enable], clock=True, constraints=[
                                          liberty.Constraint(gate.enable, "min_pulse_width", [width])]),
    }
    state = verilog.STATE
    return liberty.CellData(cell, area, output, state, [pins[name] for name in found.inputs], timings, entries,
                            isolation=isolation(cell),
                            latch={"state": state, "inverted": f"{state}_N", "data_in": gate.data,
                                   "enable": gate.enable})


def _ordered(tables):
    """Timing's table arguments from arc_tables: delays, transitions, energies."""
    return (tables["rise"][0], tables["fall"][0], tables["rise"][1], tables["fall"][1], tables["rise"][2],
            tables["fall"][2])


# ----------------------------------------------------------------------------
# Input load at every input transition, lightest load
# ----------------------------------------------------------------------------
def input_loads(cell, corner, shapes, results):
    """(pin, slew ns, rising pF, falling pF) from the first side state of each arc."""
    if isinstance(shapes[cell], LatchShape):
        data, enable = shapes[cell].data, shapes[cell].enable
        logs = {data.pin: sim.read_arc(results[(cell, corner.name, data.pin,
                                                tuple(sorted(data.sides[0].items())))].log, corner),
                enable.pin: latch.read_enable(results[(cell, corner.name, enable.pin, ())].log, corner)}
        return [(pin, slew, *capacitance(points[(i, 0)], corner.vdd))
                for pin, points in logs.items() for i, slew in enumerate(sim.SLEWS)]
    _, _, arcs = shapes[cell]
    supply = INPUT_SUPPLY.get(cell)
    rows = []
    for arc in arcs:
        side = arc.sides[0]
        job = results[(cell, corner.name, arc.pin, tuple(sorted(side.items())))]
        points = sim.read_arc(job.log, corner, input_supply=supply)
        swing = sim.level(corner, LEVELS.get(cell, {}).get(arc.pin, "vdd"))
        for i, slew in enumerate(sim.SLEWS):
            rows.append((arc.pin, slew, *capacitance(points[(i, 0)], swing)))
    return rows


RULE = "==========  ============  ============="


def input_load_text(tables):
    """reStructuredText of {(cell, corner name): rows}."""
    lines = [".. Generated by sleepshift.char from its own arc runs; do not edit.", "",
             "Input load at each input transition", "===================================", "",
             "Charge drawn from the input's source over one edge, over the input's swing, at the",
             f"lightest load ({sim.LOADS[0] * 1000:g} fF), from the arc runs of ``python3 -m sleepshift.char``",
             "on the netlists of ``signoff extract``. The Liberty capacitance is the first row of each pin.", ""]
    for (cell, corner), rows in sorted(tables.items()):
        title = f"{cell}, {corner}"
        width = max([6] + [len(pin) for pin, *_ in rows])
        rule = "=" * width + "  " + RULE
        lines += [title, "-" * len(title), "",
                  rule, f"{'pin':<{width}}  slew (ns)   rising (fF)   falling (fF)", rule]
        for pin, slew, rise, fall in rows:
            lines.append(f"{pin:<{width}}  {slew:<10.4g}  {rise * 1000:<12.3f}  {fall * 1000:.3f}")
        lines += [rule, ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Verilog specify delays, read from the tables at one point
# ----------------------------------------------------------------------------
def _bracket(index, value):
    if not index[0] <= value <= index[-1]:
        raise sim.CharError(f"{value} lies outside the table's index {index[0]}..{index[-1]}")
    for k in range(len(index) - 1):
        if index[k] <= value <= index[k + 1]:
            return k, (value - index[k]) / (index[k + 1] - index[k])
    raise sim.CharError(f"{value} finds no interval")


def interpolate(table, slews, loads, slew, load):
    i, u = _bracket(slews, slew)
    j, v = _bracket(loads, load)
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
            + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])


def specify_delays(data, slews=sim.SLEWS, loads=sim.LOADS, point=SPECIFY_POINT):
    return {timing.pin: (interpolate(timing.cell_rise, slews, loads, *point),
                         interpolate(timing.cell_fall, slews, loads, *point)) for timing in data.timings}


def specify_checks(data, slews=latch.CONSTRAINT_SLEWS, slew=SPECIFY_POINT[0]):
    """Setup and hold by data edge and the pulse width at one slew on every pin, or None without constraints."""
    found = {}
    for pin in data.inputs:
        for constraint in pin.constraints:
            if constraint.kind == "min_pulse_width":
                k, u = _bracket(slews, slew)
                row = constraint.rise[0]
                found["width"] = (1 - u) * row[k] + u * row[k + 1]
                continue
            kind = constraint.kind.split("_")[0]
            found[kind] = {edge: interpolate(table, slews, slews, slew, slew)
                           for edge, table in (("rise", constraint.rise), ("fall", constraint.fall))}
    if not found:
        return None
    if sorted(found) != ["hold", "setup", "width"]:
        raise sim.CharError(f"{data.name}: constraints {sorted(found)}, not setup, hold and width")
    return found


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def workers():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sleepshift.char")
    parser.add_argument("--corner", action="append", help="corner names (default: every corner)")
    parser.add_argument("--netlists", default="build/extracted", help="folder of signoff extract netlists")
    parser.add_argument("--lef", default="build/lef", help="folder of LEF views (for areas)")
    parser.add_argument("--work", default="build/char", help="folder of run folders")
    parser.add_argument("--out", default="build/lib", help="folder of Liberty files")
    parser.add_argument("--verilog", default="build/verilog", help="folder of Verilog models with specify")
    parser.add_argument("--jobs", type=int, default=workers(), help="ngspice processes at once")
    parser.add_argument("--input-load", help="reStructuredText file of input load against input transition")
    parser.add_argument("cells", nargs="*", help="cells (default: every characterised cell)")
    args = parser.parse_args(argv)

    out = Path(args.out)
    cells = args.cells or list(CELLS)
    stage = Stage([Path(args.verilog) / f"{cell}.v" for cell in cells], [out / "*.lib"])
    if args.input_load:
        stage.add(args.input_load)
    try:
        with stage:
            kit.folder()
            every = corner_data.load()
            names = args.corner or sorted(every)
            unknown = [name for name in names if name not in every]
            if unknown:
                raise sim.CharError(f"unknown corner {unknown}")
            if SPECIFY_CORNER not in names:
                stage.targets = [target for target in stage.targets if target.suffix != ".v"]
            corners = [every[name] for name in names]
            for corner in corners:
                stage.add(out / Path(corner.lib).name)
            options = corner_data.spice_options()
            areas = {cell: cell_area(args.lef, cell) for cell in cells}
            jobs, shapes = plan(cells, corners, args.netlists, args.work, options)
            print(f"sleepshift.char: {len(jobs)} runs planned, {max(1, args.jobs)} at once", flush=True)
            results = {}
            for job in run_all(jobs, args.jobs):
                key = "leakage" if job.kind == "leakage" else job.pin
                side = None if job.kind == "leakage" else tuple(sorted(job.side.items()))
                results[(job.cell, job.corner.name, key, side)] = job
            loads = {}
            for corner in corners:
                data = [cell_data(cell, corner, shapes, results, areas[cell]) for cell in cells]
                for cell in cells:
                    loads[(cell, corner.name)] = input_loads(cell, corner, shapes, results)
                text = liberty.library(corner, sim.SLEWS, sim.LOADS, data, latch.CONSTRAINT_SLEWS)
                stage.write(out / Path(corner.lib).name, text)
                print(f"{out / Path(corner.lib).name}: {len(text.splitlines())} lines")
                if corner.name == SPECIFY_CORNER:
                    for item in data:
                        subckt = cdl.read(ROOT / "cells" / f"{item.name}.cdl", item.name)
                        stage.write(Path(args.verilog) / f"{item.name}.v",
                                    verilog.cell_model(subckt, specify_delays(item), specify_checks(item)))
            if args.input_load:
                stage.write(args.input_load, input_load_text(loads))
                print(f"{args.input_load}: {sum(len(rows) for rows in loads.values())} rows")
    except (sim.CharError, corner_data.CornerError, logic.LogicError, cdl.CdlError, kit.KitError, StageError,
            OSError, ValueError) as error:
        print(f"sleepshift.char: {error}", file=sys.stderr)
        return 1
    return 0

if __name__ == "__main__":
    sys.exit(main())
