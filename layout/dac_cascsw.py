# Cascode and switch pair layout

import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from laygo2.object.database import Design

from elkar.primitives import switch_pair
from elkar.tech import sky130
from elkar.tech.sky130 import cells

SIZING = ROOT / "cells" / "sizing.toml"
GDS = ROOT / "build" / "gds" / "dac_cascsw.gds"
LIBRARY = "elkar_dac"
TAP_HEIGHT_UM = 0.68
SWITCH_DUMMIES = 1
VCAS_PAD_WIDTH_NM = 460
VCAS_LINK_LENGTH_NM = 300
COM_TRACK_NM = 690


def read_sizing():
    return tomllib.loads(SIZING.read_text())


def cascode_device(size, name="MCAS"):
    return sky130.nmos_lvt.generate(name=name, params={
        "finger_width_um": size["width_um"],
        "length_um": size["length_um"],
        "fingers": size["fingers"],
    })


def substrate_tap(width_nm, name="TAP1"):
    return sky130.ptap.generate(name=name, params={"width_um": width_nm / 1000, "height_um": TAP_HEIGHT_UM})


def vcas_pad(design, cascode):
    """Port pad for VCAS beside the cascode gate strap."""
    x0, y0, x1, y1 = cells.box_of(cascode.pins["G"])
    pad = (x1 + VCAS_LINK_LENGTH_NM, y0, x1 + VCAS_LINK_LENGTH_NM + VCAS_PAD_WIDTH_NM, y1)
    cells.wire(design, "met1", pad)
    return pad


def build(sizing=None):
    sizing = sizing or read_sizing()
    grid = sky130.placement_grid()
    design = Design(name="dac_cascsw", libname=LIBRARY)

    # stack the tap strip, the cascode, a second tap strip and the switch pair
    cascode = cascode_device(sizing["cascode"])
    cascode_width = cascode.width + VCAS_LINK_LENGTH_NM + VCAS_PAD_WIDTH_NM + 2 * grid.width
    switches = switch_pair(None, grid, [0, 0], sizing["switch"]["width_um"], sizing["switch"]["length_um"],
                           fingers=sizing["switch"]["fingers"], dummies=SWITCH_DUMMIES, name="XSW")
    width = max(switches.width, sky130.rules.snap_up(cascode_width, grid.width))
    tap = substrate_tap(width)
    design.place(tap, grid, [0, 0])
    design.place(cascode, grid, [0, tap.height // grid.height])

    # tap the switch row too, because a wide cascode puts the switches past the latch-up distance of the first strip
    middle_tap = substrate_tap(width, name="TAP2")
    design.place(middle_tap, grid, [0, (tap.height + cascode.height) // grid.height])
    switch_row = (tap.height + cascode.height + middle_tap.height) // grid.height
    switches = switch_pair(design, grid, [0, switch_row], sizing["switch"]["width_um"], sizing["switch"]["length_um"],
                           fingers=sizing["switch"]["fingers"], dummies=SWITCH_DUMMIES, name="XSW")

    # take COM down to the cascode drain on met2
    routing = sky130.routing_grid("routing_12")
    drain_y = cells.center_of(cascode.pins["D"])[1]
    source_y = cells.center_of(switches.pins["COM"])[1]
    bottom = cells.track(routing, COM_TRACK_NM, drain_y)
    top = cells.track(routing, COM_TRACK_NM, source_y)
    design.route(grid=routing, mn=[bottom, top], via_tag=[True, True])

    # place the VCAS pad beside the cascode gate strap
    pad = vcas_pad(design, cascode)

    # link the VCAS pad to the cascode gate strap with one wire
    gate = cells.box_of(cascode.pins["G"])
    cells.wire(design, "met1", (gate[2], gate[1], pad[0], gate[3]), name="vcas_link")

    # label the ports
    cells.label(design, "VCAS", pad)
    cells.label(design, "SRC", cells.box_of(cascode.pins["S"]))
    for net in ("OUTP", "OUTN", "SWP", "SWN"):
        cells.label(design, net, cells.box_of(switches.pins[net]))
    cells.label(design, "VSS", cells.box_of(tap.pins["TAP"]))
    return design


def main():
    cells.write_cell(GDS, build())


if __name__ == "__main__":
    main()
