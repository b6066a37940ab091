# Converter loop on the extracted element currents

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from elkar.dem import loop
from elkar.views.veriloga import ModelError, run_side

ELEMENTS = 8
CURRENTS_FILE = "element_currents.txt"


def report(text):
    print(f"loop: {text}", flush=True)


def element_currents(levels):
    """Each element's current in A, from the OUTP levels of codes 0 to 8 in uA."""
    missing = [f"level{code}_ua" for code in range(ELEMENTS + 1) if f"level{code}_ua" not in levels]
    if missing:
        raise ModelError(f"the static run gave no {', '.join(missing)}")
    values = [levels[f"level{code}_ua"] for code in range(ELEMENTS + 1)]
    return [(values[code] - values[code - 1]) * 1e-6 for code in range(1, ELEMENTS + 1)]


def write_currents(path, currents):
    path.write_text("".join(f"element{k}_ua = {current * 1e6:.9f}\n" for k, current in enumerate(currents, start=1)))


def main():
    try:
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
        if missing:
            raise ModelError(f"{', '.join(missing)} not set; signoff runs this as a command bench")
        folder = Path(os.environ["SIGNOFF_DIR"])

        # measure the elements at the static bench's operating points
        report("static operating points of the extracted block")
        levels = run_side("static", folder / "static", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        path = folder / CURRENTS_FILE
        currents = element_currents(levels)
        write_currents(path, currents)
        report(f"wrote {path}")

        # run every scheme on the currents read back from the file
        figures = loop.run(loop.read_currents(path), progress=report)
    except (ModelError, loop.LoopError) as error:
        print(f"loop: FAIL {error}", file=sys.stderr, flush=True)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
