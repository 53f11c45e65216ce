# ----------------------------------------------------------------------------
# ngspice.py  start-up file of every ngspice run of the project
# ----------------------------------------------------------------------------
"""The kit's ngspice start-up file, written beside each deck."""

from pathlib import Path

from sleepshift import kit


class StartupError(RuntimeError):
    """The kit's start-up file cannot be found."""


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
