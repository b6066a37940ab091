# Relaxation oscillator mismatch budget by device group

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import mismatch_groups
from mismatch_groups import NO_MISMATCH

SCHEMATIC = ROOT / "cells" / "relax_osc.spice"
OUT = ROOT / "build" / "relax_study"

GROUPS = {
    "mirror copies": r"X(N0|NR|NS)[AB]",
    "comparators": r"X(N[12][AB]|NT[0AB]|PL[AB]|NB[AB]|PB[012]|NL)",
    "resistor": r"XR\d",
    "latch and switches": r"X(NC[AB]|PR[AB]|PD[AB]|[PN]QB?\d|[PN]G[AB]\d|[PN]H[AB]|[PN]O\d)",
    "capacitors": r"X(C[AB]|K[ABR])",
}


def variant(keep):
    return mismatch_groups.variant(SCHEMATIC, GROUPS, keep)


def spread(folder, samples):
    return mismatch_groups.spread(folder, "relax", samples)


def main(samples=40, jobs=2):
    mismatch_groups.run_groups(SCHEMATIC, GROUPS, "benches/relax_design.toml", "relax", OUT, samples, jobs)


if __name__ == "__main__":
    main(*(int(value) for value in sys.argv[1:]))
