# ----------------------------------------------------------------------------
# floating.py  supply current of a clamp or latch while its input floats
# ----------------------------------------------------------------------------
import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from sleepshift import kit, record
from sleepshift.benches import static
from sleepshift.benches.static import BenchError
from sleepshift.rules import ROOT

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------
SWEPT    = "A"
STEP_V   = 0.01      # V, largest move of A between two solutions
RAMP_S   = 1.0       # s, one ramp of A between 0 V and VPWR
HOLD_S   = 0.2       # s, A at its start level after the stored state is let go
STEP_TOL = 1e-6      # V, rounding of the printed sweep

# enable pin and its asserted level, and the level of the output in sleep as a share of VPWR (None: a latch)
ENABLES = {name: found.enable for name, found in record.library().items() if found.enable}
CLAMPS  = {name: found.clamp() for name, found in record.library().items() if found.enable}

# pair nodes with no driver while the input domain is off
FLOAT_NODES = {name: found.floating for name, found in record.library().items() if found.floating}


# ----------------------------------------------------------------------------
# Starts
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Start:
    """One sweep: the end the swept input starts from and the state the cell is forced into."""

    name:      str
    a_high:    bool             # the swept input starts at VPWR and falls first
    pair_high: object = None    # True: first node of the pair high; None: no pair
    stored:    object = None    # a latch's held output, 0 or 1; None: no latch
    swept:     str = SWEPT

    def label(self):
        sweep = "down_up" if self.a_high else "up_down"
        pair = "" if self.pair_high is None else f" pair_{'set' if self.pair_high else 'reset'}"
        stored = "" if self.stored is None else f" stored_{'high' if self.stored else 'low'}"
        return f"{self.swept}_{sweep}{pair}{stored}"


def starts(cell, pair_states=(True, False), swept=SWEPT):
    """Both ends of the swept input, each from every stored state of the pair or stored value of the latch."""
    pairs = tuple(pair_states) if cell.pair else (None,)
    if not pairs:
        raise BenchError("no stored state to start from")
    values = (None,)
    if cell.latch is not None:
        values = tuple(sorted({value for given in cell.stored.values() for value in given}))
        if values != (0, 1):
            raise BenchError(f"the latch's stored values are {list(values)}, not 0 and 1")
    found = []
    for a_high in (False, True):
        for pair_high in pairs:
            for stored in values:
                found.append(Start(f"s{len(found)}", a_high, pair_high, stored, swept))
    return found


def ramp_times(vdd):
    """tmax that keeps each move of A within STEP_V, and the stop time."""
    return RAMP_S * STEP_V / vdd, HOLD_S + 2 * RAMP_S


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def copy_lines(cell_name, cell, start, ports, vdd, enable):
    """One copy of the cell on its own sources, the enable asserted; its nets end in _N."""
    suffix = start.name
    net = {port: f"{port}_{suffix}" for port in ports}
    pin, asserted = enable
    first, last = (vdd, 0.0) if start.a_high else (0.0, vdd)
    rise = HOLD_S + RAMP_S
    swept = start.swept
    lines = [f"* sweep {start.label()}",
             static.instance([net[port] for port in ports], cell_name, f"x{suffix}"),
             f"vvgnd_{suffix} {net['VGND']} 0 0",
             f"vvnb_{suffix} {net['VNB']} 0 0",
             f"vvpwr_{suffix} {net['VPWR']} 0 {vdd}",
             f"vvpb_{suffix} {net['VPB']} 0 {vdd}",
             f"vi{pin.lower()}_{suffix} {net[pin]} 0 {vdd if asserted else 0.0}",
             f"vi{swept.lower()}_{suffix} {net[swept]} 0 pwl(0 {first} {HOLD_S} {first} {rise} {last} "
             f"{rise + RAMP_S} {first})"]
    if cell.input_supply:
        lines.append(f"vv{cell.input_supply.lower()}_{suffix} {net[cell.input_supply]} 0 0")
    # .ic rather than .nodeset: a pair held only by leakage lets the operating
    # point fall onto its metastable point, and .ic holds it through the op
    if start.pair_high is not None:
        high, low = cell.pair if start.pair_high else cell.pair[::-1]
        lines.append(f".ic v(x{suffix}.{high})={vdd} v(x{suffix}.{low})=0")
    # one node a line, so that ngspice names each node it ignores
    if start.stored is not None:
        for node, level in cell.latch.nodes(start.stored).items():
            lines.append(f".ic v(x{suffix}.{node})={vdd if level else 0}")
    return lines


def vectors(cell, start):
    """Saved vector of each role in one copy."""
    found = {"a": f"v({start.swept.lower()}_{start.name})", "x": f"v({cell.output.lower()}_{start.name})",
             "vpwr": f"i(vvpwr_{start.name})", "vpb": f"i(vvpb_{start.name})"}
    found |= {node: f"v(x{start.name}.{node})" for node in cell.internal}
    return found


def sweep_deck(cell_name, cell, chosen, header, netlist, ports, vdd, enable):
    tmax, stop = ramp_times(vdd)
    lines = [f"* floating input of {cell_name}, one copy of the cell for each start",
             f'.include "{header.path.resolve()}"',
             f'.include "{Path(netlist).resolve()}"']
    shown = []
    for start in chosen:
        lines += copy_lines(cell_name, cell, start, ports, vdd, enable)
        shown += list(vectors(cell, start).values())
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {tmax:.6g} {stop:.6g} 0 {tmax:.6g}",
              f"wrdata floating.txt {' '.join(shown)}", ".endc", ".end", ""]
    return "\n".join(lines), shown


def read_table(path, columns):
    """Columns of a wrdata file by vector name, with time first."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: ngspice wrote no sweep")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path}: no rows")
    head = [name.lower() for name in lines[0].split()]
    missing = [name for name in ["time", *columns] if name.lower() not in head]
    if missing:
        raise BenchError(f"{path}: no column {missing[0]}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise BenchError(f"{path}:{number}: unread row '{line[:80]}'") from None
        if len(words) != len(head):
            raise BenchError(f"{path}:{number}: {len(words)} values for {len(head)} columns")
    return {name: [row[head.index(name.lower())] for row in rows] for name in ["time", *columns]}


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
def check_sweep(times, a_values, a_high, vdd, step=STEP_V):
    """Raise unless A ran the whole sweep in moves of at most step."""
    _, stop = ramp_times(vdd)
    if not times or times[-1] < stop * (1 - 1e-6):
        raise BenchError(f"the sweep stopped at {times[-1] if times else 0:g} s of {stop:g} s")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise BenchError("the sweep's time runs backwards")
    first, turn = (vdd, 0.0) if a_high else (0.0, vdd)
    ends = (a_values[0], min(a_values), max(a_values), a_values[-1])
    if any(abs(got - want) > STEP_TOL for got, want in zip(ends, (first, 0.0, vdd, first))):
        raise BenchError(f"A ran {a_values[0]:.4f} to {turn:g} to {a_values[-1]:.4f} V, not {first:g} to "
                         f"{turn:g} and back")
    largest = max(abs(later - earlier) for earlier, later in zip(a_values, a_values[1:]))
    if largest > step + STEP_TOL:
        raise BenchError(f"A moved {largest * 1e3:.2f} mV in one step, more than {step * 1e3:.0f} mV")


def held_value(cell, start, voltages, output, vdd):
    """The stored value a latch holds at the end of the hold; raise if it lost the one it was forced to."""
    static.check_stored(output, start.stored, vdd, name=cell.output)
    static.check_storage(voltages, cell.latch, start.stored, vdd)
    return start.stored


def held_state(cell, start, voltages, vdd, loose=()):
    """The state the pair holds at the end of the hold; raise if it holds none.

    A pair whose nodes are split holds that state; otherwise its driven node
    must sit on a rail.
    """
    if start.pair_high is None:
        return None
    first, second = cell.pair
    split = voltages[first] - voltages[second]
    if abs(split) >= static.SPLIT_SHARE * vdd:
        return split > 0
    kept = {node: voltages[node] for node in cell.pair if node not in loose}
    if not kept:
        raise BenchError(f"no driven node of the pair {first}/{second} to judge")
    if len(kept) == len(cell.pair):
        static.check_pair(voltages, cell.pair, split > 0, vdd)
    node, volts = next(iter(kept.items()))
    high = (volts > vdd / 2) == (node == first)
    static.check_set_side(kept, cell.pair, high, vdd)
    return high


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
@dataclass
class Sweep:
    start:   Start
    held:    object            # pair state or a latch's stored value after the hold; None: neither
    current: float             # largest VPWR + VPB over the ramps, A
    a_at_i:  float             # swept input at that current, V
    error:   float             # largest distance of the output from its clamp or stored level over the ramps, V
    a_at_x:  float             # swept input at that error, V


def judge(cell, start, table, vdd, clamp, loose=()):
    """Figures of one copy from its columns; a latch's output is judged against its stored value."""
    names = vectors(cell, start)
    times = table["time"]
    check_sweep(times, table[names["a"]], start.a_high, vdd)
    end = max(k for k, time in enumerate(times) if time <= HOLD_S)
    voltages = {node: table[names[node]][end] for node in cell.internal}
    if start.stored is not None:
        held = held_value(cell, start, voltages, table[names["x"]][end], vdd)
        level = start.stored
    else:
        held = held_state(cell, start, voltages, vdd, loose)
        level = clamp

    # the stored state settles during the hold and is not judged there
    ramp = range(end, len(times))
    drawn = [-(table[names["vpwr"]][k] + table[names["vpb"]][k]) for k in ramp]
    errors = [abs(table[names["x"]][k] - level * vdd) for k in ramp]
    worst_i = max(range(len(drawn)), key=drawn.__getitem__)
    worst_x = max(range(len(errors)), key=errors.__getitem__)
    a_values = table[names["a"]]
    return Sweep(start, held, drawn[worst_i], a_values[end + worst_i], errors[worst_x], a_values[end + worst_x])


def swept_input(cell_name, cell, enable):
    """The input the bench sweeps: a latch's data, else the one input beside the enable."""
    others = [name for name in cell.inputs if name != enable[0]]
    if enable[0] not in cell.inputs or len(others) != 1:
        raise BenchError(f"{cell_name}: inputs {cell.inputs}, the bench drives the enable {enable[0]} and one "
                         f"other input only")
    if cell.latch is not None and (cell.latch.data, cell.latch.enable) != (others[0], enable[0]):
        raise BenchError(f"{cell_name}: the latch's data and enable are {cell.latch.data} and {cell.latch.enable}, "
                         f"the bench drives {others[0]} and {enable[0]}")
    return others[0]


def run(cell_name, out, header_path, netlist, vdd, temp=None, pair_states=(True, False), cell=None, clamp=None,
        loose=None, enable=None):
    """Sweeps of a clamp or latch of the library, or of a cell given by the caller (a latch needs no clamp)."""
    given = cell is not None and (clamp is not None or cell.latch is not None)
    if not given:
        cell, clamp = static.CELLS.get(cell_name), CLAMPS.get(cell_name)
    if cell is None or (clamp is None and cell.latch is None):
        raise BenchError(f"{cell_name}: no clamp level is defined for this cell")
    if loose is None:
        loose = FLOAT_NODES.get(cell_name, ())
    if enable is None:
        if cell_name not in ENABLES:
            raise BenchError(f"{cell_name}: no enable is defined for this cell")
        enable = ENABLES[cell_name]
    swept = swept_input(cell_name, cell, enable)
    header = static.read_header(header_path, temp)
    if abs(header.gmin - static.GMIN) > static.GMIN * 1e-6:
        raise BenchError(f"{header.path}: gmin is {header.gmin:g}, the floating current needs {static.GMIN:g}")
    ports = static.subckt_ports(netlist, cell_name)
    needed = set(static.SUPPLIES) | set(cell.inputs) | {cell.output}
    needed |= {cell.input_supply} if cell.input_supply else set()
    if not needed <= set(ports):
        raise BenchError(f"{netlist}: {cell_name} lacks ports {sorted(needed - set(ports))}")

    chosen = starts(cell, pair_states, swept)
    text, shown = sweep_deck(cell_name, cell, chosen, header, netlist, ports, vdd, enable)
    log = static.run_ngspice(text, out, "floating")
    static.check_forced(log, f"{out}/floating.log")
    table = read_table(Path(out) / "floating.txt", shown)
    return header, [judge(cell, start, table, vdd, clamp, loose) for start in chosen]


def greatest(sweeps, part):
    if not sweeps:
        raise BenchError(f"no sweep for {part}")
    return max(sweeps, key=lambda sweep: getattr(sweep, part))


def state_name(high):
    return "none" if high is None else "set" if high else "reset"


def held_name(sweep):
    if sweep.start.stored is not None:
        return "high" if sweep.held else "low"
    return state_name(sweep.held)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sleepshift.benches.floating")
    parser.add_argument("cell")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    args = parser.parse_args(argv)
    out = Path(args.out) if args.out else ROOT / "build" / "benches" / "floating" / args.cell
    try:
        kit.folder()
        vdd = float(os.environ["SIGNOFF_VDD"])
        header, sweeps = run(args.cell, out, os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"),
                             vdd, os.environ.get("SIGNOFF_TEMP"))
    except KeyError as error:
        print(f"floating: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except (BenchError, kit.KitError, OSError, ValueError) as error:
        print(f"floating: {error}", file=sys.stderr)
        return 1

    # sweeps, then figures
    pin, asserted = ENABLES[args.cell]
    level = "high" if asserted else "low"
    swept, output = sweeps[0].start.swept, static.CELLS[args.cell].output
    print(f"floating bench of {args.cell} at {header.temp:g} C, VPWR {vdd:g} V, {pin} {level}, input domain at "
          f"0 V, {swept} in steps of at most {STEP_V * 1e3:.0f} mV, options {header.options}")
    for sweep in sweeps:
        print(f"sweep {sweep.start.label():24s} held {held_name(sweep):5s}  VPWR+VPB {sweep.current * 1e12:12.3f} pA "
              f"at {swept} {sweep.a_at_i:.3f} V  {output} error {sweep.error:.4f} V at {swept} {sweep.a_at_x:.3f} V")
    worst_i = greatest(sweeps, "current")
    worst_x = greatest(sweeps, "error")
    print(f"i_max_pa = {worst_i.current * 1e12:.4f}")
    print(f"  i_max_pa is taken in sweep {worst_i.start.label()} at {swept} {worst_i.a_at_i:.3f} V")
    print(f"x_error_v = {worst_x.error:.4f}")
    print(f"  x_error_v is taken in sweep {worst_x.start.label()} at {swept} {worst_x.a_at_x:.3f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
