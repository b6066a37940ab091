# PDK access

import os
import re
from dataclasses import dataclass
from pathlib import Path

from .errors import KitError

DEVICE = "sky130_fd_pr__nfet_01v8_lvt"
PDEVICE = "sky130_fd_pr__pfet_01v8_lvt"
DEFAULT_KIT = "sky130A"
LIBRARY_PATH = Path("libs.tech") / "combined" / "sky130.lib.spice"
SECTIONS = ("tt", "ss", "ff", "tt_mm", "ss_mm", "ff_mm")

MISMATCH_PARAMETER = "sw_mm_vth0_" + DEVICE
MISMATCH_TERM = re.compile(
    re.escape(MISMATCH_PARAMETER)
    + r"\*mismatch_factor\*MC_MM_SWITCH\*AGAUSS\(0,1\.0,1\)/sqrt\(l\*w\*mult\)"
)


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    library: Path

    @property
    def combined(self):
        return self.library.parent


def find_kit(name=DEFAULT_KIT, pdk_root=None):
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so no PDK can be found")
    root = Path(root)
    if not root.is_dir():
        raise KitError(f"PDK_ROOT {root} is not a folder")

    # list installed kits
    installed = sorted(entry.name for entry in root.iterdir() if (entry / "libs.tech").is_dir())
    if not installed:
        raise KitError(f"no PDK under PDK_ROOT {root}: the folder holds no kit with a libs.tech folder")
    if name not in installed:
        raise KitError(f"kit {name!r} is not installed under PDK_ROOT {root} (installed: {', '.join(installed)})")

    library = root / name / LIBRARY_PATH
    if not library.is_file():
        raise KitError(f"kit {name!r} has no combined ngspice library at {library}")

    # check sections and device name
    text = library.read_text(errors="replace")
    missing = [section for section in SECTIONS if not re.search(rf"^\.lib\s+{section}\s*$", text, re.M)]
    if missing:
        raise KitError(f"library {library} lacks the sections {', '.join(missing)}")
    models = library.parent / "continuous" / "models_fet.spice"
    if not models.is_file():
        raise KitError(f"kit {name!r} has no FET model file at {models}")
    if not re.search(rf"^\.subckt\s+{DEVICE}\s", models.read_text(errors="replace"), re.M):
        raise KitError(f"{models} defines no subcircuit {DEVICE}")

    return Kit(name=name, root=root, library=library)


def model_card_avt(kit):
    """Threshold-mismatch coefficient of the LVT NMOS in V um, read from the kit's model files."""
    models = kit.combined / "continuous" / "models_fet.spice"
    globals_file = kit.combined / "continuous" / "models_global.spice"
    if not globals_file.is_file():
        raise KitError(f"kit {kit.name!r} has no global model file at {globals_file}")

    # The subcircuit adds delvto = coefficient * AGAUSS / sqrt(l w mult), and the
    # kit sets scale=1u, so the coefficient is A_VT in V um for one device.
    if not MISMATCH_TERM.search(models.read_text(errors="replace")):
        raise KitError(f"the delvto mismatch term of {DEVICE} in {models} has an unexpected form")
    global_text = globals_file.read_text(errors="replace")
    if not re.search(r"^\.options?\s+scale\s*=\s*1(\.0)?u\b", global_text, re.M | re.I):
        raise KitError(f"{globals_file} does not set scale=1u, so W and L are not in um")
    match = re.search(rf"^\+\s*{MISMATCH_PARAMETER}\s*=\s*([-+0-9.eE]+)", global_text, re.M)
    if not match:
        raise KitError(f"{globals_file} does not set {MISMATCH_PARAMETER}")
    return float(match.group(1))
