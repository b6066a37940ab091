# DAC unit array layout: every source segment in one common-centroid map

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from laygo2.object.database import Design

import dac8_floorplan
import dac_seg
from elkar.primitives import guard_ring, ring_margin_nm, unit_array
from elkar.primitives.unit_array import map_report, row_by_row_map
from elkar.primitives.guard_ring import RING_SPACE_NM, RING_WIDTH_NM
from elkar.tech import sky130
from elkar.tech.sky130 import cells

GDS = ROOT / "build" / "gds" / "dac_array.gds"
LIBRARY = "elkar_dac"
ELEMENTS = ["1", "2", "3", "4", "5", "6", "7", "8", "R"]
PORT_DROP_NM = 920


def top_nets():
    return [f"TOP{name}" for name in ELEMENTS[:-1]] + ["TOPREF"]


def build(sizing=None):
    sizing = sizing or dac_seg.read_sizing()
    grid = sky130.placement_grid()
    segment_design = dac_seg.build(sizing)
    segment = cells.cell_template(segment_design, LIBRARY)
    design = Design(name="dac_array", libname=LIBRARY)

    # place the array with its dummy ring, ports below the guard ring
    exit_y = -ring_margin_nm("p") - PORT_DROP_NM
    array = unit_array(design, segment, grid, len(ELEMENTS), sizing["source"]["segments"], ELEMENTS, top_nets(),
                       exit_y, order=list(range(len(ELEMENTS) - 1)),
                       port_windows=dac8_floorplan.array_port_windows())

    # close a p+ guard ring around it and tie the source rail of every column to it
    ring = guard_ring(design, array.box, "p")
    rail_offset = RING_SPACE_NM + RING_WIDTH_NM // 2
    bottom, top = array.box[1] - rail_offset, array.box[3] + rail_offset
    half = sky130.routing_grid("routing_12").vwidth[0] // 2
    for x in array.vss_tracks:
        cells.wire(design, "met2", (x - half, bottom, x + half, top))
        cells.via(design, x, bottom)
        cells.via(design, x, top)
    cells.label(design, "VSS", cells.box_of(ring.pins["TAP"]))
    return design, [segment_design]


def main():
    design, parts = build()
    cells.write_cell(GDS, design, *parts)

    # print a plain row-by-row fill of the same grid for comparison
    segments = dac_seg.read_sizing()["source"]["segments"]
    plain = row_by_row_map(len(ELEMENTS), segments, segments)
    for line in map_report("row-by-row map, for comparison", plain, ELEMENTS, list(range(len(ELEMENTS) - 1))):
        print(line)


if __name__ == "__main__":
    main()
