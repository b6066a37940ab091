# Cascode bias layout: a copy of the reference current mirrored into the VCAS branch

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from laygo2.object.database import Design

from elkar.primitives import current_mirror, guard_ring, ring_margin_nm
from elkar.tech import sky130
from elkar.tech.sky130 import cells
from elkar.tech.sky130.rules import nm, snap_up

GDS = ROOT / "build" / "gds" / "dac_bias.gds"
LIBRARY = "elkar_dac"

# The copy keeps the source stack's W/L of 8/39 at a quarter of its gate area.
COPY = {"finger_width_um": 4.0, "length_um": 6.5, "stack": 3}
MIRROR = {"finger_width_um": 1.0, "length_um": 2.0, "units": 2}

# clearance between the p+ ring's implant and the n-well of the PMOS ring
WELL_GAP_NM = nm(0.68)
PB_TRACK_NM = 690
STRAP_OVERLAP_NM = 280


def build():
    grid = sky130.placement_grid()
    design = Design(name="dac_bias", libname=LIBRARY)

    # place the copy of the reference current inside a p+ ring
    copy = sky130.nmos_lvt.generate(name="XCOPY", params=COPY | {"fingers": 1})
    design.place(copy, grid, [0, 0])
    copy_ring = guard_ring(design, cells.box_of(copy), "p", name="XRING_N")

    # place the PMOS mirror above it, inside an n-well ring
    implant = nm(sky130.rules.NSD_5B_TAP_ENCLOSURE_UM)
    floor = cells.box_of(copy)[3] + ring_margin_nm("p") + implant + WELL_GAP_NM + ring_margin_nm("n")
    row = snap_up(floor, grid.height) // grid.height
    mirror = current_mirror(design, grid, [0, row], "p", MIRROR["finger_width_um"], MIRROR["length_um"],
                            reference_units=MIRROR["units"], output_units=MIRROR["units"], reference_net="PB",
                            output_net="VCAS", gate_net="PBG", source_net="VDD", name="XMIRROR")
    mirror_ring = guard_ring(design, cells.box_of(mirror), "n", name="XRING_P")

    # join the copy's drain to the mirror's reference drain and gate
    half = nm(sky130.rules.M2_1_WIDTH_UM) // 2
    straps = [copy.pins["D"], mirror.pins["PB"], mirror.pins["PBG"]]
    ys = [cells.center_of(strap)[1] for strap in straps]
    cells.wire(design, "met2", (PB_TRACK_NM - half, min(ys), PB_TRACK_NM + half, max(ys)))
    for y in ys:
        cells.via(design, PB_TRACK_NM, y)

    # tie the sources to the rings
    for instance, ring in ((copy, copy_ring), (mirror, mirror_ring)):
        source = "S" if instance is copy else "VDD"
        x0, y0, x1, y1 = cells.box_of(instance.pins[source])
        rail = cells.box_of(ring.pins["TAP_LEFT"])
        cells.wire(design, "met1", (rail[0], y0, x0 + STRAP_OVERLAP_NM, y1))

    # label the ports
    cells.label(design, "VSS", cells.box_of(copy_ring.pins["TAP"]))
    cells.label(design, "VDD", cells.box_of(mirror_ring.pins["TAP"]))
    cells.label(design, "VBN", cells.box_of(copy.pins["G"]))
    cells.label(design, "VCAS", cells.box_of(mirror.pins["VCAS"]))
    return design


def main():
    cells.write_cell(GDS, build())


if __name__ == "__main__":
    main()
