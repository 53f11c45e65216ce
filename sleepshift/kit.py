# ----------------------------------------------------------------------------
# kit.py  files of the process kit under PDK_ROOT
# ----------------------------------------------------------------------------
"""The process kit, found from $PDK_ROOT and $PDK."""

import os
from pathlib import Path

DEFAULT_PDK = "sky130A"


class KitError(RuntimeError):
    """A kit location that is not set or holds no kit."""


def name():
    return os.environ.get("PDK") or DEFAULT_PDK


def folder():
    """$PDK_ROOT/$PDK, which must exist."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError(f"PDK_ROOT is not set (the kit is looked for at $PDK_ROOT/{name()})")
    path = Path(root) / name()
    if not path.is_dir():
        raise KitError(f"no kit at {path} (PDK_ROOT={root}, PDK={name()})")
    return path


def path(*parts):
    """A file of the kit, which must exist."""
    target = folder().joinpath(*parts)
    if not target.exists():
        raise KitError(f"no {target} (PDK_ROOT={os.environ['PDK_ROOT']}, PDK={name()})")
    return target


def models():
    """The combined ngspice model library."""
    return path("libs.tech", "combined", "sky130.lib.spice")
