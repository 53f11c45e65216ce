# ----------------------------------------------------------------------------
# vpwrin_min.py  lowest input supply at which a shifter switches
# ----------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from sleepshift import kit
from sleepshift.benches.static import (CELLS, BenchError, read_header, run_ngspice, subckt_ports)
from sleepshift.contacts import magic
from sleepshift.rules import ROOT

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------
STYLE        = "ngspice(hrhc)"
STEP_V       = 0.010     # V
STEPS        = 60
WINDOW_S     = 20e-9     # an edge of X must settle within this
RAIL_SHARE   = 0.10
LOAD_F       = 5e-15
EDGE_S       = 50e-12    # edges of the ideal sources
TRAN_STEP_S  = 100e-12   # largest time step
START_S      = 1e-9
SKEWED       = "sf"
DRIVER       = "sky130_fd_sc_hd__inv_1"
TIME_LIMIT_S = 900

# edges of the stimulus: A rises, falls and rises again, so two edges start from a switched state
EDGES = (("rise", START_S), ("fall", START_S + 24e-9), ("rise", START_S + 48e-9))
STOP_S = EDGES[-1][1] + WINDOW_S + 1e-9

SIZE = re.compile(r"(?i)^(w|l|area|perim)=([-+0-9.eE]+)$")


# ----------------------------------------------------------------------------
# Step search
# ----------------------------------------------------------------------------
def steps(start, count=STEPS, step=STEP_V):
    return [round(start - index * step, 6) for index in range(count)]


def floor(levels, passed):
    """Lowest level of the unbroken run of passes from the top; None if the first step failed.

    levels run downwards, passed holds one verdict each, in the same order.
    A search that stops short of its last level must end in a failure.
    """
    if len(levels) == 0 or len(passed) == 0:
        raise BenchError("the search has no step")
    if len(passed) > len(levels):
        raise BenchError(f"{len(passed)} verdicts for {len(levels)} levels")
    if any(later >= earlier for earlier, later in zip(levels, levels[1:])):
        raise BenchError("the search levels do not fall step by step")
    lowest = None
    for level, verdict in zip(levels, passed):
        if not verdict:
            return lowest
        lowest = level
    if len(passed) < len(levels):
        raise BenchError(f"the search stopped after {len(passed)} of {len(levels)} steps without a failure")
    return lowest


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
def ext2spice_script(gds, cell, output):
    commands = "\n".join([
        f"gds read {{{gds}}}",
        f"load {{{cell}}}",
        f"extract style {STYLE}",
        "ext2spice extresist on",
        "ext2spice cthresh 0",
        "ext2spice subcircuit top on",
        f"ext2spice -o {{{output}}}",
    ])
    return (f"if {{[catch {{\n{commands}\n}} message]}} {{\n    puts \"{magic.ERROR_MARK}: $message\"\n"
            f"}} else {{\n    puts \"{magic.DONE_MARK}\"\n}}\nquit -noprompt\n")


def hrhc_netlist(cell, folder):
    """Magic's extraction of the cell in the slow style, as a SPICE subcircuit."""
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    if not gds.is_file():
        raise BenchError(f"{gds}: no GDS (run make cells)")
    folder = Path(folder)
    # the two VGND rails stay one net, as in sign-off's netlist
    magic.extract(gds, cell, STYLE, folder, unique=False)
    output = folder / f"{cell}.hrhc.raw.spice"
    output.unlink(missing_ok=True)
    script = folder / "ext2spice.tcl"
    script.write_text(ext2spice_script(gds.resolve(), cell, output.name))
    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magic.rcfile()), script.name],
                              cwd=folder, capture_output=True, text=True, timeout=magic.TIME_LIMIT_S,
                              stdin=subprocess.DEVNULL, start_new_session=True)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{cell}: ext2spice timed out") from None
    (folder / "ext2spice.log").write_text(done.stdout + done.stderr)
    if magic.ERROR_MARK in done.stdout or magic.DONE_MARK not in done.stdout or not output.is_file():
        raise BenchError(f"{cell}: ext2spice failed (log {folder / 'ext2spice.log'})")

    # ext2spice writes this kit's diode sizes 1e12 (area) and 1e6 (perimeter) times their value in um
    lines = []
    for line in output.read_text().splitlines():
        # ext2spice marks substrate capacitors with a trailing '**FLOATING' that ngspice cannot read
        line = re.sub(r"\s+\*\*\S*\s*$", "", line)
        words = line.split()
        if words and words[0].upper().startswith("X") and any(w.startswith("sky130_fd_pr__diode") for w in words):
            scaled = []
            for word in words:
                match = SIZE.match(word)
                if match and match.group(1).lower() in ("area", "perim"):
                    factor = 1e-12 if match.group(1).lower() == "area" else 1e-6
                    word = f"{match.group(1)}={float(match.group(2)) * factor:.6g}"
                scaled.append(word)
            line = " ".join(scaled)
        lines.append(line)
    netlist = folder / f"{cell}.hrhc.spice"
    netlist.write_text(f"* {cell} in Magic style {STYLE}, written by sleepshift/benches/vpwrin_min.py\n"
                       + "\n".join(lines) + "\n")
    return netlist


def devices(path):
    """(model, sizes) of every device of a flat netlist, sorted."""
    found = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        sizes = {}
        for word in words:
            match = SIZE.match(word)
            if match:
                sizes[match.group(1).lower()] = round(float(match.group(2)), 4)
        keys = ("area", "perim") if model and "diode" in model else ("w", "l")
        if model is None or not set(keys) <= sizes.keys():
            raise BenchError(f"{path}: unread device line '{line.strip()}'")
        found.append((model, tuple(sizes[key] for key in keys)))
    if not found:
        raise BenchError(f"{path}: no device")
    return sorted(found)


def same_devices(first, second):
    if devices(first) != devices(second):
        raise BenchError(f"{first} and {second} hold different devices")


def driver_subckt():
    try:
        path = kit.path("libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    except kit.KitError as error:
        raise BenchError(str(error)) from None
    match = re.search(rf"(?ims)^\.subckt\s+{DRIVER}\s.*?^\.ends", path.read_text())
    if not match:
        raise BenchError(f"{path}: no {DRIVER}")
    return match.group(0)


def model_header(header, process):
    """The sign-off header, or its copy with the kit's models of another process."""
    lines = header.text.splitlines()
    first = next((index for index, line in enumerate(lines) if re.match(r"(?i)\s*\.options?\s", line)), None)
    if first is None:
        raise BenchError(f"{header.path}: no .option line")
    if process is None:
        return header.text
    try:
        models = kit.models()
    except kit.KitError as error:
        raise BenchError(str(error)) from None
    return "\n".join([f"* {process} models in place of the header's", f'.lib "{models}" {process}'] + lines[first:]) + "\n"


# ----------------------------------------------------------------------------
# Search deck
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Case:
    name:   str
    driver: bool      # kit inverter on A, else an ideal source
    vpwr:   float


WIRED = ("A", "VGND", "VNB", "VPB", "VPWR", "VPWRIN", "X")


def case_lines(cell, ports, case, index):
    net = {port: f"{port}_{index}" for port in ports}
    lines = [f"* {case.name}",
             f"x{index} {' '.join(net[port] for port in ports)} {cell}",
             f"vvpwr_{index} {net['VPWR']} 0 {case.vpwr}",
             f"vvpb_{index} {net['VPB']} 0 {case.vpwr}",
             f"vvgnd_{index} {net['VGND']} 0 0",
             f"vvnb_{index} {net['VNB']} 0 0",
             f"vvin_{index} {net['VPWRIN']} vin 0",
             f"cload_{index} {net['X']} 0 {LOAD_F:g}"]
    # the cell awake: an enable of the VPWR domain sits at 0 V
    for port in ports:
        if port == "SLEEP":
            lines.append(f"vsleep_{index} {net[port]} 0 0")
        elif port not in WIRED:
            raise BenchError(f"{cell}: port {port} has no level in the input-floor bench")
    if case.driver:
        # the ideal source is inverted by the kit cell on its way to A
        lines += [f"bin_{index} in_{index} 0 v = (1 - v(unit)) * v(vin)",
                  f"xdrv_{index} in_{index} 0 0 vin vin {net['A']} {DRIVER}"]
    else:
        lines.append(f"bin_{index} {net['A']} 0 v = v(unit) * v(vin)")
    return lines


def pulse():
    """0 to 1 V, following EDGES."""
    points = ["0 0"]
    level = 0
    for kind, start in EDGES:
        points.append(f"{start:.4g} {level}")
        level = 1 if kind == "rise" else 0
        points.append(f"{start + EDGE_S:.4g} {level}")
    return f"vunit unit 0 pwl({' '.join(points)})"


def search_deck(cell, ports, header_text, netlist, cases, levels, folder):
    header = Path(folder) / "models.spice"
    header.write_text(header_text)
    lines = [f"* input floor of {cell}, one copy of the cell for each case",
             f'.include "{header.resolve()}"',
             f'.include "{Path(netlist).resolve()}"',
             driver_subckt(),
             f"vvin vin 0 {levels[0]}",
             pulse()]
    for index, case in enumerate(cases):
        lines += case_lines(cell, ports, case, index)
    lines += [".control", f"let alive = {len(cases)}"]
    lines += [f"let ok{index} = 1" for index in range(len(cases))]
    lines.append(f"foreach level {' '.join(f'{level:.3f}' for level in levels)}")
    lines += ["  alter vvin dc = $level",
              f"  tran {TRAN_STEP_S:g} {STOP_S:.4g}"]
    for index, case in enumerate(cases):
        checks = []
        for number, (kind, start) in enumerate(EDGES):
            at = start + EDGE_S / 2 + WINDOW_S
            lines.append(f"  meas tran e{index}_{number} find v(X_{index}) at={at:.6g}")
            bound = (1 - RAIL_SHARE) * case.vpwr if kind == "rise" else RAIL_SHARE * case.vpwr
            checks.append(f"(e{index}_{number} {'ge' if kind == 'rise' else 'le'} {bound:.6g})")
        lines.append(f"  let now{index} = {' & '.join(checks)}")
        lines.append(f"  let ok{index} = ok{index} & now{index}")
        lines.append(f"  echo verdict {index} $level $&now{index} $&e{index}_0 $&e{index}_1 $&e{index}_2")
    # stop once every case has failed a step: lower steps cannot change a floor
    lines += [f"  let alive = {' + '.join(f'ok{index}' for index in range(len(cases)))}",
              "  if alive = 0", "    break", "  end", "  destroy all", "end", ".endc", ".end", ""]
    return "\n".join(lines)


VERDICT = re.compile(r"^verdict (\d+) ([-0-9.eE+]+) ([-0-9.eE+]+) ([-0-9.eE+]+) ([-0-9.eE+]+) ([-0-9.eE+]+)\s*$")


def read_verdicts(text, cases, levels, where):
    """Per case, the verdict of each step run, in order."""
    found = {index: [] for index in range(len(cases))}
    for line in text.splitlines():
        match = VERDICT.match(line.strip())
        if not match:
            if line.strip().startswith("verdict"):
                raise BenchError(f"{where}: unread line '{line.strip()}'")
            continue
        index, level = int(match.group(1)), float(match.group(2))
        if index not in found:
            raise BenchError(f"{where}: verdict of unknown case {index}")
        expected = levels[len(found[index])] if len(found[index]) < len(levels) else None
        if expected is None or abs(level - expected) > 1e-6:
            raise BenchError(f"{where}: verdict at {level} V out of order")
        found[index].append(float(match.group(3)) > 0.5)
    return found


def search(cell, ports, header_text, netlist, cases, levels, folder, name):
    text = search_deck(cell, ports, header_text, netlist, cases, levels, folder)
    log = run_ngspice(text, folder, name, TIME_LIMIT_S)
    verdicts = read_verdicts(log, cases, levels, f"{folder}/{name}.log")
    return {case: (floor(levels, verdicts[index]), verdicts[index]) for index, case in enumerate(cases)}


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def run(cell, out, header_path, netlist, vdd, vin, process, temp=None, slow=True):
    """Searches on the slow extraction of the cell's layout; with slow False, on netlist itself."""
    shifters = sorted(name for name, entry in CELLS.items() if entry.input_supply == "VPWRIN")
    if slow and cell not in shifters:
        raise BenchError(f"{cell}: not a shifter with VPWRIN (shifters: {', '.join(shifters)})")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    header = read_header(header_path, temp)
    ports = subckt_ports(netlist, cell)
    if slow:
        hrhc = hrhc_netlist(cell, out / "hrhc")
        same_devices(hrhc, netlist)
        hrhc_ports = subckt_ports(hrhc, cell)
        if sorted(hrhc_ports) != sorted(ports):
            raise BenchError(f"{hrhc} has ports {hrhc_ports}, sign-off's netlist {ports}")
    else:
        hrhc, hrhc_ports = netlist, ports
    levels = steps(vin)

    # sign-off runs the bench once for each VPWR of the row, so VPWR is the corner's here
    corner = [Case("kit inv_1 on A", True, vdd), Case("ideal A", False, vdd)]
    found = search(cell, hrhc_ports, model_header(header, None), hrhc, corner, levels, out, "search_corner")
    if process != SKEWED:
        skewed = [Case(f"kit inv_1 on A, {SKEWED}", True, vdd), Case(f"ideal A, {SKEWED}", False, vdd)]
        found |= search(cell, hrhc_ports, model_header(header, SKEWED), hrhc, skewed, levels, out, "search_sf")
    return header, found


def figures(found, vdd):
    """(name, highest floor of its cases) of each figure; None where a case has no floor."""
    corner_ideal = [found[case][0] for case in found if not case.driver and case.vpwr == vdd and "," not in case.name]
    corner_driven = [found[case][0] for case in found if case.driver and case.vpwr == vdd and "," not in case.name]
    chosen = (("vpwrin_min_v", corner_driven), ("vpwrin_min_ideal_v", corner_ideal),
              ("vpwrin_min_worst_v", [found[case][0] for case in found if case.driver]),
              ("vpwrin_min_ideal_worst_v", [found[case][0] for case in found if not case.driver]))
    return [(name, max(values) if values and None not in values else None) for name, values in chosen]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sleepshift.benches.vpwrin_min")
    parser.add_argument("cell")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    args = parser.parse_args(argv)
    out = Path(args.out) if args.out else ROOT / "build" / "benches" / "vpwrin_min" / args.cell
    try:
        kit.folder()
        vdd = float(os.environ["SIGNOFF_VDD"])
        vin = float(os.environ["SIGNOFF_VPWRIN"])
        process = os.environ["SIGNOFF_PROCESS"]
        header, found = run(args.cell, out, os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"),
                            vdd, vin, process, os.environ.get("SIGNOFF_TEMP"))
    except KeyError as error:
        print(f"vpwrin_min: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except (BenchError, kit.KitError, magic.MagicError, OSError, ValueError) as error:
        print(f"vpwrin_min: {error}", file=sys.stderr)
        return 1

    # searches
    print(f"input floor of {args.cell} at {process} {header.temp:g} C, VPWRIN from {vin:g} V down in "
          f"{STEP_V * 1000:g} mV steps, Magic style {STYLE}")
    undecided = []
    for case, (lowest, verdicts) in found.items():
        shown = "not reached (first step failed)" if lowest is None else f"{lowest:.3f} V"
        print(f"case {case.name:40s} floor {shown:32s} steps run {len(verdicts)}")
        if lowest is None:
            undecided.append(case.name)
    for name, value in figures(found, vdd):
        if value is not None:
            print(f"{name} = {value:.3f}")
    print(f"note: the worst figures take the {SKEWED} models too; they are reported, no row judges them")
    if undecided:
        print(f"vpwrin_min: no step passed for {', '.join(undecided)}; no floor is given for them",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
