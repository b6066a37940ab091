# MiM capacitor demonstration cell

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from laygo2.object.database import Design

from elkar.tech import sky130
from elkar.tech.sky130 import cells

GDS = ROOT / "build" / "gds" / "mim_cap_demo.gds"
LIBRARY = "elkar_ring"

# About the capacitor of one ring stage
CAPACITOR = {"width_um": 5.0, "length_um": 5.0}


def build(params=CAPACITOR, name="mim_cap_demo"):
    grid = sky130.placement_grid()
    design = Design(name=name, libname=LIBRARY)

    # place the capacitor
    capacitor = sky130.mim_cap.generate(name="XCAP", params=params)
    design.place(capacitor, grid, [0, 0])

    # label the ports
    cells.label(design, "TOP", cells.box_of(capacitor.pins["TOP"]), layer="met4")
    cells.label(design, "BOT", cells.box_of(capacitor.pins["BOT"]), layer="met3")
    return design


def main():
    cells.write_cell(GDS, build())


if __name__ == "__main__":
    main()
