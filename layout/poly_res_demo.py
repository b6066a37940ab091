# xhigh_po resistor demonstration cell

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from laygo2.object.database import Design

from elkar.primitives import guard_ring
from elkar.primitives.guard_ring import RING_SPACE_NM
from elkar.tech import sky130
from elkar.tech.sky130 import cells, templates
from elkar.tech.sky130.rules import nm

GDS = ROOT / "build" / "gds" / "poly_res_demo.gds"
LIBRARY = "elkar_ring"
RESISTOR = {"length_um": 10.0, "segments": 4, "parallel": 1}

# The ring's p+ implant reaches in to the box it is given, so the box keeps
# psd.2 from the resistor's own p+ implant as well as poly.9 from its tap.
RING_MARGIN_NM = max(nm(sky130.rules.RPM_4_PSDM_ENCLOSURE_UM) + nm(sky130.rules.NSD_2_SPACE_UM),
                     nm(sky130.rules.POLY_9_RESISTOR_SPACE_UM) - RING_SPACE_NM)


def build(params=RESISTOR, name="poly_res_demo"):
    grid = sky130.placement_grid()
    design = Design(name=name, libname=LIBRARY)

    # place the resistor
    resistor = sky130.poly_res.generate(name="XRES", params=params)
    design.place(resistor, grid, [0, 0])

    # tap the substrate with a p+ ring around it
    x, y = (int(value) for value in resistor.xy)
    poly = templates.poly_res_layout(params)["poly"]
    outline = cells.box_of(resistor)
    box = (min(outline[0], x + poly[0] - RING_MARGIN_NM), min(outline[1], y + poly[1] - RING_MARGIN_NM),
           max(outline[2], x + poly[2] + RING_MARGIN_NM), max(outline[3], y + poly[3] + RING_MARGIN_NM))
    ring = guard_ring(design, box, "p")

    # label the ports
    cells.label(design, "A", cells.box_of(resistor.pins["A"]))
    cells.label(design, "B", cells.box_of(resistor.pins["B"]))
    cells.label(design, "VSS", cells.box_of(ring.pins["TAP"]))
    return design


def main():
    cells.write_cell(GDS, build())


if __name__ == "__main__":
    main()
