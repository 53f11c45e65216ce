# ----------------------------------------------------------------------------
# screen.py  model screen of every device size in the schematics
# ----------------------------------------------------------------------------
"""Simulates every (model, W, L) of the CDL files and judges the currents."""

import argparse
import math
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from sleepshift import cdl, kit
from sleepshift import ngspice as ngspice_setup

# ----------------------------------------------------------------------------
# Conditions and limits
# ----------------------------------------------------------------------------
CORNERS   = ("tt", "ss", "ff", "sf", "fs")
TEMPS     = (-40, 25, 100)
VDD       = 1.8
GMIN      = 1e-15
OFF_RATIO = 2.0
TIMEOUT   = 600
NGSPICE   = ("ngspice",)

DECK      = "deck.sp"
LOG       = "ngspice.log"
RESULTS   = "results.txt"

_ERROR    = re.compile(r"error|fatal|abort|could not|cannot|no such|unknown", re.IGNORECASE)
_MARKER   = re.compile(r"^screen temp (\S+)\s*$")
_RESULT   = re.compile(r"^temp=(\S+) ion=(\S*) ioff=(\S*)$")


class ScreenError(Exception):
    """A screen that found failures or could not run."""

    def __init__(self, failures, runs=()):
        self.failures = list(failures)
        self.runs     = list(runs)
        super().__init__("\n".join(self.failures))


@dataclass(frozen=True, order=True)
class Size:
    model: str
    w:     float
    l:     float

    @property
    def kind(self):
        return cdl.MODELS[self.model]

    @property
    def folder(self):
        return f"{self.model}_w{self.w:g}_l{self.l:g}"

    def __str__(self):
        return f"{self.model} {self.w:g}/{self.l:g}"


@dataclass(frozen=True)
class Point:
    ion:  float
    ioff: float


@dataclass
class Run:
    size:     Size
    corner:   str
    points:   dict = field(default_factory=dict)
    failures: list = field(default_factory=list)


# ----------------------------------------------------------------------------
# Sizes from the schematics
# ----------------------------------------------------------------------------
def collect(paths):
    """Return every distinct (model, W, L) of the CDL files, sorted."""
    paths = [Path(path) for path in paths]
    if not paths:
        raise ScreenError(["screen: no schematic given"])
    sizes = set()
    for path in paths:
        for dev in cdl.read(path).devices:
            sizes.add(Size(dev.model, round(dev.w, 4), round(dev.l, 4)))
    if not sizes:
        raise ScreenError(["screen: the schematics hold no device"])
    return sorted(sizes)


def library():
    """Return the combined model library of the kit."""
    try:
        return kit.models()
    except kit.KitError as error:
        raise ScreenError([f"screen: {error}"]) from None


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def deck(size, corner, lib):
    """Return the ngspice deck of one size at one process corner."""
    model = f"{size.model} w={size.w:g} l={size.l:g}"
    if size.kind == "n":
        devices = [
            "von   sup  don  0",
            f"X1    don  sup  0    0    {model}",
            "voff  sup  doff 0",
            f"X2    doff 0    0    0    {model}",
        ]
    else:
        devices = [
            "von   don  0    0",
            f"X1    don  0    sup  sup  {model}",
            "voff  doff 0    0",
            f"X2    doff sup  sup  sup  {model}",
        ]
    temps = " ".join(str(temp) for temp in TEMPS)

    # destroy each plot after reading it so that an aborted op leaves no stale values
    return "\n".join([
        f"* {DECK}  written by sleepshift/screen.py, {size} at {corner}",
        f'.lib "{lib}" {corner}',
        f".option gmin={GMIN:g}",
        f"vsup  sup  0    {VDD:g}",
        *devices,
        ".control",
        f"foreach t {temps}",
        "  echo \"screen temp $t\"",
        "  option temp=$t",
        "  op",
        f"  echo \"temp=$t ion=$&i(von) ioff=$&i(voff)\" >> {RESULTS}",
        "  destroy all",
        "end",
        "quit",
        ".endc",
        ".end",
        "",
    ])


# ----------------------------------------------------------------------------
# Reading one run
# ----------------------------------------------------------------------------
def log_errors(log):
    """Return the error lines of an ngspice log, keyed by temperature (None before the first)."""
    errors = {}
    temp   = None
    for line in log.splitlines():
        marker = _MARKER.match(line.strip())
        if marker:
            temp = marker.group(1)
            continue
        if _ERROR.search(line):
            errors.setdefault(temp, []).append(line.strip())
    return errors


def _current(text):
    try:
        value = abs(float(text))
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def read_run(size, corner, returncode, log, results):
    """Judge the raw output of one run; log or results is None when its file is missing."""
    run    = Run(size, corner)
    where  = f"{size} {corner}"
    every  = "every temperature"
    failed = set()
    seen   = set()

    # exit and log
    if returncode != 0:
        run.failures.append(f"{where} {every}: ngspice exited with {returncode}")
    if log is None:
        run.failures.append(f"{where} {every}: no ngspice log")
        log = ""
    errors = log_errors(log)
    for temp, lines in errors.items():
        at = every if temp is None else f"{temp} C"
        run.failures.append(f"{where} {at}: ngspice error '{lines[0]}'")
        failed.add(temp)
    if results is None:
        run.failures.append(f"{where} {every}: no results file")
        return run

    # results
    for line in results.splitlines():
        match = _RESULT.match(line.strip())
        if not match:
            run.failures.append(f"{where}: unread result line '{line.strip()}'")
            continue
        temp = int(match.group(1)) if re.fullmatch(r"-?[0-9]+", match.group(1)) else None
        ion  = _current(match.group(2))
        ioff = _current(match.group(3))
        if temp not in TEMPS:
            run.failures.append(f"{where}: result at an unknown temperature '{match.group(1)}'")
            continue
        if temp in seen:
            run.failures.append(f"{where} {temp} C: two results")
            failed.add(str(temp))
        seen.add(temp)
        if str(temp) in failed:
            continue
        if ion is None or ioff is None:
            run.failures.append(f"{where} {temp} C: no measurement in '{line.strip()}'")
            failed.add(str(temp))
        else:
            run.points[temp] = Point(ion, ioff)

    # an error in the log voids the temperature it appeared at
    if None in failed:
        run.points.clear()
        return run
    for temp in TEMPS:
        if str(temp) in failed:
            run.points.pop(temp, None)
        elif temp not in run.points:
            run.failures.append(f"{where} {temp} C: no measurement")
    return run


# ----------------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------------
def corner_failures(size, temp, points):
    """Check the ordering of ss, tt and ff at one temperature."""
    failures = []
    ss, tt, ff = (points[corner] for corner in ("ss", "tt", "ff"))
    where = f"{size} {temp} C"

    # on current
    if not ss.ion < tt.ion:
        failures.append(f"{where}: on current at ss {ss.ion:.4g} A is not below tt {tt.ion:.4g} A")
    if not tt.ion < ff.ion:
        failures.append(f"{where}: on current at tt {tt.ion:.4g} A is not below ff {ff.ion:.4g} A")

    # off current
    if ss.ioff > OFF_RATIO * tt.ioff:
        failures.append(f"{where}: off current at ss {ss.ioff:.4g} A is above {OFF_RATIO:g} x tt {tt.ioff:.4g} A")
    if tt.ioff > OFF_RATIO * ff.ioff:
        failures.append(f"{where}: off current at tt {tt.ioff:.4g} A is above {OFF_RATIO:g} x ff {ff.ioff:.4g} A")
    return failures


def length_failures(shorter, longer, corner, temp, short_point, long_point):
    """Check that the on current falls from the shorter to the longer device."""
    if long_point.ion < short_point.ion:
        return []
    return [f"{longer} {corner} {temp} C: on current {long_point.ion:.4g} A is not below "
            f"{short_point.ion:.4g} A of the shorter L {shorter.l:g}"]


def judge(runs):
    """Return every failure of a set of runs, empty when the screen passes."""
    failures = []
    points   = {}
    broken   = set()
    for run in runs:
        failures.extend(run.failures)
        if run.failures:
            broken.add((run.size, run.corner))
        for temp, point in run.points.items():
            points[(run.size, run.corner, temp)] = point
    sizes = sorted({run.size for run in runs})
    if not sizes:
        return ["screen: no run to judge"]

    # every point present
    for size in sizes:
        for corner in CORNERS:
            for temp in TEMPS:
                if (size, corner, temp) not in points and (size, corner) not in broken:
                    failures.append(f"{size} {corner} {temp} C: no measurement")

    # corner order
    for size in sizes:
        for temp in TEMPS:
            trio = {corner: points.get((size, corner, temp)) for corner in ("ss", "tt", "ff")}
            if None not in trio.values():
                failures.extend(corner_failures(size, temp, trio))

    # on current against L at the same W
    for model, w in sorted({(size.model, size.w) for size in sizes}):
        group = sorted((size for size in sizes if (size.model, size.w) == (model, w)), key=lambda s: s.l)
        for corner in CORNERS:
            for temp in TEMPS:
                present = [size for size in group if (size, corner, temp) in points]
                for shorter, longer in zip(present, present[1:]):
                    failures.extend(length_failures(shorter, longer, corner, temp,
                                                    points[(shorter, corner, temp)],
                                                    points[(longer, corner, temp)]))
    return failures


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
def _read(path):
    return path.read_text(errors="replace") if path.is_file() else None


def simulate_one(size, corner, folder, lib, ngspice=NGSPICE, timeout=TIMEOUT, stop=None):
    """Run ngspice on one size at one corner in its own folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in (DECK, LOG, RESULTS):
        (folder / name).unlink(missing_ok=True)
    try:
        ngspice_setup.prepare(folder)
    except ngspice_setup.StartupError as error:
        return Run(size, corner, failures=[f"{size} {corner} every temperature: {error}"])
    (folder / DECK).write_text(deck(size, corner, lib))

    try:
        code, _ = ngspice_setup.execute([*ngspice, "-b", "-o", LOG, DECK], folder, timeout, stop)
    except FileNotFoundError:
        return Run(size, corner, failures=[f"{size} {corner} every temperature: no command {ngspice[0]}"])
    except subprocess.TimeoutExpired:
        return Run(size, corner, failures=[f"{size} {corner} every temperature: ngspice ran past {timeout} s"])
    except ngspice_setup.Stopped as error:
        return Run(size, corner, failures=[str(error)])
    return read_run(size, corner, code, _read(folder / LOG), _read(folder / RESULTS))


def workers(limit=None):
    """Return the pool size, at most the cores this process may use."""
    count = min(os.cpu_count() or 1, len(os.sched_getaffinity(0)))
    return max(1, min(count, limit or count))


def simulate(sizes, out, jobs=None, ngspice=NGSPICE, lib=None, stop_on_failure=False):
    """Run every size at every corner, one ngspice process each, and return the runs.

    With stop_on_failure, the first run that fails kills the others and
    raises ScreenError with its deck and its first failure.
    """
    lib     = lib or library()
    out     = Path(out)
    folders = {(size, corner): out / f"{size.folder}_{corner}" for size in sizes for corner in CORNERS}
    stop    = threading.Event()
    pool    = ThreadPoolExecutor(max_workers=workers(jobs))
    futures = {pool.submit(simulate_one, size, corner, folder, lib, ngspice, TIMEOUT, stop): (size, corner)
               for (size, corner), folder in folders.items()}
    runs    = {}
    try:
        for future in as_completed(futures):
            run = future.result()
            runs[futures[future]] = run
            if stop_on_failure:
                print(f"screen: {len(runs)} of {len(futures)} runs done", flush=True)
                if run.failures:
                    stop.set()
                    raise ScreenError([f"{folders[futures[future]] / DECK}: {run.failures[0]}"])
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return [runs[key] for key in folders]


def screen(sizes, out, jobs=None, ngspice=NGSPICE, lib=None):
    """Simulate and judge the sizes; raise ScreenError on any failure."""
    runs     = simulate(sizes, out, jobs, ngspice, lib, stop_on_failure=True)
    failures = judge(runs)
    if failures:
        raise ScreenError(failures, runs)
    return runs


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def table(runs):
    """Return the currents of the runs as a text table."""
    rows = [("model", "W um", "L um", "corner", "temp C", "Ion uA", "Ioff pA")]
    for run in sorted(runs, key=lambda run: (run.size, CORNERS.index(run.corner))):
        for temp in TEMPS:
            point = run.points.get(temp)
            rows.append((run.size.model, f"{run.size.w:g}", f"{run.size.l:g}", run.corner, str(temp),
                         f"{point.ion * 1e6:.3f}" if point else "-",
                         f"{point.ioff * 1e12:.3f}" if point else "-"))
    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
    return "\n".join("  ".join(cell.ljust(width) if i < 4 else cell.rjust(width)
                               for i, (cell, width) in enumerate(zip(row, widths)))
                     for row in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sleepshift.screen",
                                     description="Model screen of every device size in the CDL files.")
    parser.add_argument("--out", default="build/screen", help="folder of the run folders")
    parser.add_argument("--jobs", type=int, default=None, help="largest number of ngspice processes at once")
    parser.add_argument("cdl", nargs="*", help="CDL files (default cells/*.cdl)")
    args = parser.parse_args(argv)

    paths = args.cdl or sorted(Path("cells").glob("*.cdl"))
    try:
        sizes = collect(paths)
        runs  = screen(sizes, args.out, args.jobs)
    except ScreenError as error:
        if error.runs:
            print(table(error.runs))
        print("\n".join(f"screen: FAIL {text}" for text in error.failures), file=sys.stderr)
        return 1
    except cdl.CdlError as error:
        print(f"screen: FAIL {error}", file=sys.stderr)
        return 1
    print(table(runs))
    print(f"screen: {len(sizes)} sizes passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
