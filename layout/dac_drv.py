# Switch driver layout: input inverter and two skewed output inverters in one column

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from laygo2.object.database import Design

from elkar.tech import sky130
from elkar.tech.sky130 import cells
from elkar.tech.sky130.rules import nm

GDS = ROOT / "build" / "gds" / "dac_drv.gds"
LIBRARY = "elkar_dac"
TAP_HEIGHT_UM = 0.68

# The output stages pull up hard and down weakly, so the rising gate of a
# pair is high before the falling one lets go (make-before-break).
STAGES = {
    "input": {"n": (0.42, 0.35), "p": (0.84, 0.35), "gate": "D", "drain": "DN"},
    "swp": {"n": (0.42, 2.0), "p": (2.0, 0.35), "gate": "DN", "drain": "SWP"},
    "swn": {"n": (0.42, 2.0), "p": (2.0, 0.35), "gate": "D", "drain": "SWN"},
}

# Devices from the bottom, each with its column side: narrow ones sit left or right
NMOS_ORDER = (("input", "left"), ("swp", "left"), ("swn", "left"))
PMOS_ORDER = (("input", "left"), ("swp", "left"), ("swn", "right"))

# met2 tracks, counted from the left edge; the cell is seven tracks wide
TRACK = {"DN": 0, "D": 1, "SWP": 2, "D_RIGHT": 4, "SWN": 5, "RAIL": 6}
MET2_PITCH_NM = nm(sky130.rules.MET2_PITCH_UM)
CELL_TRACKS = 7


def device(polarity, stage, name):
    width_um, length_um = STAGES[stage][polarity]
    rail = "VSS" if polarity == "n" else "VDD"
    template = sky130.nmos_lvt if polarity == "n" else sky130.pmos_lvt
    return template.generate(name=name, params={
        "finger_width_um": width_um, "length_um": length_um, "source": rail,
        "nets": [rail, STAGES[stage]["drain"]], "gates": [STAGES[stage]["gate"]]})


def track_x(name):
    return MET2_PITCH_NM // 2 + TRACK[name] * MET2_PITCH_NM


def met2(design, x, y0, y1):
    half = nm(sky130.rules.M2_1_WIDTH_UM) // 2
    return cells.wire(design, "met2", (x - half, min(y0, y1), x + half, max(y0, y1)))


def build():
    grid = sky130.placement_grid()
    design = Design(name="dac_drv", libname=LIBRARY)
    width = CELL_TRACKS * MET2_PITCH_NM

    # stack the p+ tap, the NMOS devices, the n+ tap and the PMOS devices
    placed = {}
    row = 0
    ptap = sky130.ptap.generate(name="XPTAP", params={"width_um": width / 1000, "height_um": TAP_HEIGHT_UM})
    design.place(ptap, grid, [0, row])
    row += ptap.height // grid.height
    for stage, side in NMOS_ORDER:
        instance = device("n", stage, f"XN{stage.upper()}")
        column = 0 if side == "left" else (width - instance.width) // grid.width
        design.place(instance, grid, [column, row])
        placed[("n", stage)] = instance
        row += instance.height // grid.height
    ntap = sky130.ntap.generate(name="XNTAP", params={"width_um": width / 1000, "height_um": TAP_HEIGHT_UM})
    design.place(ntap, grid, [0, row])
    well_bottom = cells.box_of(ntap)[1]
    row += ntap.height // grid.height
    for stage, side in PMOS_ORDER:
        instance = device("p", stage, f"XP{stage.upper()}")
        column = 0 if side == "left" else (width - instance.width) // grid.width
        design.place(instance, grid, [column, row])
        placed[("p", stage)] = instance
        row += instance.height // grid.height
    top = row * grid.height

    # cover the n+ tap and the PMOS devices with one well, so that narrow devices leave no notch
    reach = nm(sky130.rules.DIFFTAP_8_PDIFF_NWELL_ENCLOSURE_UM)
    cells.wire(design, "nwell", (-reach, well_bottom - reach, width + reach, top))

    # run each source strap across the cell and down a rail track to its tap
    half_strap = nm(sky130.rules.M1_1_WIDTH_UM)
    for (polarity, stage), instance in placed.items():
        rail = "VSS" if polarity == "n" else "VDD"
        x0, y0, x1, y1 = cells.box_of(instance.pins[rail])
        cells.wire(design, "met1", (half_strap // 2, y0, width - half_strap // 2, y1))
    for polarity, tap in (("n", ptap), ("p", ntap)):
        rail = "VSS" if polarity == "n" else "VDD"
        ys = [cells.center_of(instance.pins[rail])[1] for (kind, _), instance in placed.items() if kind == polarity]
        ys.append(cells.center_of(tap.pins["TAP"])[1])
        met2(design, track_x("RAIL"), min(ys), max(ys))
        for y in ys:
            cells.via(design, track_x("RAIL"), y)

    # join each net's straps on its met2 track
    nets = {
        "DN": [("n", "input", "DN"), ("n", "swp", "DN"), ("p", "input", "DN"), ("p", "swp", "DN")],
        "D": [("n", "input", "D"), ("n", "swn", "D"), ("p", "input", "D")],
        "D_RIGHT": [("n", "swn", "D"), ("p", "swn", "D")],
        "SWP": [("n", "swp", "SWP"), ("p", "swp", "SWP")],
        "SWN": [("n", "swn", "SWN"), ("p", "swn", "SWN")],
    }
    spans = {}
    for net, straps in nets.items():
        ys = [cells.center_of(placed[(polarity, stage)].pins[pin])[1] for polarity, stage, pin in straps]
        spans[net] = (min(ys), max(ys))
        for y in ys:
            cells.via(design, track_x(net), y)

    # take D down to the bottom edge and the switch gates up to the top edge
    spans["D"] = (0, spans["D"][1])
    spans["SWP"] = (spans["SWP"][0], top)
    spans["SWN"] = (spans["SWN"][0], top)
    wires = {net: met2(design, track_x(net), *span) for net, span in spans.items()}

    # label the ports
    for net in ("D", "SWP", "SWN"):
        cells.label(design, net, cells.box_of(wires[net]), layer="met2")
    cells.label(design, "VSS", cells.box_of(ptap.pins["TAP"]))
    cells.label(design, "VDD", cells.box_of(ntap.pins["TAP"]))
    return design


def main():
    cells.write_cell(GDS, build())


if __name__ == "__main__":
    main()
