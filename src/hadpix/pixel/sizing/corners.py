"""The specification's corners and the model header that ngspice needs for each."""

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[4]
LIMITS = ROOT / "signoff" / "pixel.limits.toml"


class SizingError(RuntimeError):
    """A sizing step that could not run or could not meet its budget."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"


def load_corners(path: Path = LIMITS) -> list[Corner]:
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read the corners in {path}: {error}") from error
    corners = [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]), c.get("res", "nom"), c.get("cap", "nom"))
               for c in data.get("corner", [])]
    if not corners:
        raise SizingError(f"{path} lists no corner")
    return corners


def pdk_root() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    if not (root / "sky130.lib.spice").is_file():
        raise SizingError(f"the kit's combined models are not under {root}")
    return root


def header(corner: Corner, mismatch: bool = False) -> str:
    """The model files of the kit's combined library for one corner, as its .lib sections order them."""
    root = pdk_root()
    process, res, cap = corner.process, corner.res, corner.cap
    lines = [f"* models at {corner.name}: {process}, res {res}, cap {cap}, {corner.temp} C",
             f".param MC_MM_SWITCH={1 if mismatch else 0}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in (f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
                 f"continuous/parameters_cap_{cap}.spice", "continuous/models_global.spice",
                 "continuous/models_fet.spice", "continuous/models_diodes.spice",
                 "continuous/models_capacitors.spice"):
        lines.append(f".include {root / name}")
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", ".option gmin=1e-15"]
    return "\n".join(lines) + "\n"
