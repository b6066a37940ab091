# Source segment layout

import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from laygo2.object.database import Design

from elkar.tech import sky130
from elkar.tech.sky130 import cells

SIZING = ROOT / "cells" / "sizing.toml"
GDS = ROOT / "build" / "gds" / "dac_seg.gds"
LIBRARY = "elkar_dac"
TAP_HEIGHT_UM = 0.68


def read_sizing():
    return tomllib.loads(SIZING.read_text())


def source_device(size, name="M1"):
    return sky130.nmos_lvt.generate(name=name, params={
        "finger_width_um": size["width_um"],
        "length_um": size["length_um"],
        "fingers": size["fingers"],
        "stack": 1,
        "dummies": 0,
    })


def substrate_tap(width_nm, name="TAP1"):
    return sky130.ptap.generate(name=name, params={"width_um": width_nm / 1000, "height_um": TAP_HEIGHT_UM})


def build(sizing=None):
    sizing = sizing or read_sizing()
    grid = sky130.placement_grid()
    design = Design(name="dac_seg", libname=LIBRARY)

    # place the device on its substrate tap strip
    device = source_device(sizing["source"])
    tap = substrate_tap(device.width)
    design.place(tap, grid, [0, 0])
    design.place(device, grid, [0, tap.height // grid.height])

    # label the straps and the tap rail
    for net in ("D", "G", "S"):
        cells.label(design, net, cells.box_of(device.pins[net]))
    cells.label(design, "VSS", cells.box_of(tap.pins["TAP"]))
    return design


def main():
    cells.write_cell(GDS, build())


if __name__ == "__main__":
    main()
