# Unit cell layout: source segments in series under the cascode and switch pair

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from laygo2.object.database import Design

import dac_cascsw
import dac_seg
from elkar.tech import sky130
from elkar.tech.sky130 import cells

GDS = ROOT / "build" / "gds" / "dac_unit.gds"
LIBRARY = "elkar_dac"

# met2 tracks of the vertical wiring, in nm from the left edge
SRC_TRACK_NM = 690
VSS_TRACK_NM = 1150
VBN_TRACK_NM = 1610
CHAIN_TRACK_NM = 2530


def place_segments(design, grid, segment, count):
    """Segment instances stacked from the bottom, XSEG1 at the VSS end."""
    placed = []
    row = 0
    for index in range(count):
        instance = segment.generate(name=f"XSEG{index + 1}")
        design.place(instance, grid, [0, row])
        row += instance.height // grid.height
        placed.append(instance)
    return placed, row


def strap_via(design, routing, x, pin):
    """Via1 onto a strap that sits on a met1 track."""
    m, n = cells.track(routing, x, cells.center_of(pin)[1])
    design.via(grid=routing, mn=[m, n])
    return [m, n]


def vertical(design, routing, x, y0, y1):
    """A met2 wire of the routing grid's width on the track at x, from y0 to y1."""
    half = int(routing.vwidth[0]) // 2
    return cells.wire(design, "met2", (x - half, min(y0, y1), x + half, max(y0, y1)))


def build(sizing=None):
    sizing = sizing or dac_seg.read_sizing()
    grid = sky130.placement_grid()
    routing = sky130.routing_grid("routing_12")
    segment_design = dac_seg.build(sizing)
    switch_design = dac_cascsw.build(sizing)
    segment = cells.cell_template(segment_design, LIBRARY)
    switch = cells.cell_template(switch_design, LIBRARY)
    design = Design(name="dac_unit", libname=LIBRARY)

    # stack the segments from VSS up, the cascode and switches on top
    segments, row = place_segments(design, grid, segment, sizing["source"]["segments"])
    cascsw = switch.generate(name="XCASCSW")
    design.place(cascsw, grid, [0, row])

    # chain each drain to the next source, and the last drain to SRC
    for lower, upper in zip(segments, segments[1:]):
        drain = strap_via(design, routing, CHAIN_TRACK_NM, lower.pins["D"])
        source = strap_via(design, routing, CHAIN_TRACK_NM, upper.pins["S"])
        design.route(grid=routing, mn=[drain, source])
    drain = strap_via(design, routing, SRC_TRACK_NM, segments[-1].pins["D"])
    source = strap_via(design, routing, SRC_TRACK_NM, cascsw.pins["SRC"])
    design.route(grid=routing, mn=[drain, source])

    # tie every segment gate to VBN
    gates = [strap_via(design, routing, VBN_TRACK_NM, instance.pins["G"]) for instance in segments]
    vbn = design.route(grid=routing, mn=[gates[0], gates[-1]])

    # tie every tap rail and the bottom source to VSS
    rails = [instance.pins["VSS"] for instance in segments] + [cascsw.pins["VSS"]]
    for rail in rails:
        cells.via(design, VSS_TRACK_NM, cells.center_of(rail)[1])
    strap_via(design, routing, VSS_TRACK_NM, segments[0].pins["S"])
    vertical(design, routing, VSS_TRACK_NM, cells.center_of(rails[0])[1], cells.center_of(rails[-1])[1])

    # label the ports
    for net in ("OUTP", "OUTN", "SWP", "SWN", "VCAS"):
        cells.label(design, net, cells.box_of(cascsw.pins[net]))
    cells.label(design, "VBN", cells.box_of(vbn), layer="met2")
    cells.label(design, "VSS", cells.box_of(segments[0].pins["VSS"]))
    return design, [segment_design, switch_design]


def main():
    design, parts = build()
    cells.write_cell(GDS, design, *parts)


if __name__ == "__main__":
    main()
