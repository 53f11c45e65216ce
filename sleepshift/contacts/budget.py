# ----------------------------------------------------------------------------
# budget.py  contact budget of each device from its on resistance
# ----------------------------------------------------------------------------
"""The contacts of a source or drain may add 3% of the on resistance.

The on resistance is 0.75 VDD / Idsat at tt, with Idsat the drain current
at |Vgs| = |Vds| = VDD and 25 C, taken from the model screen's simulation.
One cut's resistance is the tech file's, in the nominal extraction style.
"""

import json
import threading
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from sleepshift import screen
from sleepshift.screen import Size

SHARE = 0.03
VDD = 1.8
TEMP = 25
STYLE = "ngspice()"
CUT_TYPES = {"n": "ndc", "p": "pdc"}


class BudgetError(RuntimeError):
    """An on resistance that could not be simulated."""


def on_resistances(sizes, folder):
    """0.75 VDD / Idsat at tt and 25 C for each size, cached in the folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cache_path = folder / "on_resistance.json"
    lib = screen.library()
    cache = json.loads(cache_path.read_text()) if cache_path.is_file() else {}
    if cache.get("library") != str(lib):
        cache = {"library": str(lib), "ohms": {}}
    wanted = [size for size in sizes if str(size) not in cache["ohms"]]

    # the first failed run stops the others
    stop = threading.Event()
    pool = ThreadPoolExecutor(max_workers=screen.workers())
    futures = [pool.submit(screen.simulate_one, size, "tt", folder / size.folder, lib, screen.NGSPICE,
                           screen.TIMEOUT, stop) for size in wanted]
    try:
        for future in as_completed(futures):
            result = future.result()
            deck = folder / result.size.folder / screen.DECK
            if result.failures or TEMP not in result.points:
                stop.set()
                first = result.failures[0] if result.failures else "no result"
                raise BudgetError(f"{deck}: no on current at tt and {TEMP} C ({first})")
            current = result.points[TEMP].ion
            if not current > 0:
                stop.set()
                raise BudgetError(f"{deck}: on current {current} A is not positive")
            cache["ohms"][str(result.size)] = 0.75 * VDD / current
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    if wanted:
        cache_path.write_text(json.dumps(cache, indent=1, sort_keys=True))
    return {size: cache["ohms"][str(size)] for size in sizes}


class Budget:
    """Allowed contact resistance per device, and one cut's resistance per row."""

    def __init__(self, subckt, tech, folder):
        sizes = {dev.name: Size(dev.model, dev.w, dev.l) for dev in subckt.devices}
        ohms = on_resistances(sorted(set(sizes.values())), folder)
        self.on = {name: ohms[size] for name, size in sizes.items()}
        self.tech = tech

    def allowed(self, name):
        return SHARE * self.on[name]

    def cut_ohms(self, row):
        return self.tech.ohms_per_cut(STYLE, CUT_TYPES[row])
