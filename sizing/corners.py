# -----------------------------------------------------------------------------
# corners.py      corners of the specification as ngspice headers
# -----------------------------------------------------------------------------

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from sizing.errors import SizingError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "integrator.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


def load_corners(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"limits file {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"limits file {path} is garbled: {error}") from error
    corners = []
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry["res"], entry["cap"])
        except (KeyError, TypeError, ValueError) as error:
            raise SizingError(f"corner {entry.get('name', '?')} of {path} is incomplete: {error}") from error
        if corner.process not in PROCESSES or corner.res not in PASSIVES or corner.cap not in PASSIVES:
            raise SizingError(f"corner {corner.name} of {path} names an unknown process or passive corner")
        corners.append(corner)
    if not corners:
        raise SizingError(f"limits file {path} has no corner")
    return {corner.name: corner for corner in corners}


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set, so the kit models cannot be found")
    models = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (models / "models" / "cornerMOSlv.lib").is_file():
        raise SizingError(f"the kit models are missing under {models}")
    return models


def header(corner, models=None):
    """Model sections, temperature and supply of one corner, as signoff writes them."""
    models = Path(models or kit_models()) / "models"
    process = corner.process if corner.process in ("tt", "ss", "ff") else "tt"
    return "\n".join([
        f"* corner {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, "
        f"res {corner.res}, cap {corner.cap}",
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {models}/cornerMOShv.lib mos_{corner.process}",
        f".lib {models}/cornerRES.lib res_{corner.res}",
        f".lib {models}/cornerCAP.lib cap_{corner.cap}",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib dio_{process}",
        ".option seed=1",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        "",
    ])


def spiceinit(models=None):
    """The kit's OSDI models, one thread per run."""
    osdi = Path(models or kit_models()) / "osdi"
    return "\n".join([f"osdi '{osdi}/psp103.osdi'", f"osdi '{osdi}/r3_cmc.osdi'", "set num_threads=1", ""])
