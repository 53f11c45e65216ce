# ----------------------------------------------------------------------------
# latches.py  the timer checks every isolation latch of the block
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "block"))

from checks import RECORDS, open_design  # noqa: E402

LATCHES = tuple(name for name, found in RECORDS.items() if found.sequential)
SETUP   = re.compile(r"library setup time")
LATCHED = re.compile(r"\((positive|negative) level-sensitive latch clocked by (\S+)\)")


def report(design, command):
    """What a timer command prints, as a string."""
    return design.evalTclString(f"sta::redirect_string_begin; {command}; sta::redirect_string_end")


def latch_errors(design, block, libs, sdc, latches=LATCHES):
    """Each latch's data pin has a setup check against a clock on its enable, and its enable starts timed paths."""
    for lib in libs:
        if not Path(lib).is_file():
            return [f"{lib}: no Liberty"]
        design.evalTclString(f"read_liberty {lib}")
    if not Path(sdc).is_file():
        return [f"{sdc}: no constraints"]
    design.evalTclString(f"read_sdc {sdc}")

    errors, found = [], 0
    for inst in block.getInsts():
        master = inst.getMaster().getName()
        if master not in latches:
            continue
        found += 1
        record = RECORDS[master]
        name = inst.getName()
        data = report(design, f"report_checks -path_delay max -to [get_pins {{{name}/{record.latch.data}}}] "
                              f"-format full")
        latched = LATCHED.search(data)
        sense = "positive" if record.latch.transparent == 1 else "negative"
        if not SETUP.search(data) or not latched:
            errors.append(f"{name}/{record.latch.data}: no setup check against a latch clock")
        elif latched.group(1) != sense:
            errors.append(f"{name}/{record.latch.data}: the timer reads a {latched.group(1)} latch, the record "
                          f"a {sense} one")
        out = report(design, f"report_checks -path_delay max -from [get_pins {{{name}/{record.latch.enable}}}] "
                             f"-format end")
        if "No paths found" in out or not out.strip():
            errors.append(f"{name}/{record.output}: no timed path from {record.latch.enable}")
    if found == 0:
        errors.append(f"no instance of {'/'.join(latches) or 'a latch'} in the block")
    return errors


def main(argv):
    if len(argv) < 4:
        print("latches: FAIL usage: latches.py ODB SDC LIB...")
        return 1
    odb, sdc, libs = argv[1], argv[2], argv[3:]
    try:
        design, block = open_design(odb)
        errors = latch_errors(design, block, libs, sdc)
    except (OSError, ValueError) as error:
        print(f"latches: FAIL {error}")
        return 1
    for error in errors:
        print(f"latches: {error}")
    print(f"latches: {'FAIL' if errors else 'PASS'}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
