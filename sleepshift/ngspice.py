# ----------------------------------------------------------------------------
# ngspice.py  start-up file of every ngspice run of the project
# ----------------------------------------------------------------------------
"""The kit's ngspice start-up file, written beside each deck."""

import os
import subprocess
from pathlib import Path

from sleepshift import kit

POLL_S = 0.2


class StartupError(RuntimeError):
    """The kit's start-up file cannot be found."""


class Stopped(RuntimeError):
    """A run killed because another run of the same step failed."""


def startup_text():
    """The kit's spinit (HSPICE compatibility, no model check), one thread."""
    try:
        path = kit.path("libs.tech", "combined", "spinit")
    except kit.KitError as error:
        raise StartupError(str(error)) from None
    return path.read_text().rstrip("\n") + "\nset num_threads=1\n"


def prepare(folder):
    """Write .spiceinit into a run folder.

    The kit asks for its spinit beside every deck. Its HSPICE compatibility
    mode moves delays by several percent, and sign-off runs with it.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(startup_text())


def execute(command, folder, timeout, stop=None):
    """Run a command in a folder with one thread; return its exit code and output.

    A set stop event kills the command and raises Stopped.
    """
    process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               stdin=subprocess.DEVNULL, text=True, errors="replace",
                               env=dict(os.environ, OMP_NUM_THREADS="1"))
    waited = 0.0
    while True:
        try:
            output, _ = process.communicate(timeout=POLL_S)
            return process.returncode, output
        except subprocess.TimeoutExpired:
            waited += POLL_S
        if stop is not None and stop.is_set():
            process.kill()
            process.communicate()
            raise Stopped(f"{folder}: stopped after another run failed")
        if waited >= timeout:
            process.kill()
            process.communicate()
            raise subprocess.TimeoutExpired(command, timeout)
