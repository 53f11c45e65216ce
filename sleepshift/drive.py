# ----------------------------------------------------------------------------
# drive.py  delay slope of a strong cell against its weaker twin
# ----------------------------------------------------------------------------
import argparse
import sys

from sleepshift.views import datasheet

LIMIT  = 0.55
EDGES  = ("cell_rise", "cell_fall")
STRONG = "sleepshift__iso0p_2"
WEAK   = "sleepshift__iso0p_1"


class DriveError(ValueError):
    """Tables that cannot be compared."""


def slopes(table):
    """Delay slope (ns/pF) over the last load step, at each input slew."""
    slews, loads, values = table
    if len(loads) < 2 or len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise DriveError(f"a table of {len(slews)} x {len(loads)} indices holds {len(values)} rows")
    step = loads[-1] - loads[-2]
    if step <= 0:
        raise DriveError(f"loads {loads[-2]} and {loads[-1]} do not rise")
    return [(row[-1] - row[-2]) / step for row in values]


def worst_ratio(library, strong=STRONG, weak=WEAK):
    """(ratio, where) of the greatest slope ratio over pins, edges and slews."""
    for name in (strong, weak):
        if name not in library.cells:
            raise DriveError(f"{library.name}: no cell {name}")
    ours, theirs = library.cells[strong], library.cells[weak]
    if sorted(ours.arcs) != sorted(theirs.arcs):
        raise DriveError(f"{strong} has arcs from {sorted(ours.arcs)}, {weak} from {sorted(theirs.arcs)}")
    found = []
    for pin in sorted(ours.arcs):
        for edge in EDGES:
            first, second = ours.arcs[pin].tables.get(edge), theirs.arcs[pin].tables.get(edge)
            if first is None or second is None:
                raise DriveError(f"{pin} has no {edge} table in both cells")
            if first[0] != second[0] or first[1] != second[1]:
                raise DriveError(f"{pin} {edge}: the tables of {strong} and {weak} have other indices")
            for slew, high, low in zip(first[0], slopes(first), slopes(second)):
                if low <= 0:
                    raise DriveError(f"{weak} {pin} {edge} at {slew} ns: slope {low:.4f} ns/pF gives no ratio")
                found.append((high / low, f"{pin} {edge} at {slew:g} ns"))
    if not found:
        raise DriveError(f"{strong}: no arc to compare")
    return max(found, key=lambda item: item[0])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sleepshift.drive")
    parser.add_argument("liberty", nargs="?", default=str(datasheet.LIBERTY[0][1]), help="Liberty file")
    parser.add_argument("--limit", type=float, default=LIMIT, help="greatest slope ratio")
    args = parser.parse_args(argv)
    try:
        ratio, where = worst_ratio(datasheet.read_liberty(args.liberty))
    except (DriveError, datasheet.DatasheetError, OSError) as error:
        print(f"drive: {error}", file=sys.stderr)
        return 1
    verdict = "PASS" if ratio <= args.limit else "FAIL"
    print(f"drive: {verdict} slope ratio {ratio:.3f} of {STRONG} to {WEAK} ({where}), limit {args.limit:g}")
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
