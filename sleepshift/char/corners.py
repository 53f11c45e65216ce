# ----------------------------------------------------------------------------
# corners.py  corners of the specification and their model headers
# ----------------------------------------------------------------------------
"""Reads the corners of the locked specification and writes model headers."""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from sleepshift import kit
from sleepshift.rules import ROOT

SPEC = ROOT / "signoff" / "sleepshift.limits.toml"
CONFIG = ROOT / "signoff" / "sleepshift.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RESCAP = {"nom": "typical", "high": "high", "low": "low"}


class CornerError(ValueError):
    """A corner that cannot be simulated."""


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    res:     str = "nom"
    cap:     str = "nom"
    params:  dict = field(default_factory=dict)
    lib:     str = ""

    @property
    def lib_name(self):
        return Path(self.lib).stem


def load(path=SPEC):
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"{path}: no such specification")
    data = tomllib.loads(path.read_text())
    corners = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry.get("process", entry["name"]), float(entry["vdd"]),
                            float(entry["temp"]), entry.get("res", "nom"), entry.get("cap", "nom"),
                            dict(entry.get("params", {})), (entry.get("lib") or [""])[0])
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner {entry.get('name', '?')} is incomplete ({error})") from error
        if corner.process not in PROCESSES:
            raise CornerError(f"{path}: corner {corner.name} has unknown process {corner.process}")
        if corner.res not in RESCAP or corner.cap not in RESCAP:
            raise CornerError(f"{path}: corner {corner.name} has res {corner.res} or cap {corner.cap}")
        corners[corner.name] = corner
    if not corners:
        raise CornerError(f"{path}: no corner")
    return corners


def spice_options(path=CONFIG):
    """The [spice] options of the sign-off configuration, which apply here too."""
    data = tomllib.loads(Path(path).read_text())
    return data.get("spice", {}).get("options", "")


def header(corner, options):
    """Model includes of the combined library for one corner."""
    try:
        base = kit.path("libs.tech", "combined")
    except kit.KitError as error:
        raise CornerError(str(error)) from None
    res, cap = RESCAP[corner.res], RESCAP[corner.cap]
    rescap = f"res_{res}__cap_{cap}"
    files = [
        f"continuous/parameters_fet_{corner.process}.spice",
        f"continuous/parameters_res_{corner.res}.spice",
        f"continuous/parameters_cap_{corner.cap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{corner.process}.spice",
        f"corners/{corner.process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in files:
        if not (base / name).is_file():
            raise CornerError(f"{base / name}: missing model file")
        lines.append(f".include {base / name}")
    lines.append(f".option seed=1 {options}".rstrip())
    lines.append(f".temp {corner.temp:g}")
    lines.append(f".param vdd={corner.vdd:g}")
    for key, value in sorted(corner.params.items()):
        lines.append(f".param {key}={value:g}")
    return "\n".join(lines) + "\n"
