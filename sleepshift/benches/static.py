# ----------------------------------------------------------------------------
# static.py  static supply currents of a cell over its states
# ----------------------------------------------------------------------------
import argparse
import itertools
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from sleepshift import kit, ngspice, record
from sleepshift.rules import ROOT

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------
GMIN         = 1e-15     # S, the project's [spice] options
RAIL_SHARE   = 0.10      # internal nodes within this share of VPWR of a rail
SPLIT_SHARE  = 0.50      # least split of a pair left only to leakage
TIME_LIMIT_S = 300       # one ngspice run
SUPPLIES     = ("VGND", "VNB", "VPB", "VPWR")

ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                        r"Timestep too small|no such command|Unable to open|is not a valid .* line|"
                        r"^Undefined parameter|Too (few|many) parameters for subcircuit", re.I | re.M)
PRINTED    = re.compile(r"^\s*([\w().#:+-]+)\s*=\s*([-+0-9.eE]+)\s*$")
IGNORED    = re.compile(r"non-existent node|(nodeset|\bic\b).*\bignored\b", re.I)


class BenchError(RuntimeError):
    """A run that failed or a result that cannot be trusted."""


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Cell:
    """Inputs, the supply of the inputs, and the bistable pair."""

    inputs:       tuple
    input_supply: str = ""
    pair:         tuple = ()
    internal:     tuple = ()
    # pair state (first node high) that each input level sets
    pair_high:    dict = field(default_factory=dict)
    # internal nodes left undriven at some input levels, kept off the rail check there
    undriven:     dict = field(default_factory=dict)
    # inputs swinging to the input supply (all, when None); the others swing to VPWR
    input_domain: tuple = None
    # levels of the VPWR-domain inputs while the input domain is off
    off_levels:   dict = field(default_factory=dict)
    # False where the enable does not reach the pair, which then keeps either state
    enable_sets:  bool = True
    output:       str = "X"
    # a latch's storage nodes (record.Latch), and the stored values of each holding input vector
    latch:        object = None
    stored:       dict = field(default_factory=dict)

    def __post_init__(self):
        unknown = {node for nodes in self.undriven.values() for node in nodes} - set(self.internal)
        if unknown:
            raise BenchError(f"undriven nodes {sorted(unknown)} are not internal nodes of the cell")
        if self.latch is not None:
            storage = set(self.latch.follows) | set(self.latch.inverts)
            if not storage or not storage <= set(self.internal):
                raise BenchError(f"storage nodes {sorted(storage - set(self.internal))} are not internal nodes "
                                 f"of the cell")
            for name in (self.latch.data, self.latch.enable):
                if name not in self.inputs:
                    raise BenchError(f"the latch's {name} is not an input of the cell")
        elif self.stored:
            raise BenchError("stored values are given for a cell without a latch")

    def from_input_supply(self, name):
        return bool(self.input_supply) and (self.input_domain is None or name in self.input_domain)


def from_record(found):
    """The bench's view of a cell record."""
    domain = tuple(name for name in found.inputs if found.domain_of(name) == "VPWRIN")
    on = [state for state in found.states if state.domain]
    held = [state for state in found.states if not state.domain and found.enable
            and state.levels[found.enable[0]] == found.enable[1]]
    off_levels = {}
    for state in held:
        off_levels |= {name: level for name, level in state.levels.items() if name not in domain}
    stored = {}
    for state in on:
        if state.stored is not None:
            vector = tuple(state.levels[name] for name in found.inputs)
            stored[vector] = stored.get(vector, ()) + (state.stored,)
    return Cell(inputs=found.inputs, input_supply=found.input_supply, pair=found.pair, internal=found.internal,
                pair_high={tuple(state.levels[name] for name in found.inputs): state.pair
                           for state in on if state.pair is not None},
                undriven={tuple(state.levels[name] for name in found.inputs): state.undriven
                          for state in on if state.undriven},
                input_domain=domain if found.input_supply and domain != found.inputs else None,
                off_levels=off_levels, output=found.output, latch=found.latch, stored=stored)


CELLS = {name: from_record(found) for name, found in record.library().items()}


@dataclass
class State:
    """One static operating point."""

    name:      str
    levels:    dict             # input name: 0 or 1
    domain_on: bool
    pair_high: object = None    # True: first node of the pair high; None: no pair
    stored:    object = None    # a holding latch's output, 0 or 1; None: not held

    def label(self):
        inputs = " ".join(f"{name}_{'high' if level else 'low'}" for name, level in self.levels.items())
        domain = "domain_on" if self.domain_on else "domain_off"
        pair = "" if self.pair_high is None else f" pair_{'set' if self.pair_high else 'reset'}"
        stored = "" if self.stored is None else f" stored_{'high' if self.stored else 'low'}"
        return f"{inputs} {domain}{pair}{stored}"


def holds(cell, named):
    """True where a latch holds its output at these input levels."""
    return cell.latch is not None and named[cell.latch.enable] != cell.latch.transparent


def states(cell):
    """Every input state, and a holding latch's once per stored value; an input supply adds the off states."""
    found = []
    unknown = set(cell.stored) - set(itertools.product((0, 1), repeat=len(cell.inputs)))
    if unknown:
        raise BenchError(f"stored values are given for input levels {sorted(unknown)} of {len(cell.inputs)} inputs")
    for levels in itertools.product((0, 1), repeat=len(cell.inputs)):
        named = dict(zip(cell.inputs, levels))
        pair_high = cell.pair_high.get(levels) if cell.pair else None
        if cell.pair and pair_high is None:
            raise BenchError(f"no pair state is given for inputs {named}")
        if not holds(cell, named):
            if levels in cell.stored:
                raise BenchError(f"a stored value is given for inputs {named}, where the latch does not hold")
            found.append(State(f"s{len(found)}", named, True, pair_high))
            continue
        values = cell.stored.get(levels, ())
        if sorted(values) != [0, 1]:
            raise BenchError(f"the latch holds at inputs {named}, and the stored values given are {list(values)}, "
                             f"not 0 and 1 once each")
        for value in values:
            found.append(State(f"s{len(found)}", named, True, pair_high, value))
    if cell.input_supply:
        # with the input domain off its inputs sit at 0 V and the pair keeps
        # either state, unless an enable sets it
        low = {name: cell.off_levels.get(name, 0) for name in cell.inputs}
        held = cell.pair_high.get(tuple(low.values())) if cell.off_levels and cell.enable_sets else None
        pairs = (held,) if held is not None else (True, False) if cell.pair else (None,)
        for pair_high in pairs:
            found.append(State(f"s{len(found)}", low, False, pair_high))
    return found


# ----------------------------------------------------------------------------
# Header and netlist
# ----------------------------------------------------------------------------
@dataclass
class Header:
    path:    Path
    text:    str
    temp:    float
    gmin:    float
    options: str


def read_header(path, temp=None):
    """The sign-off header, with its temperature and gmin checked."""
    if not path:
        raise BenchError("SIGNOFF_HEADER is not set")
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such header")
    text = path.read_text()
    temps = re.findall(r"(?im)^\s*\.temp\s+(\S+)\s*$", text)
    if len(temps) != 1:
        raise BenchError(f"{path}: {len(temps)} .temp lines, not one")
    options = " ".join(re.findall(r"(?im)^\s*\.options?\s+(.*)$", text))
    gmins = re.findall(r"(?i)\bgmin\s*=\s*(\S+)", options)
    if len(gmins) != 1:
        raise BenchError(f"{path}: the options set gmin {len(gmins)} times, not once")
    try:
        header_temp, gmin = float(temps[0]), float(gmins[0])
    except ValueError:
        raise BenchError(f"{path}: unread .temp or gmin ({temps[0]}, {gmins[0]})") from None
    if temp is not None and abs(float(temp) - header_temp) > 1e-9:
        raise BenchError(f"{path}: .temp {header_temp} differs from SIGNOFF_TEMP {temp}")
    return Header(path, text, header_temp, gmin, options)


def subckt_ports(path, cell):
    """Port names of CELL's .subckt line in a netlist."""
    if not path:
        raise BenchError("SIGNOFF_NETLIST is not set")
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such netlist")
    lines = re.sub(r"\n\+", " ", path.read_text())
    match = re.search(rf"(?im)^\s*\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", lines)
    if not match:
        raise BenchError(f"{path}: no subcircuit {cell}")
    ports = [word for word in match.group(1).split() if "=" not in word]
    if not ports:
        raise BenchError(f"{path}: {cell} has no ports")
    return ports


def instance(ports, cell, name="x1"):
    return f"{name} {' '.join(ports)} {cell}"


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------
def run_ngspice(deck_text, folder, name, timeout=TIME_LIMIT_S):
    """Run one deck in its folder; returns the log. Any error raises BenchError."""
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    folder = Path(folder)
    ngspice.prepare(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=timeout, env=environment, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck}: ngspice timed out after {timeout} s") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    errors = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise BenchError(f"{deck}: ngspice printed '{errors[0][:160]}' (log {log})")
    if done.returncode != 0:
        raise BenchError(f"{deck}: ngspice exited with {done.returncode} (log {log})")
    return text


def printed_values(text, names, where):
    """Values of `name = number` lines; every name must be there once."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            found.setdefault(match.group(1).lower(), []).append(float(match.group(2)))
    values = {}
    for name in names:
        got = found.get(name.lower(), [])
        if len(got) != 1:
            raise BenchError(f"{where}: {name} printed {len(got)} times, not once")
        values[name] = got[0]
    return values


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
def check_rails(voltages, vdd, share=RAIL_SHARE):
    """Raise unless every node is within share x vdd of 0 V or of vdd."""
    limit = share * vdd
    for node, volts in voltages.items():
        if min(abs(volts), abs(volts - vdd)) > limit:
            raise BenchError(f"node {node} at {volts:.4f} V is not within {share:.0%} of a rail "
                             f"(0 or {vdd:g} V); the run may sit on the metastable point")


def driven(cell, state, voltages):
    """The node voltages of a state without the nodes the cell leaves undriven there."""
    loose = cell.undriven.get(tuple(state.levels[name] for name in cell.inputs), ())
    return {node: volts for node, volts in voltages.items() if node not in loose}


def check_set_side(voltages, pair, pair_high, vdd, share=RAIL_SHARE):
    """Raise unless each given node of the pair sits on the rail of the state it was set to."""
    for node in pair:
        if node not in voltages:
            continue
        want = vdd if (node == pair[0]) == pair_high else 0.0
        if abs(voltages[node] - want) > share * vdd:
            raise BenchError(f"pair node {node} at {voltages[node]:.3f} V is not at {want:g} V, the state it "
                             f"was set to")


def check_stored(volts, stored, vdd, share=RAIL_SHARE, name="Q"):
    """Raise unless the output sits within share x vdd of the level of its stored value."""
    want = vdd if stored else 0.0
    if abs(volts - want) > share * vdd:
        raise BenchError(f"{name} at {volts:.4f} V is more than {share:.0%} of {vdd:g} V from the stored value "
                         f"{stored} ({want:g} V); the forced start did not hold")


def check_storage(voltages, latch, stored, vdd, share=RAIL_SHARE):
    """Raise unless each storage node sits within share x vdd of its level for the stored value."""
    for node, level in latch.nodes(stored).items():
        want = vdd if level else 0.0
        if node not in voltages:
            raise BenchError(f"storage node {node} was not read")
        if abs(voltages[node] - want) > share * vdd:
            raise BenchError(f"storage node {node} at {voltages[node]:.4f} V is not at {want:g} V, its level for "
                             f"the stored value {stored}; the forced start did not hold")


def check_forced(log, where):
    """Raise if ngspice reports that it ignored a node set or an initial condition."""
    for line in log.splitlines():
        if IGNORED.search(line):
            raise BenchError(f"{where}: ngspice ignored a forced node: '{line.strip()[:160]}'")


def check_pair(voltages, pair, pair_high, vdd, share=SPLIT_SHARE):
    """Raise unless the pair holds the state it was set to, its nodes share x vdd apart."""
    first, second = (voltages[node] for node in pair)
    split = first - second if pair_high else second - first
    if split < share * vdd:
        raise BenchError(f"pair {pair[0]}/{pair[1]} at {first:.3f}/{second:.3f} V does not hold the state "
                         f"it was set to ({pair[0]} {'high' if pair_high else 'low'}, {share:.0%} of "
                         f"{vdd:g} V apart); the run may sit on the metastable point")


# ----------------------------------------------------------------------------
# States deck
# ----------------------------------------------------------------------------
def state_lines(cell_name, cell, state, ports, vdd, vin, nodeset=True):
    """One copy of the cell on its own sources; its nets end in _N."""
    suffix = state.name
    net = {port: f"{port}_{suffix}" for port in ports}
    lines = [f"* state {state.label()}",
             instance([net[port] for port in ports], cell_name, f"x{suffix}"),
             f"vvgnd_{suffix} {net['VGND']} 0 0",
             f"vvnb_{suffix} {net['VNB']} 0 0",
             f"vvpwr_{suffix} {net['VPWR']} 0 {vdd}",
             f"vvpb_{suffix} {net['VPB']} 0 {vdd}"]
    supply_on = vin if state.domain_on else 0.0
    if cell.input_supply:
        lines.append(f"vv{cell.input_supply.lower()}_{suffix} {net[cell.input_supply]} 0 {supply_on}")
    for name, level in state.levels.items():
        high = supply_on if cell.from_input_supply(name) else vdd
        lines.append(f"vi{name.lower()}_{suffix} {net[name]} 0 {high if level else 0.0}")
    if nodeset and state.pair_high is not None:
        first, second = cell.pair
        lines.append(f".nodeset v(x{suffix}.{first})={vdd if state.pair_high else 0.0} "
                     f"v(x{suffix}.{second})={0.0 if state.pair_high else vdd}")
    # one node a line, so that ngspice names each node it ignores
    if nodeset and state.stored is not None:
        for node, level in cell.latch.nodes(state.stored).items():
            lines.append(f".nodeset v(x{suffix}.{node})={vdd if level else 0.0}")
    return lines


def output_vector(cell, state):
    return f"v({cell.output}_{state.name})"


def sources(cell, state):
    """Source name of each role in one state's copy."""
    found = {"vpwr": f"vvpwr_{state.name}", "vpb": f"vvpb_{state.name}"}
    found |= {name: f"vi{name.lower()}_{state.name}" for name in cell.inputs}
    if cell.input_supply:
        found[cell.input_supply] = f"vv{cell.input_supply.lower()}_{state.name}"
    return found


def states_deck(cell_name, cell, chosen, header, netlist, ports, vdd, vin, nodeset=True):
    lines = [f"* static currents of {cell_name}, one copy of the cell for each state",
             f'.include "{header.path.resolve()}"',
             f'.include "{Path(netlist).resolve()}"']
    shown = []
    for state in chosen:
        lines += state_lines(cell_name, cell, state, ports, vdd, vin, nodeset)
        shown += [f"v(x{state.name}.{node})" for node in cell.internal]
        shown += [f"i({source})" for source in sources(cell, state).values()]
        if cell.latch is not None:
            shown.append(output_vector(cell, state))
    lines += [".control", "op", *[f"print {item}" for item in shown], ".endc", ".end", ""]
    return "\n".join(lines), shown


def run_states(cell_name, cell, chosen, header, netlist, ports, vdd, vin, folder, nodeset=True):
    """Per state: node voltages and the current drawn from each source (A, out of its positive node)."""
    text, shown = states_deck(cell_name, cell, chosen, header, netlist, ports, vdd, vin, nodeset)
    log = run_ngspice(text, folder, "static")
    check_forced(log, f"{folder}/static.log")
    values = printed_values(log, shown, f"{folder}/static.log")
    found = []
    for state in chosen:
        voltages = {node: values[f"v(x{state.name}.{node})"] for node in cell.internal}
        # ngspice gives a source's current into its positive node
        drawn = {role: -values[f"i({source})"] for role, source in sources(cell, state).items()}
        output = values[output_vector(cell, state)] if cell.latch is not None else None
        found.append((voltages, drawn, output))
    return found


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
@dataclass
class Result:
    state:    State
    voltages: dict
    supply:   float            # VPWR + VPB, A
    domain:   float = 0.0      # |input supply| + |inputs|, A
    output:   object = None    # a latch's output, V


def run(cell_name, out, header_path, netlist, vdd, vin=None, temp=None, nodeset=True, cell=None):
    """States of a cell of CELLS, or of a cell described by the caller."""
    if cell is None:
        if cell_name not in CELLS:
            raise BenchError(f"{cell_name}: no static states are defined for this cell")
        cell = CELLS[cell_name]
    header = read_header(header_path, temp)
    if abs(header.gmin - GMIN) > GMIN * 1e-6:
        raise BenchError(f"{header.path}: gmin is {header.gmin:g}, the static current needs {GMIN:g}")
    ports = subckt_ports(netlist, cell_name)
    needed = set(SUPPLIES) | set(cell.inputs) | ({cell.input_supply} if cell.input_supply else set())
    if cell.latch is not None:
        needed.add(cell.output)
    if not needed <= set(ports):
        raise BenchError(f"{netlist}: {cell_name} lacks ports {sorted(needed - set(ports))}")
    if cell.input_supply and vin is None:
        raise BenchError(f"{cell_name} needs the input supply's level (SIGNOFF_{cell.input_supply})")

    results = []
    chosen = states(cell)
    for state, (voltages, drawn, output) in zip(chosen, run_states(cell_name, cell, chosen, header, netlist,
                                                                   ports, vdd, vin, out, nodeset)):
        supply = drawn["vpwr"] + drawn["vpb"]
        domain = sum(abs(drawn[name]) for name in cell.inputs if cell.from_input_supply(name))
        if cell.input_supply:
            domain += abs(drawn[cell.input_supply])
        # the held value first, so that a latch which lost it is named as such
        if state.stored is not None:
            check_stored(output, state.stored, vdd, name=cell.output)
            check_storage(voltages, cell.latch, state.stored, vdd)
        # an off state drifts from the rails but must keep its pair apart
        if state.domain_on:
            check_rails(driven(cell, state, voltages), vdd)
        # a pair with an undriven node is judged by its driven node alone
        if state.pair_high is not None:
            kept = driven(cell, state, voltages)
            if set(kept) >= set(cell.pair):
                check_pair(voltages, cell.pair, state.pair_high, vdd)
            else:
                check_set_side(kept, cell.pair, state.pair_high, vdd)
        results.append(Result(state, voltages, supply, domain, output))
    return cell, header, results


def figures(cell, results):
    """(name, value in pA, state label) of the figures; greatest over states."""
    on = [result for result in results if result.state.domain_on]
    off = [result for result in results if not result.state.domain_on]
    # an off state held by an enable is an operating state of the cell
    held = off if cell.off_levels else []
    found = [("i_max_pa", *greatest(on + held, "supply"))]
    if cell.input_supply:
        found.append(("i_in_max_pa", *greatest(on, "domain")))
        found.append(("i_off_domain_pa", *greatest(off, "supply")))
    return found


def greatest(results, part):
    if not results:
        raise BenchError(f"no state for {part}")
    best = max(results, key=lambda result: getattr(result, part))
    return getattr(best, part) * 1e12, best.state.label()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sleepshift.benches.static")
    parser.add_argument("cell")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    args = parser.parse_args(argv)
    out = Path(args.out) if args.out else ROOT / "build" / "benches" / "static" / args.cell
    try:
        kit.folder()
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = os.environ.get("SIGNOFF_TEMP")
        cell = CELLS.get(args.cell)
        supply = cell.input_supply if cell else ""
        vin = float(os.environ[f"SIGNOFF_{supply}"]) if supply and f"SIGNOFF_{supply}" in os.environ else None
        cell, header, results = run(args.cell, out, os.environ.get("SIGNOFF_HEADER"),
                                    os.environ.get("SIGNOFF_NETLIST"), vdd, vin, temp)
    except KeyError as error:
        print(f"static: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except (BenchError, kit.KitError, OSError, ValueError) as error:
        print(f"static: {error}", file=sys.stderr)
        return 1

    # states, then figures
    print(f"static bench of {args.cell} at {header.temp:g} C, VPWR {vdd:g} V, options {header.options}")
    for result in results:
        nodes = " ".join(f"{node} {volts:.4f} V" for node, volts in result.voltages.items())
        if result.output is not None:
            nodes += f" {cell.output} {result.output:.4f} V"
        print(f"state {result.state.label():40s} VPWR+VPB {result.supply * 1e12:10.3f} pA  "
              f"input domain {result.domain * 1e12:10.3f} pA  {nodes}")
    for name, value, label in figures(cell, results):
        print(f"{name} = {value:.4f}")
        print(f"  {name} is taken in state {label}")
    if cell.input_supply:
        if cell.off_levels:
            print("note: the input supply at 0 V with the enable asserted counts in i_max_pa")
        else:
            print("note: i_off_domain_pa (input supply at 0 V, both pair states) is reported, not judged")
    return 0


if __name__ == "__main__":
    sys.exit(main())
