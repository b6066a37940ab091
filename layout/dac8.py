# DAC top cell layout: unit array over the cascode and switch row, drivers, bias and guard ring

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np
from laygo2.object.database import Design

import dac8_floorplan as plan
import dac_array
import dac_bias
import dac_cascsw
import dac_drv
import dac_seg
import dac_vcas
from elkar.primitives import guard_ring
from elkar.primitives.guard_ring import RING_SPACE_NM, RING_WIDTH_NM
from elkar.tech import sky130
from elkar.tech.sky130 import cells
from elkar.tech.sky130.rules import nm

GDS = ROOT / "build" / "gds" / "dac8.gds"
LIBRARY = "elkar_dac"

# vertical gaps between the array, the cascode row and the drivers, in nm
ROW_GAP_NM = 235
DRIVER_GAP_NM = 500

# x of the bias and the diode, and of the met2 wires that reach into them, in nm
BIAS_X_NM = 0
VCAS_X_NM = 55660
BIAS_VCAS_DROP_NM = 23000
BIAS_VDD_DROP_NM = 23460
BIAS_VBN_TAP_NM = 20470
BIAS_VSS_DROP_NM = 10350
VCAS_RAIL_DROP_NM = 56050
VCAS_VSS_DROP_NM = 63250
VSS_SPINE_NM = 28290

# met2 tracks of the switch gates in a cascode cell and in a driver, from their left edge
SWP_TRACK_NM = 1150
SWN_TRACK_NM = 2530

# the outer ring keeps its implant a full psd.2 from the implants of the parts' own rings
RING_CLEARANCE_NM = max(nm(sky130.rules.DIFFTAP_3_SPACE_UM), nm(sky130.rules.NSD_2_SPACE_UM))

MET2_HALF_NM = nm(sky130.rules.M2_1_WIDTH_UM) // 2
MET3_HALF_NM = nm(sky130.rules.M3_1_WIDTH_UM) // 2
PORT_LENGTH_NM = 920


def place(design, template, name, x, y, transform="R0"):
    instance = template.generate(name=name, transform=transform)
    instance.xy = np.array([int(x), int(y)])
    design.append(instance)
    return instance


def met2(design, x, y0, y1, name=None):
    return cells.wire(design, "met2", (x - MET2_HALF_NM, min(y0, y1), x + MET2_HALF_NM, max(y0, y1)), name=name)


def met3(design, y, x0, x1, name=None):
    return cells.wire(design, "met3", (min(x0, x1), y - MET3_HALF_NM, max(x0, x1), y + MET3_HALF_NM), name=name)


def bridge(design, boxes):
    """Join met1 straps that end side by side on one row, and return the whole row."""
    boxes = sorted(boxes)
    for left, right in zip(boxes, boxes[1:]):
        cells.wire(design, "met1", (left[2], left[1], right[0], left[3]))
    return boxes[0][0], boxes[0][1], boxes[-1][2], boxes[-1][3]


def drop(design, x, y_from, y_to):
    """A met2 wire from one met1 strap to another, with a via at each end."""
    met2(design, x, y_from, y_to)
    cells.via(design, x, y_from)
    cells.via(design, x, y_to)


def build():
    sizing = dac_seg.read_sizing()
    design = Design(name="dac8", libname=LIBRARY)

    # build the parts and read their drawn extents
    array_design, array_parts = dac_array.build(sizing)
    parts = {
        "array": array_design,
        "cascsw": dac_cascsw.build(sizing),
        "driver": dac_drv.build(),
        "bias": dac_bias.build(),
        "vcas": dac_vcas.build(sizing),
    }
    extents = {name: cells.extent(part, *(array_parts if name == "array" else [])) for name, part in parts.items()}
    if extents["cascsw"][2] - extents["cascsw"][0] != plan.CELL_PITCH_NM:
        raise ValueError(f"dac_cascsw is {extents['cascsw'][2] - extents['cascsw'][0]} nm wide, "
                         f"the floorplan has {plan.CELL_PITCH_NM} nm")
    templates = {name: cells.cell_template(part, LIBRARY) for name, part in parts.items()}

    # place the array, the cascode and switch row upside down under it, and the drivers under that
    array = place(design, templates["array"], "XARRAY", 0, 0)
    row_top = extents["array"][1] - ROW_GAP_NM
    reference = place(design, templates["cascsw"], "XCSREF", plan.REF_X_NM, row_top, "MX")
    units = [place(design, templates["cascsw"], f"XCS{index + 1}", x, row_top, "MX")
             for index, x in enumerate(plan.UNIT_X_NM)]
    driver_bottom = row_top - extents["cascsw"][3] - DRIVER_GAP_NM - extents["driver"][3]
    drivers = [place(design, templates["driver"], f"XDRV{index + 1}", x, driver_bottom)
               for index, x in enumerate(plan.UNIT_X_NM)]

    # place the bias and the diode at the two ends of the row
    bias = place(design, templates["bias"], "XBIAS", BIAS_X_NM, row_top - extents["bias"][3])
    vcas = place(design, templates["vcas"], "XVCAS", VCAS_X_NM, row_top - extents["vcas"][3])

    # bring every array port down to its cell's source strap
    pairs = [("TOPREF", reference)] + [(f"TOP{index + 1}", unit) for index, unit in enumerate(units)]
    for net, instance in pairs:
        x = cells.center_of(array.pins[net])[0]
        y = cells.center_of(instance.pins["SRC"])[1]
        met2(design, x, cells.box_of(array.pins[net])[1], y)
        cells.via(design, x, y)

    # close the reference on IREF: its outputs, the array's gate rail and the copy in the bias
    iref_x = cells.center_of(array.pins["VBN"])[0]
    outputs = [cells.center_of(reference.pins[pin])[1] for pin in ("OUTP", "OUTN")]
    iref = met2(design, iref_x, cells.box_of(array.pins["VBN"])[1], min(outputs))
    for y in outputs:
        cells.via(design, iref_x, y)
    copy_gate_y = cells.center_of(bias.pins["VBN"])[1]
    met3(design, copy_gate_y, BIAS_VBN_TAP_NM, iref_x)
    cells.via(design, iref_x, copy_gate_y, "met2", "met3")
    cells.via(design, BIAS_VBN_TAP_NM, copy_gate_y, "met1", "met3")

    # join the drivers' tap rails and carry them under the reference and the bias
    rails = {}
    for pin in ("VDD", "VSS"):
        row = bridge(design, [cells.box_of(driver.pins[pin]) for driver in drivers])
        rails[pin] = (BIAS_X_NM, row[1], row[2], row[3])
        cells.wire(design, "met1", rails[pin])
    vdd_y = (rails["VDD"][1] + rails["VDD"][3]) // 2
    vss_y = (rails["VSS"][1] + rails["VSS"][3]) // 2

    # hold the reference's switch on and tie the bias's n-well ring to VDD
    drop(design, plan.REF_X_NM + SWP_TRACK_NM, cells.center_of(reference.pins["SWP"])[1], vdd_y)
    drop(design, plan.REF_X_NM + SWN_TRACK_NM, cells.center_of(reference.pins["SWN"])[1], vss_y)
    ring_bottom = cells.box_of(bias.pins["VDD"])
    drop(design, BIAS_VDD_DROP_NM, (ring_bottom[1] + ring_bottom[3]) // 2, vdd_y)

    # feed the cascode gates: bias, the reference, the one link, then the rail to the diode at its far end
    rail_y = cells.center_of(units[0].pins["VCAS"])[1]
    bias_vcas_y = cells.center_of(bias.pins["VCAS"])[1]
    met2(design, BIAS_VCAS_DROP_NM, bias_vcas_y, rail_y)
    cells.via(design, BIAS_VCAS_DROP_NM, bias_vcas_y)
    cells.via(design, BIAS_VCAS_DROP_NM, rail_y, "met2", "met3")
    pads = [cells.center_of(instance.pins["VCAS"])[0] for instance in [reference] + units]
    for x in pads:
        cells.via(design, x, rail_y, "met1", "met3")
    met3(design, rail_y, BIAS_VCAS_DROP_NM, pads[0])
    met3(design, rail_y, pads[0], pads[1], name="vcas_link")
    met3(design, rail_y, pads[1], VCAS_RAIL_DROP_NM)
    diode_y = cells.center_of(vcas.pins["VCAS"])[1]
    cells.via(design, VCAS_RAIL_DROP_NM, rail_y, "met2", "met3")
    met2(design, VCAS_RAIL_DROP_NM, rail_y, diode_y)
    cells.via(design, VCAS_RAIL_DROP_NM, diode_y)

    # join the unit outputs into the OUTP and OUTN rails
    outputs = {pin: bridge(design, [cells.box_of(unit.pins[pin]) for unit in units]) for pin in ("OUTP", "OUTN")}

    # run the switch gates up from each driver
    for driver, unit in zip(drivers, units):
        x0 = int(driver.xy[0])
        for pin, track in (("SWP", SWP_TRACK_NM), ("SWN", SWN_TRACK_NM)):
            y = cells.center_of(unit.pins[pin])[1]
            met2(design, x0 + track, cells.box_of(driver.pins[pin])[3], y)
            cells.via(design, x0 + track, y)

    # close a p+ ring around the whole
    content = cells.extent(design, *parts.values(), *array_parts)
    box = (content[0] - RING_CLEARANCE_NM, content[1] - RING_CLEARANCE_NM,
           content[2] + RING_CLEARANCE_NM, content[3] + RING_CLEARANCE_NM)
    ring = guard_ring(design, box, "p")
    ring_y = box[1] - RING_SPACE_NM - RING_WIDTH_NM // 2

    # tie the array ring, the cascode row's taps, the drivers' taps, the bias and the diode to the outer ring
    array_ring_y = cells.center_of(array.pins["VSS"])[1]
    tap_rows = bridge(design, [cells.box_of(instance.pins["VSS"]) for instance in [reference] + units])
    spine = [array_ring_y, (tap_rows[1] + tap_rows[3]) // 2, vss_y, ring_y]
    met2(design, VSS_SPINE_NM, max(spine), min(spine))
    for y in spine:
        cells.via(design, VSS_SPINE_NM, y)
    for x, pin, instance in ((BIAS_VSS_DROP_NM, "VSS", bias), (VCAS_VSS_DROP_NM, "VSS", vcas)):
        drop(design, x, cells.center_of(instance.pins[pin])[1], ring_y)

    # label the ports
    cells.label(design, "VSS", cells.box_of(ring.pins["TAP"]))
    cells.label(design, "VDD", rails["VDD"])
    cells.label(design, "IREF", cells.box_of(iref), layer="met2")
    for pin, box in outputs.items():
        cells.label(design, pin, box)
    for index, driver in enumerate(drivers):
        x0, y0, x1, _ = cells.box_of(driver.pins["D"])
        cells.label(design, f"D{index}", (x0, y0, x1, y0 + PORT_LENGTH_NM), layer="met2")
    return design, [*parts.values(), *array_parts]


def main():
    design, parts = build()
    cells.write_cell(GDS, design, *parts)


if __name__ == "__main__":
    main()
