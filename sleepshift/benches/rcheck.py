# ----------------------------------------------------------------------------
# rcheck.py  planned contact and terminal resistance against Magic
# ----------------------------------------------------------------------------
import argparse
import json
import os
import sys
from pathlib import Path

from sleepshift import cdl, record
from sleepshift.contacts import calc, census, check, measured, techfile
from sleepshift.contacts.magic import MagicError, NetworkError
from sleepshift.rules import ROOT


# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------
# parasitic elements of the extracted netlist, by the first letter of their name
PARASITICS = ("R", "C")


def _sizes(words, keys, where):
    sizes = dict(w.lower().split("=", 1) for w in words if "=" in w)
    missing = [key for key in keys if key not in sizes]
    if missing:
        raise check.CheckError(f"{where}: no {' or '.join(missing)}")
    try:
        return tuple(round(float(sizes[key]), 4) for key in keys)
    except ValueError:
        raise check.CheckError(f"{where}: unread {' or '.join(keys)}") from None


def netlist_devices(path):
    """(model, w, l) of every MOS device and (model, area, perim) of every
    diode of an extracted netlist, sorted."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+"):
            if not lines:
                raise check.CheckError(f"{path}: continuation line before any statement")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found = []
    for line in lines:
        words = line.split()
        where = f"{path}: device line '{line.strip()}'"
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends"):
            continue
        head = words[0][0].upper()
        if head in PARASITICS:
            continue
        if head != "X":
            raise check.CheckError(f"{path}: unread line '{line.strip()}'")
        names = [w for w in words[1:] if "=" not in w]
        model = names[-1] if names else None
        if model in cdl.MODELS:
            found.append((model, *_sizes(words, ("w", "l"), where)))
        elif model in cdl.DIODES:
            found.append((model, *_sizes(words, ("area", "perim"), where)))
        else:
            raise check.CheckError(f"{where}: unknown device kind {model}")
    if not found:
        raise check.CheckError(f"{path}: no device")
    return sorted(found)


def schematic_devices(subckt):
    """The same list from the schematic."""
    drawn = [(d.model, round(d.w, 4), round(d.l, 4)) for d in subckt.devices]
    drawn += [(d.model, round(d.area, 4), round(d.perim, 4)) for d in subckt.diodes]
    return sorted(drawn)


def run(cell, out, netlist=None, folder=None):
    if cell not in record.library():
        raise check.CheckError(f"{cell}: no such cell, cells/ holds no record of it")
    folder = Path(folder) if folder is not None else ROOT / "build" / "gds"
    gds = folder / f"{cell}.gds"
    plan_path = folder / f"{cell}.plan.json"
    if not gds.is_file() or not plan_path.is_file():
        raise check.CheckError(f"{cell}: no GDS or terminal plan under {folder} (run make cells)")
    try:
        plan = json.loads(plan_path.read_text())
    except json.JSONDecodeError as error:
        raise check.CheckError(f"{plan_path}: not a terminal plan ({error})") from None
    misses = census.census(plan, gds, cell)
    if netlist:
        # the layout measured here must be the one that sign-off extracted
        subckt = cdl.read(ROOT / "cells" / f"{cell}.cdl", cell)
        if netlist_devices(netlist) != schematic_devices(subckt):
            raise check.CheckError(f"{netlist}: its devices differ from {cell}'s schematic")
    planned = calc.calculate(plan, techfile)
    extracted = measured.measure(gds, cell, plan, calc.STYLES, out)
    pairs = check.elements(planned, extracted)
    return pairs, check.worst(pairs, check.TOLERANCE), check.worst(pairs, check.TIGHT), misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sleepshift.benches.rcheck")
    parser.add_argument("cell")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    parser.add_argument("--gds", default=None, help="folder of the GDS and terminal plan (default build/gds)")
    args = parser.parse_args(argv)
    out = Path(args.out) if args.out else ROOT / "build" / "rcheck" / args.cell
    try:
        pairs, loose, tight, misses = run(args.cell, out, os.environ.get("SIGNOFF_NETLIST"), args.gds)
    except (check.CheckError, census.CensusError, calc.CalcError, MagicError, NetworkError, record.RecordError,
            techfile.TechError, measured.MeasureError, measured.MatchError, cdl.CdlError, OSError) as error:
        print(f"rcheck: {error}", file=sys.stderr)
        return 1
    for name, style, plan, magic in pairs:
        print(f"element {name:28s} {style:14s} planned {plan:9.2f} ohm  Magic {magic:9.2f} ohm  "
              f"ratio {check.ratio(plan, magic, check.TOLERANCE):5.2f}")
    print(f"worst element: {loose}")
    print(f"tol_ratio = {loose.ratio:.4f}")
    print(f"tight_ratio = {tight.ratio:.4f}")
    for miss in misses:
        print(f"census: {miss}")
    print(f"cut_errors = {len(misses)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
