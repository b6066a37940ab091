# Cascode gate diode layout

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from laygo2.object.database import Design

import dac_seg
from elkar.primitives import guard_ring
from elkar.tech import sky130
from elkar.tech.sky130 import cells
from elkar.tech.sky130.rules import nm

GDS = ROOT / "build" / "gds" / "dac_vcas.gds"
LIBRARY = "elkar_dac"
DIODE_TRACK_NM = 230
STRAP_OVERLAP_NM = 280


def build(sizing=None):
    sizing = sizing or dac_seg.read_sizing()
    grid = sky130.placement_grid()
    design = Design(name="dac_vcas", libname=LIBRARY)

    # place the diode inside a p+ ring
    size = sizing["cascode_bias"]
    diode = sky130.nmos_lvt.generate(name="XDIODE", params={
        "finger_width_um": size["width_um"], "length_um": size["length_um"], "fingers": 1})
    design.place(diode, grid, [0, 0])
    ring = guard_ring(design, cells.box_of(diode), "p")

    # close the gate onto the drain
    half = nm(sky130.rules.M2_1_WIDTH_UM) // 2
    ys = [cells.center_of(diode.pins[pin])[1] for pin in ("D", "G")]
    x = cells.box_of(diode)[2] - DIODE_TRACK_NM
    cells.wire(design, "met2", (x - half, ys[0], x + half, ys[1]))
    for y in ys:
        cells.via(design, x, y)

    # tie the source to the ring
    x0, y0, x1, y1 = cells.box_of(diode.pins["S"])
    rail = cells.box_of(ring.pins["TAP_LEFT"])
    cells.wire(design, "met1", (rail[0], y0, x0 + STRAP_OVERLAP_NM, y1))

    # label the ports
    cells.label(design, "VCAS", cells.box_of(diode.pins["D"]))
    cells.label(design, "VSS", cells.box_of(ring.pins["TAP"]))
    return design


def main():
    cells.write_cell(GDS, build())


if __name__ == "__main__":
    main()
