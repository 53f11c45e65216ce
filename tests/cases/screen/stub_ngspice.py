# ----------------------------------------------------------------------------
# stub_ngspice.py  stand-in for ngspice in the screen tests
# ----------------------------------------------------------------------------
"""Writes canned ngspice output; the first argument names the case."""

import re
import shutil
import sys
import time
from pathlib import Path

CASES = Path(__file__).resolve().parent

mode = sys.argv[1]
log  = sys.argv[sys.argv.index("-o") + 1]

# cases copied from a real run
if mode in ("good", "garbled", "fatal"):
    shutil.copy(CASES / mode / "ngspice.log", log)
    shutil.copy(CASES / mode / "results.txt", "results.txt")
    sys.exit(0)

# a run that stops without results
if mode == "exit1":
    shutil.copy(CASES / "model" / "ngspice.log", log)
    sys.exit(1)

# the ss run stops without results, and every other run hangs
if mode == "ss_fails_others_hang":
    if re.search(r'(?m)^\.lib ".*" ss$', Path(sys.argv[-1]).read_text()):
        shutil.copy(CASES / "model" / "ngspice.log", log)
        sys.exit(1)
    time.sleep(120)
    sys.exit(0)

# a run that exits cleanly and writes nothing
if mode == "silent":
    sys.exit(0)

sys.exit(f"stub_ngspice: unknown case {mode}")
