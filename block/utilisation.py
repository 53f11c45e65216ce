# ----------------------------------------------------------------------------
# utilisation.py  core utilisation of the block's placed cells
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from checks import open_design  # noqa: E402

LEAST = 0.55


def utilisation(block):
    """Area of the logic and library cells over the core area; taps and fill are left out."""
    core = block.getCoreArea()
    if core.dx() <= 0 or core.dy() <= 0:
        raise ValueError("the block has no core area")
    cells = [inst.getMaster() for inst in block.getInsts()]
    area = sum(master.getWidth() * master.getHeight() for master in cells
               if master.getType() == "CORE" and not master.isFiller())
    if area == 0:
        raise ValueError("the block has no placed logic cell")
    return area / (core.dx() * core.dy())


def main(argv):
    if len(argv) not in (2, 3):
        print("utilisation: FAIL usage: utilisation.py ODB [LEAST]")
        return 1
    try:
        least = float(argv[2]) if len(argv) == 3 else LEAST
        design, block = open_design(argv[1])
        found = utilisation(block)
    except (OSError, ValueError) as error:
        print(f"utilisation: FAIL {error}")
        return 1
    verdict = "PASS" if found >= least else "FAIL"
    print(f"utilisation: {verdict} {100 * found:.2f}% of the core, at least {100 * least:.2f}%")
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
