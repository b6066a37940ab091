# Relaxation oscillator layout

import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))

import numpy as np
from laygo2.object.database import Design

from elkar.primitives import current_mirror, guard_ring, ring_margin_nm
from elkar.primitives.guard_ring import RAIL_WIDTH_NM
from elkar.tech import sky130
from elkar.tech.sky130 import cells, templates
from elkar.tech.sky130.rules import nm, snap_up
from ring_osc import (MET2_PITCH_NM, MET3_HALF_NM, MET3_ROW_PITCH_NM, MET4_HALF_NM, NTAP_WELL_REACH_NM,
                      PAD_CLEARANCE_NM, ROW_END_CLEARANCE_NM, TRACK_END_CLEARANCE_NM, VIA1_M1_HALF_NM,
                      VIA2_M3_HALF_NM, Router, centre_y)

GDS = ROOT / "build" / "gds" / "relax_osc.gds"
LIBRARY = "elkar_relax"
rules = sky130.rules
AREA_LIMIT_UM2 = 5000
PORTS = ("VDD", "VSS", "IREF", "EN", "CLK")

TAP_HEIGHT_UM = 0.68
GAP_NM = 460
RING_INSET_NM = 1000

# Magic checks capm.11 against the via2 landing of a met3 row, so rows keep clear of each capacitor by this much
CAP_KEEPOUT_NM = PAD_CLEARANCE_NM + VIA2_M3_HALF_NM + 200

# Long mirror pairs: every device is one finger of two L 16 um gates in series, as drawn in the schematic
LONG_LENGTH_UM = 16.0
CAPACITOR = {"width_um": 2.0, "length_um": 2.0}
RESISTOR = {"length_um": 21.0, "segments": 3, "parallel": 3}
RESISTOR_MARGIN_NM = 2000
CAP_TOP_MARGIN_NM = 500


def mos(name, polarity, width_um, length_um, nets, gates, source=None, **extra):
    """A MOS spec; gate names ending in _G are joined to the net of the same stem."""
    params = {"finger_width_um": width_um, "length_um": length_um, "nets": nets, "gates": gates,
              "source": source or nets[0]}
    params.update(extra)
    return {"name": name, "polarity": polarity, "params": params}


def comparator_pair(name, ramp, output, tail):
    """Two W 16 um pairs on one diffusion as ABBA ABBA, four fingers of W 4 um each, the tail shared."""
    nets = ["VDD", tail, output, tail, "VDD", tail, output, tail, "VDD"]
    gates = [ramp, "VREF", "VREF", ramp] * 2
    return mos(name, "n", 4.0, 1.0, nets, gates, source=tail, dummies=1, local_nets=[output])


# Rows from the bottom: (name, polarity, orientation, devices)
LONG_ROW_1 = [mos("XLONG1", "n", 4.0, LONG_LENGTH_UM, ["VREF", "VSS", "IREF"], ["IREF_G", "IREF_G"],
                  source="VSS", stack=2)]
LONG_ROW_2 = [mos("XLONG2", "n", 4.0, LONG_LENGTH_UM, ["S", "VSS"], ["IREF_G"], source="VSS", stack=2),
              mos("XLONG3", "n", 2.0, LONG_LENGTH_UM, ["NB", "VSS"], ["IREF_G"], source="VSS", stack=2)]
TAIL_MIRROR = {"name": "XTAILS", "polarity": "n", "finger_width_um": 2.0, "length_um": 2.0, "reference": "TB",
               "outputs": ["PL", "TA", "TBB"], "reference_units": 2, "output_units": [1, 2, 2], "gate": "TB_G",
               "source": "VSS"}
BIAS_MIRROR = {"name": "XBIAS", "polarity": "p", "finger_width_um": 4.0, "length_um": 2.0, "reference": "NB",
               "outputs": ["TB"], "reference_units": 1, "output_units": [2], "gate": "NB_G", "source": "VDD"}
LOAD_MIRROR = {"name": "XLOADS", "polarity": "p", "finger_width_um": 2.0, "length_um": 4.0, "reference": "PL",
               "outputs": ["OA", "OB"], "reference_units": 1, "output_units": [1, 1], "gate": "PL_G",
               "source": "VDD", "local": ["OA", "OB"]}
COMPARATORS = [comparator_pair("XPAIRA", "RA", "OA", "TA"), comparator_pair("XPAIRB", "RB", "OB", "TBB")]
LOGIC_PMOS = [
    mos("XPGA", "p", 0.84, 0.5, ["VDD", "PAN", "VDD"], ["Q", "EN"]),
    mos("XPHA", "p", 4.0, 0.5, ["VDD", "PA"], ["PAN"]),
    mos("XPQ1", "p", 1.68, 0.35, ["VDD", "Q"], ["OB"]),
    mos("XPQ23", "p", 0.84, 0.5, ["VDD", "Q", "VDD"], ["QB", "EN"]),
    mos("XPQB1", "p", 1.68, 0.35, ["VDD", "QB"], ["OA"]),
    mos("XPQB2", "p", 0.84, 0.5, ["VDD", "QB"], ["Q"]),
    mos("XPGB", "p", 0.84, 0.5, ["VDD", "PBN", "VDD"], ["QB", "EN"]),
    mos("XPHB", "p", 4.0, 0.5, ["VDD", "PB"], ["PBN"]),
    mos("XPO1", "p", 0.84, 0.5, ["VDD", "O1"], ["QB"]),
    mos("XPO2", "p", 1.68, 0.5, ["VDD", "CLK"], ["O1"]),
]
RESETS = [
    mos("XPRA", "p", 2.0, 1.0, ["VDD", "RA"], ["PA"]),
    mos("XPDA", "p", 1.0, 1.0, ["RA", "RA"], ["PAN"], tied_fingers=True),
    mos("XPDB", "p", 1.0, 1.0, ["RB", "RB"], ["PBN"], tied_fingers=True),
    mos("XPRB", "p", 2.0, 1.0, ["VDD", "RB"], ["PB"]),
]
LOGIC_NMOS = [
    mos("XNGA", "n", 1.68, 0.5, ["VSS", "GA", "PAN"], ["EN", "Q"]),
    mos("XNHA", "n", 0.42, 0.5, ["VSS", "PA"], ["PAN"]),
    mos("XNQ1", "n", 0.42, 0.5, ["Q1", "Q"], ["OB"]),
    mos("XNQ23", "n", 0.84, 0.5, ["VSS", "Q2", "Q1"], ["EN", "QB"]),
    mos("XNQB1", "n", 0.42, 0.5, ["QB1", "QB"], ["OA"]),
    mos("XNQB2", "n", 0.84, 0.5, ["VSS", "QB1"], ["Q"]),
    mos("XNGB", "n", 1.68, 0.5, ["VSS", "GB", "PBN"], ["EN", "QB"]),
    mos("XNHB", "n", 0.42, 0.5, ["VSS", "PB"], ["PBN"]),
    mos("XNO1", "n", 0.42, 0.5, ["VSS", "O1"], ["QB"]),
    mos("XNO2", "n", 0.84, 0.5, ["VSS", "CLK"], ["O1"]),
]
RAMP_NMOS = [
    mos("XKA", "n", 4.0, 6.0, ["VSS", "VSS"], ["RA"], tied_fingers=True),
    mos("XNCA", "n", 1.0, 1.0, ["S", "RA"], ["PA"]),
    mos("XNCB", "n", 1.0, 1.0, ["S", "RB"], ["PB"]),
    mos("XKB", "n", 4.0, 6.0, ["VSS", "VSS"], ["RB"], tied_fingers=True),
]
REFERENCE_CAPACITOR = mos("XKR", "n", 6.0, 12.0, ["VSS", "VSS", "VSS"], ["VREF", "VREF"], tied_fingers=True)
# The comparators, their loads and the latch stand in one column at the left, which keeps the comparator
# outputs short; the resets and the ramp devices stand right of the latch over the capacitors
ROWS = [
    ("reference_pairs", "n", "R0", LONG_ROW_1),
    ("sink_pairs", "n", "MX", LONG_ROW_2),
    ("comparators", "n", "R0", COMPARATORS + [TAIL_MIRROR]),
    ("loads", "p", "MX", [LOAD_MIRROR] + RESETS + [BIAS_MIRROR]),
    ("logic_pmos", "p", "R0", LOGIC_PMOS),
    ("logic_nmos", "n", "MX", LOGIC_NMOS + RAMP_NMOS + [REFERENCE_CAPACITOR]),
]

# The logic rows leave wider gaps between their small devices, for the verticals that pass between them
LOGIC_GAPS_NM = {"logic_pmos": MET2_PITCH_NM, "logic_nmos": MET2_PITCH_NM}
LOGIC_WIDTH_MAX_UM = 2.5

# A p+ tap row under the reference pairs and the comparators, the n+ one under the logic PMOS, a p+ one on top
TAPS_BELOW = {"reference_pairs": "p", "comparators": "p", "logic_pmos": "n"}
TAPS_ABOVE = {"logic_nmos": "p"}


def template_of(polarity):
    return {"n": sky130.nmos_lvt, "p": sky130.pmos_lvt}[polarity]


def layout_of(polarity, params):
    return {"n": templates.nmos_lvt_layout, "p": templates.pmos_lvt_layout}[polarity](params)


def net_of(key):
    return key[:-2] if key.endswith("_G") else key


def mirror_params(spec):
    """The params of a mirror row drawn by current_mirror, which also names its pattern."""
    instance = current_mirror(None, None, None, spec["polarity"], spec["finger_width_um"], spec["length_um"],
                              reference_units=spec["reference_units"], output_units=spec["output_units"],
                              dummies=1, reference_net=spec["reference"], output_net=spec["outputs"],
                              gate_net=spec["gate"], source_net=spec["source"], name=spec["name"],
                              local_straps=spec.get("local", False))
    return {"name": spec["name"], "polarity": spec["polarity"], "params": dict(instance.params)}


def row_devices(name, devices):
    return [mirror_params(device) if "reference" in device else device for device in devices]


def gap_after(name, device):
    """The gap right of a device: wider after a small logic device."""
    size = layout_of(device["polarity"], device["params"])["size"]
    if name in LOGIC_GAPS_NM and size[0] <= nm(LOGIC_WIDTH_MAX_UM):
        return LOGIC_GAPS_NM[name]
    return GAP_NM


def row_size(name, devices):
    """Width with the gaps between devices, and the tallest device, in nm."""
    sizes = [layout_of(device["polarity"], device["params"])["size"] for device in devices]
    width = sum(size[0] for size in sizes) + sum(gap_after(name, device) for device in devices[:-1])
    return width, max(size[1] for size in sizes)


def floorplan():
    """Rows with their widths and heights in nm, from the templates' sizes, and the cell's estimated area."""
    tap = nm(TAP_HEIGHT_UM)
    table = []
    for name, polarity, orientation, devices in ROWS:
        width, height = row_size(name, row_devices(name, devices))
        table.append((name, width, height))
    resistor = templates.poly_res_layout(RESISTOR)["size"]
    table.append(("resistor", resistor[0], resistor[1]))
    taps = (len(TAPS_BELOW) + len(TAPS_ABOVE)) * tap
    rows_width = max(width for name, width, _ in table[:-1])
    inner_width = max(rows_width, resistor_left(table) + resistor[0] + RESISTOR_MARGIN_NM)
    inner_height = sum(height for _, _, height in table[:-1]) + taps
    margin = 2 * (RING_INSET_NM // 2 + ring_margin_nm("p"))
    area = (inner_width + margin) * (inner_height + margin) / 1e6
    return table, inner_width, inner_height, area


def resistor_left(table):
    """The resistor stands right of every row that it sits beside: the long rows, the comparators and both wells."""
    widths = {name: width for name, width, _ in table}
    beside = max(widths[name] for name in ("reference_pairs", "sink_pairs", "comparators", "loads", "logic_pmos"))
    return snap_up(beside + RESISTOR_MARGIN_NM, templates.PLACEMENT_X_NM)


def print_floorplan():
    table, width, height, area = floorplan()
    print("relax_osc floorplan:")
    for name, row_width, row_height in table:
        print(f"  {name:15s} width = {row_width / 1000:7.3f} um  height = {row_height / 1000:6.3f} um")
    print(f"  estimate  {width / 1000:.3f} um x {height / 1000:.3f} um inside the ring, {area:.0f} um2 "
          f"against {AREA_LIMIT_UM2} um2")
    return area


def place(design, device, x, y, orientation):
    instance = template_of(device["polarity"]).generate(name=device["name"], params=device["params"],
                                                       transform=orientation)
    instance.xy = np.array([int(x), int(y)])
    design.append(instance)
    return instance


def instance_met2(instance, layout):
    """Absolute met2 boxes that a MOS template draws inside an instance placed R0 or MX."""
    x, y = (int(value) for value in instance.xy)
    boxes = []
    for layer, (x0, y0, x1, y1) in layout["shapes"].rects:
        if layer != "met2":
            continue
        if instance.transform == "MX":
            boxes.append((x0 + x, y - y1, x1 + x, y - y0))
        else:
            boxes.append((x0 + x, y0 + y, x1 + x, y1 + y))
    return boxes


class Channels(Router):
    """The ring's Router, keeping one net's own verticals a pitch apart.

    A template's met2 jumper is an obstacle except to a vertical of its own net whose via lands on the jumper's.
    """

    def __init__(self, design):
        super().__init__(design)
        self.jumpers = []

    def vertical(self, net, x, straps=(), rows=(), reach=()):
        saved = self.obstacles
        self.obstacles = saved + [box for other, box in self.jumpers
                                  if other != net or x != (box[0] + box[2]) // 2]
        try:
            return self.spaced_vertical(net, x, straps, rows, reach)
        finally:
            self.obstacles = saved

    def spaced_vertical(self, net, x, straps, rows, reach):
        ys = [centre_y(box) for box in straps] + list(rows) + list(reach)
        y0, y1 = min(ys), max(ys)
        for other, ox, oy0, oy1 in self.verticals:
            if abs(ox - x) >= MET2_PITCH_NM:
                continue

            # refuse two verticals of one net a part of a pitch apart; the Router keeps two nets' ends apart
            if other == net and ox != x and oy0 < y1 + MET2_PITCH_NM and y0 < oy1 + MET2_PITCH_NM:
                raise ValueError(f"{net} at x = {x} nm lands its vias beside its own at x = {ox} nm")
        return super().vertical(net, x, straps, rows, reach)


def jumper_nets(instance, device_layout):
    """A MOS instance's met2 jumpers, each with the net of the strap it climbs to."""
    straps = {key: cells.box_of(pin) for key, pin in instance.pins.items()}
    source_y = centre_y(straps[instance.params["source"]])
    tagged = []
    for box in instance_met2(instance, device_layout):
        reached = [(abs(centre_y(strap) - source_y), net) for net, strap in straps.items()
                   if box[1] <= centre_y(strap) <= box[3] and strap[0] <= box[0] and box[2] <= strap[2]]
        if not reached:
            raise ValueError(f"{instance.name}: a met2 jumper at {box} reaches no strap")
        tagged.append((net_of(max(reached)[1]), box))
    return tagged


def candidates(box, centre_x, limit=60):
    """Via positions along a strap, nearest the net's centre first."""
    low, high = box[0] + VIA1_M1_HALF_NM, box[2] - VIA1_M1_HALF_NM
    if high < low:
        return []
    xs = list(range(low - low % 5, high + 1, MET2_PITCH_NM // 2))
    xs = [x for x in xs if x >= low]
    return sorted(xs, key=lambda x: abs(x - centre_x))[:limit]


def route_net(router, net, pins, tracks, keepouts):
    """Join a net's pins with one met3 row: try the tracks nearest its pins until every vertical fits."""
    pin_ys = [pin["y"] for pin in pins]
    centre_x = sum((pin["box"][0] + pin["box"][2]) // 2 for pin in pins) // len(pins)
    target = sum(pin_ys) / len(pins)
    failures = {}
    for y in sorted(tracks, key=lambda track: abs(track - target)):
        trial = Channels(Design(name="trial", libname="trial"))
        trial.verticals, trial.rows, trial.obstacles = list(router.verticals), list(router.rows), router.obstacles
        trial.jumpers = router.jumpers
        plan = []
        for pin in sorted(pins, key=lambda pin: pin["box"][2] - pin["box"][0]):
            xs = [pin["x"]] if "x" in pin else candidates(pin["box"], centre_x)
            for x in xs:
                try:
                    if pin["kind"] == "strap":
                        trial.vertical(net, x, [pin["box"]], rows=[y])
                    else:
                        trial.vertical(net, x, rows=[pin["y"], y] if pin["kind"] == "strip" else [y],
                                       reach=[pin["y"]] if pin["kind"] == "point" else ())
                    plan.append((pin, x))
                    break
                except ValueError:
                    continue
            else:
                failures[pin["box"]] = failures.get(pin["box"], 0) + 1
                break
        if len(plan) < len(pins):
            continue
        xs = [x for _, x in plan]
        x0, x1 = min(xs), max(xs)
        if any(k[0] < x1 + MET3_HALF_NM and x0 - MET3_HALF_NM < k[2] and k[1] < y < k[3] for k in keepouts):
            continue
        try:
            trial.row(net, y, x0, x1)
        except ValueError:
            continue
        for pin, x in plan:
            if pin["kind"] == "strap":
                router.vertical(net, x, [pin["box"]], rows=[y])
            elif pin["kind"] == "strip":
                router.vertical(net, x, rows=[pin["y"], y])
            else:
                router.vertical(net, x, rows=[y], reach=[pin["y"]])
        router.row(net, y, x0, x1)
        return (x0, y - MET3_HALF_NM, x1, y + MET3_HALF_NM)
    worst = max(failures, key=failures.get) if failures else None
    raise ValueError(f"{net}: no met3 track joins its {len(pins)} pins, the pin at {worst} failing most")


class Unrouted(ValueError):
    def __init__(self, net, message):
        super().__init__(message)
        self.net = net


def build(first=()):
    """The cell, routed with the nets in first ahead of the others; refused if a net finds no track."""
    design = Design(name="relax_osc", libname=LIBRARY)
    router = Channels(design)
    tap = nm(TAP_HEIGHT_UM)
    table, inner_width, _, _ = floorplan()
    sizes = {name: (width, height) for name, width, height in table}

    # stack the rows and their tap rows from the bottom
    instances, rails, row_boxes = {}, [], {}
    y = 0
    for name, polarity, orientation, devices in ROWS:
        devices = row_devices(name, devices)
        width, height = row_size(name, devices)
        if name in TAPS_BELOW:
            rails.append((TAPS_BELOW[name], y))
            y += tap
        bottom, top = y, y + height
        x = 0
        for device in devices:
            instance = place(design, device, x, bottom if orientation == "R0" else top, orientation)
            device_layout = layout_of(device["polarity"], device["params"])
            router.jumpers += jumper_nets(instance, device_layout)
            instances[device["name"]] = (instance, device, orientation)
            x += device_layout["size"][0] + gap_after(name, device)
        row_boxes[name] = (0, bottom, width, top)
        y = top
        if name in TAPS_ABOVE:
            rails.append((TAPS_ABOVE[name], y))
            y += tap
    rows_top = y

    # place the resistor right of the rows beside it
    resistor_layout = templates.poly_res_layout(RESISTOR)
    resistor_x = resistor_left(table)
    resistor_y = RESISTOR_MARGIN_NM
    resistor_top = resistor_y + resistor_layout["size"][1] + RESISTOR_MARGIN_NM
    if resistor_top > row_boxes["logic_pmos"][1]:
        raise ValueError(f"the resistor reaches {resistor_top} nm, into the logic PMOS row")
    resistor = sky130.poly_res.generate(name="XRES", params=RESISTOR)
    resistor.xy = np.array([resistor_x, resistor_y])
    design.append(resistor)

    # draw the tap rows, the p+ ones beside the resistor short of it
    tap_instances = []
    for index, (kind, rail_y) in enumerate(rails):
        if kind == "p":
            width = inner_width if rail_y > resistor_top else resistor_x - RESISTOR_MARGIN_NM
            params = {"width_um": width / 1000, "height_um": TAP_HEIGHT_UM}
            instance = sky130.ptap.generate(name=f"XPTAP{index}", params=params)
            instance.xy = np.array([0, rail_y])
        else:
            width = max(row_boxes["loads"][2], row_boxes["logic_pmos"][2])
            params = {"width_um": width / 1000, "height_um": TAP_HEIGHT_UM}
            instance = sky130.ntap.generate(name=f"XNTAP{index}", params=params)
            instance.xy = np.array([0, rail_y])
        design.append(instance)
        tap_instances.append((kind, instance))
    ntap_rail = next(cells.box_of(instance.pins["TAP"]) for kind, instance in tap_instances if kind == "n")

    # cover both PMOS rows and the n+ tap with one well
    well_x1 = max(row_boxes["loads"][2], row_boxes["logic_pmos"][2]) + NTAP_WELL_REACH_NM
    cells.wire(design, "nwell", (-NTAP_WELL_REACH_NM, row_boxes["loads"][1], well_x1, row_boxes["logic_pmos"][3]))

    # tie the sources on VSS and VDD to the tap rail beside them
    taps_by_y = sorted((cells.box_of(instance.pins["TAP"]), kind) for kind, instance in tap_instances)
    dropped = set()
    for name, (instance, device, orientation) in instances.items():
        source = device["params"]["source"]
        if source not in ("VSS", "VDD"):
            continue
        strap = cells.box_of(instance.pins[source])
        kind = "p" if source == "VSS" else "n"
        if orientation == "R0":
            rail = max((box for box, k in taps_by_y if k == kind and box[3] <= strap[1]), key=lambda b: b[3])
            cells.wire(design, "met1", (strap[0], rail[3], strap[2], strap[1]))
        else:
            rail = min((box for box, k in taps_by_y if k == kind and box[1] >= strap[3]), key=lambda b: b[1])
            cells.wire(design, "met1", (strap[0], strap[3], strap[2], rail[1]))
        dropped.add((name, source))

    # place each ramp capacitor over its gate capacitor, the top plates reached from pads below
    cap_layout = templates.mim_cap_layout(CAPACITOR)
    cap_y = row_boxes["logic_nmos"][3] - cap_layout["size"][1] - CAP_TOP_MARGIN_NM
    cap_y -= cap_y % rules.GRID_NM
    capacitors, keepouts, cap_pins = {}, [], defaultdict(list)
    for instance_name, ramp, gate in (("XCA", "RA", "XKA"), ("XCB", "RB", "XKB")):
        below = cells.box_of(instances[gate][0])
        cap_x = (below[0] + below[2] - cap_layout["size"][0]) // 2
        cap_x -= cap_x % rules.GRID_NM
        capacitor = sky130.mim_cap.generate(name=instance_name, params=CAPACITOR)
        capacitor.xy = np.array([cap_x, cap_y])
        design.append(capacitor)
        capacitors[ramp] = capacitor
        capm = cap_layout["capm"]
        capm = (cap_x + capm[0], cap_y + capm[1], cap_x + capm[2], cap_y + capm[3])
        keepouts.append((capm[0] - CAP_KEEPOUT_NM, capm[1] - CAP_KEEPOUT_NM, capm[2] + CAP_KEEPOUT_NM,
                         capm[3] + CAP_KEEPOUT_NM))
        top = cells.box_of(capacitor.pins["TOP"])
        pad_x = (top[0] + top[2]) // 2
        pad_x -= pad_x % rules.GRID_NM
        pad_y = capm[1] - PAD_CLEARANCE_NM - VIA2_M3_HALF_NM
        pad_y -= pad_y % rules.GRID_NM
        cells.via(design, pad_x, pad_y, "met2", "met4")
        cells.wire(design, "met4", (pad_x - MET4_HALF_NM, pad_y, pad_x + MET4_HALF_NM, top[1] + MET4_HALF_NM))
        router.rows.append((ramp, pad_y, pad_x, pad_x))
        cap_pins[ramp].append({"kind": "point", "box": (pad_x, pad_y, pad_x, pad_y), "x": pad_x, "y": pad_y})
        strip = cells.box_of(capacitor.pins["BOT"])
        strip_x = (strip[0] + strip[2]) // 2
        strip_x -= strip_x % rules.GRID_NM
        cap_pins["VDD"].append({"kind": "strip", "box": strip, "x": strip_x, "y": centre_y(strip)})

    # gather every pin that is not already on a tap rail
    pins = defaultdict(list)
    for name, (instance, device, _) in instances.items():
        for key, pin in instance.pins.items():
            if (name, key) in dropped:
                continue
            box = cells.box_of(pin)
            pins[net_of(key)].append({"kind": "strap", "box": box, "y": centre_y(box)})
    for net, box in (("VDD", cells.box_of(resistor.pins["A"])), ("VREF", cells.box_of(resistor.pins["B"]))):
        pins[net].append({"kind": "strap", "box": box, "y": centre_y(box)})
    for net, extra in cap_pins.items():
        pins[net] += extra
    pins["VDD"].append({"kind": "strap", "box": ntap_rail, "y": centre_y(ntap_rail)})

    # route the nets with the most pins first, one met3 row each
    tracks = list(range(MET3_ROW_PITCH_NM // 2, rows_top, MET3_ROW_PITCH_NM))
    rows = {}
    order = list(first) + sorted((net for net in pins if net not in first), key=lambda net: (-len(pins[net]), net))
    for net in order:
        # skip the inner node of a merged pair, which its own template joins
        if len(pins[net]) < 2:
            if net in PORTS:
                raise ValueError(f"port {net} has only one pin")
            continue
        try:
            rows[net] = route_net(router, net, pins[net], tracks, keepouts)
        except ValueError as error:
            raise Unrouted(net, str(error)) from None
        print(f"routed {net}: {len(pins[net])} pins on the row at y = {centre_y(rows[net]) / 1000:.3f} um")

    # close a p+ ring around everything and tie the p+ tap rows to its sides
    box = (-RING_INSET_NM // 2, -RING_INSET_NM // 2, inner_width + RING_INSET_NM // 2, rows_top + RING_INSET_NM // 2)
    ring = guard_ring(design, box, "p", name="XRING")
    left, right = cells.box_of(ring.pins["TAP_LEFT"]), cells.box_of(ring.pins["TAP_RIGHT"])
    for kind, instance in tap_instances:
        if kind != "p":
            continue
        rail = cells.box_of(instance.pins["TAP"])
        cells.wire(design, "met1", (left[0], rail[1], rail[0] + RAIL_WIDTH_NM, rail[3]))
        if rail[2] > resistor_x:
            cells.wire(design, "met1", (rail[2] - RAIL_WIDTH_NM, rail[1], right[2], rail[3]))

    # label the ports
    cells.label(design, "VSS", cells.box_of(ring.pins["TAP"]))
    cells.label(design, "VDD", ntap_rail)
    for net in ("IREF", "EN", "CLK"):
        cells.label(design, net, rows[net], layer="met3")
    outline = cells.extent(design)
    area = (outline[2] - outline[0]) * (outline[3] - outline[1]) / 1e6
    print(f"relax_osc: {(outline[2] - outline[0]) / 1000:.3f} um x {(outline[3] - outline[1]) / 1000:.3f} um, "
          f"{area:.1f} um2 drawn against {AREA_LIMIT_UM2} um2")
    return design


def routed(attempts=20):
    """Build the cell, moving each net that found no track to the front of the order, up to attempts times."""
    first = []
    for attempt in range(attempts):
        try:
            return build(first)
        except Unrouted as error:
            print(f"attempt {attempt + 1}: {error}; routing {error.net} first")
            if error.net in first:
                first.remove(error.net)
            first.insert(0, error.net)
    raise ValueError(f"no routing order found in {attempts} attempts")


def main():
    print_floorplan()
    cells.write_cell(GDS, routed())


if __name__ == "__main__":
    main()
