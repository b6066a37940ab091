# Ring oscillator mismatch budget by device group

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import mismatch_groups
from mismatch_groups import NO_MISMATCH

SCHEMATIC = ROOT / "cells" / "ring_osc.spice"
OUT = ROOT / "build" / "ring_study"

GROUPS = {
    "bias diodes": r"X(N0|N1|P0)",
    "starvers": r"X(NS|PS)\d",
    "starved inverters": r"X(NI|PI)\d",
    "restoring gates": r"X(NR|PR|NG|PG)\d",
    "buffer and enable inverter": r"X(NB|PB|NA|PA)\d",
    "capacitors": r"XC\d",
}


def variant(keep):
    return mismatch_groups.variant(SCHEMATIC, GROUPS, keep)


def spread(folder, samples):
    return mismatch_groups.spread(folder, "ring", samples)


def main(samples=40, jobs=4):
    mismatch_groups.run_groups(SCHEMATIC, GROUPS, "benches/ring_design.toml", "ring", OUT, samples, jobs)


if __name__ == "__main__":
    main(*(int(value) for value in sys.argv[1:]))
