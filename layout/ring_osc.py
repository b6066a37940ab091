# Current-starved ring oscillator layout

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np
from laygo2.object.database import Design

from elkar.primitives import current_mirror, guard_ring, ring_margin_nm
from elkar.primitives.guard_ring import BAR_SPAN_NM, RAIL_WIDTH_NM, RING_SPACE_NM
from elkar.tech import sky130
from elkar.tech.sky130 import cells, templates
from elkar.tech.sky130.rules import nm, snap_up

GDS = ROOT / "build" / "gds" / "ring_osc.gds"
LIBRARY = "elkar_ring"
rules = sky130.rules

# Mirror rows, each device one unit of two fingers
# The starvers' drains sit in the mirror units nearest the stages, each with a strap over its own unit only
NMOS_MIRROR = {"finger_width_um": 2.0, "length_um": 8.0, "reference": "IREF", "outputs": ["SN1", "SN2", "SN3", "PB"],
               "pattern": "ABCDE", "local": ["SN1", "SN2", "SN3"]}
PMOS_MIRROR = {"finger_width_um": 4.0, "length_um": 4.0, "reference": "PB", "outputs": ["SP1", "SP2", "SP3"],
               "pattern": "ABCD", "local": ["SP1", "SP2", "SP3"]}
CAPACITOR = {"width_um": 5.7, "length_um": 4.8}
RESTORE_LENGTH_UM = 1.0
SP_ROW_GAP_UM = 1.36
TAP_HEIGHT_UM = 0.68

# Logic columns from the left: name, NMOS and PMOS as (instance, W um, L um, column nets, gate nets)
BUFFER = [
    ("B4", ("XNB4", 0.84, 0.35, ["VSS", "CLK"], ["B3"]), ("XPB4", 0.84, 0.35, ["VDD", "CLK", "VDD"], ["B3", "B3"])),
    ("B3", ("XNB3", 0.42, 0.35, ["VSS", "B3"], ["B2"]), ("XPB3", 0.84, 0.35, ["VDD", "B3"], ["B2"])),
    ("B2", ("XNB2", 0.42, 0.35, ["VSS", "B2"], ["B1"]), ("XPB2", 0.84, 0.35, ["VDD", "B2"], ["B1"])),
    ("B1", ("XNB1", 0.42, 0.35, ["VSS", "B1"], ["A1"]), ("XPB1", 0.84, 0.35, ["VDD", "B1"], ["A1"])),
]
STAGE_INPUTS = {1: "A1", 2: "R1", 3: "R2"}
NAND = ("G", ("XNG", 0.84, 1.5, ["X3", "G3", "VSS"], ["C3", "EN"]), ("XPG", 0.42, 1.5, ["VDD", "X3", "VDD"], ["C3", "EN"]))
ENABLE_INVERTER = ("A", ("XNA1", 0.42, 0.35, ["VSS", "A1"], ["X3"]), ("XPA1", 0.84, 0.35, ["VDD", "A1"], ["X3"]))


def stage_columns(stage):
    """The starved inverter of a stage and its restoring inverter, or the enable gate after the last stage."""
    gate, node, source_n, source_p = STAGE_INPUTS[stage], f"C{stage}", f"SN{stage}", f"SP{stage}"
    inverter = (f"I{stage}", (f"XNI{stage}", 0.42, 0.35, [source_n, node], [gate]),
                (f"XPI{stage}", 0.84, 0.35, [source_p, node], [gate]))
    if stage == 3:
        return [inverter, NAND]
    restore = (f"R{stage}", (f"XNR{stage}", 0.42, RESTORE_LENGTH_UM, ["VSS", f"R{stage}"], [node]),
               (f"XPR{stage}", 0.42, RESTORE_LENGTH_UM, ["VDD", f"R{stage}"], [node]))
    return [inverter, restore]


# Each stage and its capacitor take one slice; capm.2b sets the pitch
CAP_PLATE_NM = templates.mim_cap_layout(CAPACITOR)["size"]
SLICE_PITCH_NM = snap_up(CAP_PLATE_NM[0] + nm(rules.CAPM_2B_BOTTOM_PLATE_SPACE_UM), templates.PLACEMENT_X_NM)

# Half sizes of the via_stack template's landings: met1 along a strap, met2 across a vertical, met3 across a row
VIA1_M1_HALF_NM = nm(rules.VIA_1A_SIZE_UM) // 2 + nm(rules.VIA_5A_M1_ENCLOSURE_ONE_SIDE_UM)
VIA2_M2_HALF_NM = nm(rules.VIA2_1A_SIZE_UM) // 2 + nm(rules.VIA2_4_M2_ENCLOSURE_UM)
VIA2_M3_HALF_NM = nm(rules.VIA2_1A_SIZE_UM) // 2 + nm(rules.M3_4_VIA2_ENCLOSURE_UM)

# Wires are as wide as the landings on them, which leaves no notch beside a via
MET2_PITCH_NM = nm(rules.MET2_PITCH_UM)
MET2_HALF_NM = VIA2_M2_HALF_NM
MET3_HALF_NM = VIA2_M3_HALF_NM
MET4_HALF_NM = nm(rules.M4_1_WIDTH_UM) // 2
MET3_ROW_PITCH_NM = nm(rules.MET3_PITCH_UM)

# Spacing between separate wells, and how far an ntap template's well reaches past its outline
WELL_SPACE_NM = nm(rules.NWELL_2A_SPACE_UM)
NTAP_WELL_REACH_NM = nm(rules.DIFFTAP_10_NTAP_NWELL_ENCLOSURE_UM) - templates.EDGE_MARGIN

# The ring's tap keeps its spacing from the wells inside it, which covers difftap.11
if RING_SPACE_NM < nm(rules.DIFFTAP_11_PTAP_NWELL_SPACE_UM):
    raise ValueError("the guard ring sits closer to a well than difftap.11")

# The via2 landings stand past a wire's end: on met2 by 185 nm past the vertical's own end, and on met3 stretched
# to m3.6's area, so two nets' verticals on one track and two nets' rows at one height keep these end clearances
TRACK_END_CLEARANCE_NM = MET2_PITCH_NM + 300
MET3_LANDING_HALF_NM = templates.via_stack_layout({"from_layer": "met2", "to_layer": "met3"})["pins"]["TOP"][2]
ROW_END_CLEARANCE_NM = 2 * MET3_LANDING_HALF_NM + nm(rules.M3_2_SPACE_UM)

# The capacitor's top plate is reached from a met3 pad capm.11 (as Magic checks it) above its capm
PAD_CLEARANCE_NM = nm(rules.CAPM_11_MAGIC_M3_SPACE_UM)


def track_x(column_x, index):
    return column_x + MET2_PITCH_NM // 2 + index * MET2_PITCH_NM


def place(design, template, name, x, y, params, transform="R0"):
    instance = template.generate(name=name, params=params, transform=transform)
    instance.xy = np.array([int(x), int(y)])
    design.append(instance)
    return instance


def mos(polarity, spec):
    name, width_um, length_um, nets, gates = spec
    source = "VSS" if polarity == "n" else "VDD"
    if source not in nets:
        source = nets[0]
    return name, {"finger_width_um": width_um, "length_um": length_um, "nets": nets, "gates": gates, "source": source}


def met2(design, x, y0, y1):
    return cells.wire(design, "met2", (x - MET2_HALF_NM, min(y0, y1), x + MET2_HALF_NM, max(y0, y1)))


def met3(design, y, x0, x1):
    return cells.wire(design, "met3", (min(x0, x1), y - MET3_HALF_NM, max(x0, x1), y + MET3_HALF_NM))


def centre_y(box):
    return (box[1] + box[3]) // 2


class Router:
    """met2 verticals with via1 onto straps and via2 onto met3 rows, kept apart from each other and from obstacles."""

    def __init__(self, design):
        self.design = design
        self.verticals = []
        self.rows = []
        self.obstacles = []

    def avoid(self, boxes):
        self.obstacles += boxes

    def vertical(self, net, x, straps=(), rows=(), reach=()):
        for box in straps:
            if not box[0] + VIA1_M1_HALF_NM <= x <= box[2] - VIA1_M1_HALF_NM:
                raise ValueError(f"{net}: a via at x = {x} nm falls off the strap {box}")
        ys = [centre_y(box) for box in straps] + list(rows) + list(reach)
        y0, y1 = min(ys), max(ys)
        for other, ox, oy0, oy1 in self.verticals:
            if abs(ox - x) < MET2_PITCH_NM and oy0 < y1 + TRACK_END_CLEARANCE_NM and y0 < oy1 + TRACK_END_CLEARANCE_NM \
                    and other != net:
                raise ValueError(f"{net} at x = {x} nm runs into {other} at x = {ox} nm")
        for box in self.obstacles:
            if box[0] - MET2_PITCH_NM < x < box[2] + MET2_PITCH_NM and box[1] < y1 + 300 and y0 < box[3] + 300:
                raise ValueError(f"{net} at x = {x} nm runs into a template's met2 at {box}")
        self.verticals.append((net, x, y0, y1))
        met2(self.design, x, y0 - 160, y1 + 160)
        for box in straps:
            cells.via(self.design, x, centre_y(box))
        for y in rows:
            cells.via(self.design, x, y, "met2", "met3")
        return (x - MET2_HALF_NM, y0, x + MET2_HALF_NM, y1)


    def row(self, net, y, x0, x1):
        """A met3 row, refused where its via landings would reach another net's row at the same height."""
        x0, x1 = min(x0, x1), max(x0, x1)
        reach = ROW_END_CLEARANCE_NM
        for other, oy, ox0, ox1 in self.rows:
            if other != net and abs(oy - y) < MET3_ROW_PITCH_NM and ox0 < x1 + reach and x0 < ox1 + reach:
                raise ValueError(f"{net} row at y = {y} nm runs into {other} from x = {ox0} to {ox1} nm")
        self.rows.append((net, y, x0, x1))
        return met3(self.design, y, x0, x1)


def template_met2(instance, layout):
    """Absolute met2 boxes that a MOS template draws inside an instance placed R0."""
    x, y = (int(value) for value in instance.xy)
    return [(x0 + x, y0 + y, x1 + x, y1 + y) for layer, (x0, y0, x1, y1) in layout["shapes"].rects if layer == "met2"]


def outside_local_straps(instance, layout, nets):
    """A mirror's met2 jumpers, less those under the local straps that the routes land on."""
    straps = [cells.box_of(instance.pins[net]) for net in nets]
    return [box for box in template_met2(instance, layout)
            if not any(strap[0] <= (box[0] + box[2]) // 2 <= strap[2] for strap in straps)]


def logic_columns():
    return stage_columns(1) + stage_columns(2) + stage_columns(3) + [ENABLE_INVERTER] + BUFFER[::-1]


def build():
    design = Design(name="ring_osc", libname=LIBRARY)
    router = Router(design)

    # place the NMOS mirror: the reference diode, its copy into the PMOS diode and the three starvers
    grid = sky130.placement_grid()
    nmos_mirror = current_mirror(design, grid, [0, 0], "n", NMOS_MIRROR["finger_width_um"],
                                 NMOS_MIRROR["length_um"], reference_units=1, output_units=1, dummies=1,
                                 reference_net=NMOS_MIRROR["reference"], output_net=NMOS_MIRROR["outputs"],
                                 gate_net="NG", source_net="VSS", name="XNMIRROR", pattern=NMOS_MIRROR["pattern"],
                                 local_straps=NMOS_MIRROR["local"])
    nmos_box = cells.box_of(nmos_mirror)
    router.avoid(outside_local_straps(nmos_mirror, templates.nmos_lvt_layout(nmos_mirror.params),
                                      NMOS_MIRROR["local"]))
    upper_y = nmos_box[3] + BAR_SPAN_NM

    # place the PMOS mirror above the ring's bar in an n-well ring
    pmos_x = nmos_box[0] + ring_margin_nm("n")
    pmos_y = upper_y + ring_margin_nm("n")
    pmos_params = {"finger_width_um": PMOS_MIRROR["finger_width_um"], "length_um": PMOS_MIRROR["length_um"]}
    pmos_mirror = current_mirror(None, grid, [0, 0], "p", pmos_params["finger_width_um"], pmos_params["length_um"],
                                 reference_units=1, output_units=1, dummies=1, reference_net=PMOS_MIRROR["reference"],
                                 output_net=PMOS_MIRROR["outputs"], gate_net="PG", source_net="VDD",
                                 name="XPMIRROR", pattern=PMOS_MIRROR["pattern"], local_straps=PMOS_MIRROR["local"])
    pmos_mirror.xy = np.array([pmos_x, pmos_y])
    design.append(pmos_mirror)
    pmos_box = cells.box_of(pmos_mirror)
    pmos_ring = guard_ring(design, pmos_box, "n", name="XRING_P")
    router.avoid(outside_local_straps(pmos_mirror, templates.pmos_lvt_layout(pmos_mirror.params),
                                      PMOS_MIRROR["local"]))
    pmos_ring_box = (pmos_box[0] - ring_margin_nm("n"), pmos_box[1] - ring_margin_nm("n"),
                     pmos_box[2] + ring_margin_nm("n"), pmos_box[3] + ring_margin_nm("n"))

    # lay out the logic columns to the right of the PMOS ring, a slice per stage
    logic_x = snap_up(pmos_ring_box[2] + WELL_SPACE_NM + NTAP_WELL_REACH_NM, templates.PLACEMENT_X_NM)
    logic_y = upper_y
    columns, x = {}, logic_x
    for name, nspec, pspec in logic_columns():
        if name in ("I2", "I3"):
            x = columns["I1"]["x"] + (int(name[1]) - 1) * SLICE_PITCH_NM
        n_name, n_params = mos("n", nspec)
        p_name, p_params = mos("p", pspec)
        n_size = templates.nmos_lvt_layout(n_params)["size"]
        p_size = templates.pmos_lvt_layout(p_params)["size"]
        columns[name] = {"x": x, "n": (n_name, n_params, n_size), "p": (p_name, p_params, p_size),
                         "width": max(n_size[0], p_size[0])}
        x += columns[name]["width"]
    logic_width = x - logic_x
    n_height = max(column["n"][2][1] for column in columns.values())
    p_height = max(column["p"][2][1] for column in columns.values())
    tap_height = nm(TAP_HEIGHT_UM)
    nmos_row_y = logic_y + tap_height
    pmos_row_top = nmos_row_y + n_height + p_height

    # place the p+ tap, the NMOS row, the flipped PMOS row and the n+ tap
    tap_params = {"width_um": logic_width / 1000, "height_um": TAP_HEIGHT_UM}
    ptap = place(design, sky130.ptap, "XPTAP", logic_x, logic_y, tap_params)
    ntap = place(design, sky130.ntap, "XNTAP", logic_x, pmos_row_top, tap_params)
    devices = {}
    for name, column in columns.items():
        n_name, n_params, _ = column["n"]
        p_name, p_params, _ = column["p"]
        devices[(name, "n")] = place(design, sky130.nmos_lvt, n_name, column["x"], nmos_row_y, n_params)
        devices[(name, "p")] = place(design, sky130.pmos_lvt, p_name, column["x"], pmos_row_top, p_params, "MX")
        router.avoid(template_met2(devices[(name, "n")], templates.nmos_lvt_layout(n_params)))
    well = (logic_x - NTAP_WELL_REACH_NM, pmos_row_top - p_height, logic_x + logic_width + NTAP_WELL_REACH_NM,
            pmos_row_top + tap_height + NTAP_WELL_REACH_NM)
    cells.wire(design, "nwell", well)

    # close a p+ ring around the whole, with a bar that closes it around the NMOS mirror too
    box = (nmos_box[0], nmos_box[1], nmos_box[2], max(pmos_ring_box[3], well[3]))
    ring = guard_ring(design, box, "p", name="XRING", bars=[nmos_box[3]])
    if logic_x + logic_width > box[2]:
        raise ValueError(f"the logic columns reach {logic_x + logic_width} nm, past the ring at {box[2]} nm")

    # tie the logic sources on VSS and VDD to the tap rails
    ptap_rail = cells.box_of(ptap.pins["TAP"])
    ntap_rail = cells.box_of(ntap.pins["TAP"])
    for (name, polarity), instance in devices.items():
        rail = "VSS" if polarity == "n" else "VDD"
        if rail not in instance.pins:
            continue
        strap = cells.box_of(instance.pins[rail])
        if polarity == "n":
            cells.wire(design, "met1", (strap[0], ptap_rail[3], strap[2], strap[1]))
        else:
            cells.wire(design, "met1", (strap[0], strap[3], strap[2], ntap_rail[1]))

    def pin(name, polarity, net):
        return cells.box_of(devices[(name, polarity)].pins[net])

    def x_of(name, index):
        return track_x(columns[name]["x"], index)

    # give the local joins, the ring's return and R1 each a met3 row over the NMOS row
    row_y = [nmos_row_y + 1000 + index * MET3_ROW_PITCH_NM for index in range(4)]
    local_row, second_row, r1_row, a1_row = row_y

    # place the three capacitors under their slices, the top plates reached from pads above the capm
    nmos_source = cells.box_of(nmos_mirror.pins["VSS"])
    capacitors = {}
    plate_y = centre_y(nmos_source) - nm(rules.VIA2_1A_SIZE_UM) // 2 - nm(rules.M3_4_VIA2_ENCLOSURE_UM)
    plate_y -= plate_y % rules.GRID_NM
    cap_layout = templates.mim_cap_layout(CAPACITOR)
    top_pin = cap_layout["pins"]["TOP"]
    for stage in (1, 2, 3):
        node_x = x_of(f"I{stage}", 1)
        cap_x = node_x - (top_pin[0] + top_pin[2]) // 2
        cap_x -= cap_x % rules.GRID_NM
        capacitors[stage] = place(design, sky130.mim_cap, f"XC{stage}", cap_x, plate_y, CAPACITOR)
    capm_top = plate_y + cap_layout["capm"][3]
    pad_y = capm_top + PAD_CLEARANCE_NM + VIA2_M3_HALF_NM
    pad_y += (-pad_y) % rules.GRID_NM
    if pad_y + VIA2_M3_HALF_NM > nmos_box[3]:
        raise ValueError(f"the capacitor pads at {pad_y} nm reach above the NMOS mirror")
    if row_y[0] - VIA2_M3_HALF_NM - capm_top < PAD_CLEARANCE_NM:
        raise ValueError("the first met3 row is too close to the capacitors")

    # join each stage: the inverter drains, the restoring gates and the capacitor pad
    nmos_straps = {net: cells.box_of(nmos_mirror.pins[net]) for net in nmos_mirror.pins}
    pmos_straps = {net: cells.box_of(pmos_mirror.pins[net]) for net in pmos_mirror.pins}
    sn_rows = {1: pad_y + MET3_ROW_PITCH_NM, 2: pad_y + 2 * MET3_ROW_PITCH_NM, 3: pad_y + 2 * MET3_ROW_PITCH_NM}
    if sn_rows[2] + MET3_ROW_PITCH_NM > local_row:
        raise ValueError("the starved sources' rows run into the local joins")
    sp_rows = {stage: row_y[-1] + nm(SP_ROW_GAP_UM) * stage for stage in (1, 2, 3)}
    for stage in (1, 2, 3):
        inverter, node = f"I{stage}", f"C{stage}"
        load = f"R{stage}" if stage < 3 else "G"
        router.vertical(node, x_of(inverter, 1), [pin(inverter, "n", node), pin(inverter, "p", node)],
                        rows=[local_row], reach=[pad_y])
        cells.via(design, x_of(inverter, 1), pad_y, "met2", "met4")
        top = cells.box_of(capacitors[stage].pins["TOP"])
        cells.wire(design, "met4", (x_of(inverter, 1) - MET4_HALF_NM, top[3] - MET4_HALF_NM,
                                    x_of(inverter, 1) + MET4_HALF_NM, pad_y))
        router.vertical(node, x_of(load, 0), [pin(load, "n", node), pin(load, "p", node)], rows=[local_row])
        router.row(node, local_row, x_of(inverter, 1), x_of(load, 0))

        # feed the starved sources from their mirror units, SN on met3 and SP on met4 rows kept apart
        source_n, source_p = f"SN{stage}", f"SP{stage}"
        unit_x = (nmos_straps[source_n][0] + nmos_straps[source_n][2]) // 2
        router.vertical(source_n, unit_x, [nmos_straps[source_n]], rows=[sn_rows[stage]])
        router.vertical(source_n, x_of(inverter, 2), [pin(inverter, "n", source_n)], rows=[sn_rows[stage]])
        router.row(source_n, sn_rows[stage], unit_x, x_of(inverter, 2))
        unit_x = (pmos_straps[source_p][0] + pmos_straps[source_p][2]) // 2
        for x, strap in ((unit_x, pmos_straps[source_p]), (x_of(inverter, 2), pin(inverter, "p", source_p))):
            router.vertical(source_p, x, [strap], reach=[sp_rows[stage]])
            cells.via(design, x, sp_rows[stage], "met2", "met4")
        cells.wire(design, "met4", (min(unit_x, x_of(inverter, 2)), sp_rows[stage] - MET4_HALF_NM,
                                    max(unit_x, x_of(inverter, 2)), sp_rows[stage] + MET4_HALF_NM))

        # join the inverter's gates
        gate = STAGE_INPUTS[stage]
        rows = {"A1": [a1_row], "R1": [r1_row], "R2": [second_row]}[gate]
        router.vertical(gate, x_of(inverter, 0), [pin(inverter, "n", gate), pin(inverter, "p", gate)], rows=rows)

    # join the restored outputs to the next stage and the buffer
    router.vertical("R1", x_of("R1", 2), [pin("R1", "n", "R1"), pin("R1", "p", "R1")], rows=[r1_row])
    router.vertical("R2", x_of("R2", 2), [pin("R2", "n", "R2"), pin("R2", "p", "R2")], rows=[second_row])
    router.row("R1", r1_row, x_of("R1", 2), x_of("I2", 0))
    router.row("R2", second_row, x_of("R2", 2), x_of("I3", 0))

    # close the loop through the enable gate and its inverter
    router.vertical("X3", x_of("G", 6), [pin("G", "n", "X3"), pin("G", "p", "X3")], rows=[local_row])
    router.vertical("X3", x_of("A", 2), [pin("A", "n", "X3"), pin("A", "p", "X3")], rows=[local_row])
    router.row("X3", local_row, x_of("G", 6), x_of("A", 2))
    router.vertical("A1", x_of("A", 0), [pin("A", "n", "A1"), pin("A", "p", "A1")], rows=[a1_row])
    router.vertical("A1", x_of("B1", 0), [pin("B1", "n", "A1"), pin("B1", "p", "A1")], rows=[a1_row])
    router.row("A1", a1_row, x_of("I1", 0), x_of("B1", 0))
    enable = router.vertical("EN", x_of("G", 2), [pin("G", "n", "EN"), pin("G", "p", "EN")])

    # chain the buffer to the right, alternating rows so that neighbouring joins keep apart
    for index, (driver, load) in enumerate((("B1", "B2"), ("B2", "B3"), ("B3", "B4"))):
        row = local_row if index % 2 == 0 else second_row
        router.vertical(driver, x_of(driver, 2), [pin(driver, "n", driver), pin(driver, "p", driver)], rows=[row])
        router.vertical(driver, x_of(load, 0), [pin(load, "n", driver), pin(load, "p", driver)], rows=[row])
        router.row(driver, row, x_of(driver, 2), x_of(load, 0))
    clock = router.vertical("CLK", x_of("B4", 2), [pin("B4", "n", "CLK"), pin("B4", "p", "CLK")])

    # close the two diodes and carry PB up to the PMOS mirror
    iref_x = nmos_box[0] + 2 * MET2_PITCH_NM
    iref = router.vertical("IREF", iref_x, [nmos_straps["IREF"], nmos_straps["NG"]])
    pb_x = pmos_box[0] + 6 * MET2_PITCH_NM
    router.vertical("PB", pb_x, [nmos_straps["PB"], pmos_straps["PB"], pmos_straps["PG"]])

    # tie the capacitors' bottom plates to the NMOS mirror's source strap
    for stage, capacitor in capacitors.items():
        strip = cells.box_of(capacitor.pins["BOT"])
        cells.via(design, (strip[0] + strip[2]) // 2, centre_y(nmos_source), "met1", "met3")

    # tie the mirror sources to their rings and the logic taps to the rings
    for instance, around, net in ((nmos_mirror, ring, "VSS"), (pmos_mirror, pmos_ring, "VDD")):
        strap = cells.box_of(instance.pins[net])
        for side, end in (("TAP_LEFT", 0), ("TAP_RIGHT", 2)):
            rail = cells.box_of(around.pins[side])
            if end == 0:
                cells.wire(design, "met1", (rail[0], strap[1], strap[0] + RAIL_WIDTH_NM, strap[3]))
            else:
                cells.wire(design, "met1", (strap[2] - RAIL_WIDTH_NM, strap[1], rail[2], strap[3]))
    ring_rail = cells.box_of(ring.pins["TAP_BAR1"])
    for x0 in (ptap_rail[0], ptap_rail[2] - 2 * RAIL_WIDTH_NM):
        cells.wire(design, "met1", (x0, ring_rail[1], x0 + 2 * RAIL_WIDTH_NM, ptap_rail[3]))
    ring_right = cells.box_of(pmos_ring.pins["TAP_RIGHT"])
    cells.wire(design, "met1", (ring_right[0], ntap_rail[1], ntap_rail[0] + RAIL_WIDTH_NM, ntap_rail[3]))

    # label the ports
    cells.label(design, "VSS", cells.box_of(ring.pins["TAP"]))
    cells.label(design, "VDD", cells.box_of(pmos_ring.pins["TAP_TOP"]))
    cells.label(design, "IREF", iref, layer="met2")
    cells.label(design, "EN", enable, layer="met2")
    cells.label(design, "CLK", clock, layer="met2")
    outline = cells.extent(design)
    area = (outline[2] - outline[0]) * (outline[3] - outline[1]) / 1e6
    print(f"ring_osc: {(outline[2] - outline[0]) / 1000:.3f} um x {(outline[3] - outline[1]) / 1000:.3f} um, "
          f"{area:.1f} um2 drawn")
    return design


def main():
    cells.write_cell(GDS, build())


if __name__ == "__main__":
    main()
