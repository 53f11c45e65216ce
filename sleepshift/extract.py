# ----------------------------------------------------------------------------
# extract.py  sign-off extraction of the cells, moved into place on success
# ----------------------------------------------------------------------------
"""Command line: python3 -m sleepshift.extract CONFIG [--to DIR] [CELL ...]"""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

from sleepshift import kit
from sleepshift.stage import SUFFIX, Stage, StageError

TIMEOUT = 1800
COMMAND = ("signoff", "extract")


class ExtractError(RuntimeError):
    """An extraction that failed or left a netlist that cannot be used."""


def check_netlist(path, cell):
    if not path.is_file():
        raise ExtractError(f"{path}: signoff extract wrote no netlist")
    if not re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\b", path.read_text(errors="replace")):
        raise ExtractError(f"{path}: no subcircuit {cell}")


def extract(config, cells, to, jobs=None, stale=(), command=COMMAND):
    """Run signoff extract into a side folder; move each netlist into place when every cell passed."""
    to = Path(to)
    side = to.with_name(to.name + SUFFIX)
    stage = Stage([to / f"{cell}.spice" for cell in cells], stale)
    try:
        with stage:
            kit.folder()
            shutil.rmtree(side, ignore_errors=True)
            side.mkdir(parents=True)
            run(config, cells, side, jobs, command)
            for cell in cells:
                check_netlist(side / f"{cell}.spice", cell)
                shutil.copyfile(side / f"{cell}.spice", stage.temporary(to / f"{cell}.spice"))
    finally:
        shutil.rmtree(side, ignore_errors=True)


def run(config, cells, side, jobs, command):
    line = [*command, str(config), "--to", str(side), *(["-j", str(jobs)] if jobs else []), *cells]
    try:
        done = subprocess.run(line, capture_output=True, text=True, timeout=TIMEOUT, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise ExtractError(f"no command {command[0]}") from None
    except subprocess.TimeoutExpired:
        raise ExtractError(f"signoff extract ran past {TIMEOUT} s") from None
    sys.stdout.write(done.stdout)
    if done.returncode != 0:
        lines = (done.stdout + done.stderr).strip().splitlines()
        failed = [text for text in lines if text.startswith("FAIL")] or lines[-1:] or ["no output"]
        raise ExtractError(f"signoff extract exited {done.returncode}: {failed[0]}")

def main(argv=None):
    parser = argparse.ArgumentParser(prog="sleepshift.extract")
    parser.add_argument("config", help="sign-off configuration")
    parser.add_argument("--to", default="build/extracted", help="folder of the extracted netlists")
    parser.add_argument("-j", "--jobs", type=int, default=None, help="cores for signoff extract")
    parser.add_argument("--stale", action="append", default=[],
                        help="files of later steps (glob), removed when the extraction fails")
    parser.add_argument("cells", nargs="+", help="cells to extract")
    args = parser.parse_args(argv)
    try:
        extract(args.config, args.cells, args.to, args.jobs, args.stale)
    except (ExtractError, kit.KitError, StageError, OSError) as error:
        print(f"sleepshift.extract: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
