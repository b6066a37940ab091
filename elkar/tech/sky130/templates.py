# SKY130 LVT templates on laygo2

import math

import numpy as np
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from . import rules
from .rules import nm, snap_down, snap_up

LIBRARY = "elkar_sky130"

# Placement pitch: poly pitch across, two met1 tracks up
PLACEMENT_X_NM = nm(rules.POLY_PITCH_UM)
PLACEMENT_Y_NM = 2 * nm(rules.MET1_PITCH_UM)
MET1_TRACK_NM = nm(rules.MET1_PITCH_UM)
MET1_TRACK_OFFSET_NM = MET1_TRACK_NM // 2

# Strap height that lands a via1 with the via.4a and via.5a enclosures
STRAP_NM = nm(rules.VIA_1A_SIZE_UM + 2 * rules.VIA_4A_M1_ENCLOSURE_UM)

CONTACT = nm(rules.LICON_1_SIZE_UM)
CONTACT_PITCH = CONTACT + nm(rules.LICON_2_SPACE_UM)
MCON = nm(rules.CT_1_SIZE_UM)
MCON_PITCH = MCON + nm(rules.CT_2_SPACE_UM)
EDGE_MARGIN = snap_up(nm(rules.DIFFTAP_3_SPACE_UM) / 2)
METAL_MARGIN = snap_up(nm(rules.M1_2_SPACE_UM) / 2)


class Shapes:
    """Rectangles of one template, keyed by layer, in integer nm."""

    def __init__(self):
        self.rects = []

    def add(self, layer, x0, y0, x1, y1):
        box = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        if any(value % rules.GRID_NM for value in box):
            raise ValueError(f"{layer} rectangle {box} is off the {rules.GRID_UM} um grid")
        if box[0] == box[2] or box[1] == box[3]:
            raise ValueError(f"{layer} rectangle {box} has no area")
        self.rects.append((layer, box))
        return box

    def shifted(self, dx, dy):
        moved = Shapes()
        for layer, (x0, y0, x1, y1) in self.rects:
            moved.add(layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy)
        return moved


def _count(span, size, pitch):
    """How many cuts of size at pitch fit in span (at least one)."""
    return max(1, (span - size) // pitch + 1)


def _centred_row(center, count, size, pitch):
    """Start coordinates of count cuts centred on center, on the 5 nm grid."""
    span = (count - 1) * pitch + size
    start = snap_down(center - span / 2)
    return [start + index * pitch for index in range(count)]


def _length_um(params, key, minimum=None, maximum=None):
    if key not in params:
        raise ValueError(f"{key} is missing")
    try:
        value = float(params[key])
    except (TypeError, ValueError):
        raise ValueError(f"{key} = {params[key]!r} is not a length in um") from None
    if minimum is not None and value < minimum - 1e-9:
        raise ValueError(f"{key} = {value:g} um is below the minimum of {minimum:g} um")
    if maximum is not None and value > maximum + 1e-9:
        raise ValueError(f"{key} = {value:g} um is above the maximum of {maximum:g} um")
    try:
        return nm(value)
    except ValueError:
        raise ValueError(f"{key} = {value:g} um is not on the {rules.GRID_UM} um grid") from None


def _count_param(params, key, minimum, default=None):
    value = params.get(key, default)
    if value is None:
        raise ValueError(f"{key} is missing")
    whole = isinstance(value, (int, float)) and not isinstance(value, bool) and int(value) == value
    if not whole or value < minimum:
        raise ValueError(f"{key} = {value!r} must be a whole number of at least {minimum}")
    return int(value)


# LVT MOS

# Implant and well of each polarity
POLARITIES = {
    "n": {"implant": "nsdm", "well": None, "model": "sky130_fd_pr__nfet_01v8_lvt"},
    "p": {"implant": "psdm", "well": "nwell", "model": "sky130_fd_pr__pfet_01v8_lvt"},
}


def _net_list(params, key, count, default):
    value = params.get(key)
    if value is None:
        return list(default)
    if isinstance(value, str) or not all(isinstance(net, str) and net for net in value):
        raise ValueError(f"{key} = {value!r} must be a list of net names")
    if count is not None and len(value) != count:
        raise ValueError(f"{key} = {value!r} must name {count} nets")
    return list(value)


def mos_lvt_parameters(params):
    """Checked LVT MOS parameters in nm and counts, with the net of every column and gate."""
    p = {
        "finger_width": _length_um(params, "finger_width_um", minimum=rules.LVT_FINGER_WIDTH_MIN_UM),
        "length": _length_um(params, "length_um", rules.LVT_LENGTH_MIN_UM, rules.LVT_LENGTH_MAX_UM),
        "stack": _count_param(params, "stack", 1, default=1),
        "dummies": _count_param(params, "dummies", 0, default=0),
    }
    nets = params.get("nets")
    fingers = _count_param(params, "fingers", 1, default=1 if nets is None else max(1, len(nets) - 1))
    nets = _net_list(params, "nets", fingers + 1, ["S" if index % 2 == 0 else "D" for index in range(fingers + 1)])
    gates = _net_list(params, "gates", fingers, ["G"] * fingers)
    source = params.get("source", "S")
    if source not in nets:
        raise ValueError(f"source net {source!r} is not one of the column nets {nets}")
    tied = params.get("tied_fingers", False)
    if not isinstance(tied, bool):
        raise ValueError(f"tied_fingers = {tied!r} must be True or False")
    if not tied and any(left == right for left, right in zip(nets, nets[1:])):
        raise ValueError(f"nets = {nets} put one net on both sides of a finger")
    if set(gates) & set(nets):
        raise ValueError(f"gates = {gates} share a name with the column nets {nets}")
    local = params.get("local_nets", [])
    if isinstance(local, str) or not all(isinstance(net, str) for net in local):
        raise ValueError(f"local_nets = {local!r} must be a list of net names")
    for net in local:
        if net == source or net not in nets:
            raise ValueError(f"local net {net!r} is not one of the drain nets {sorted(set(nets) - {source})}")
    p.update(fingers=fingers, nets=nets, gates=gates, source=source, local_nets=list(local))
    return p


def _ordered(names):
    return list(dict.fromkeys(names))


def mos_lvt_layout(params, polarity):
    """Shapes, pins and size of an LVT MOS row: the source strap below, other nets and gates above."""
    p = mos_lvt_parameters(params)
    width, length = p["finger_width"], p["length"]
    fingers, stack, dummies = p["fingers"], p["stack"], p["dummies"]
    source = p["source"]

    gate_space = nm(rules.LICON_11_GATE_SPACE_UM)
    end_enclosure = nm(rules.LICON_5C_DIFF_ENCLOSURE_ONE_SIDE_UM)
    stack_gap = max(nm(rules.POLY_2_SPACE_UM), nm(rules.POLY_7_DIFF_EXTENSION_UM))
    li_end = nm(rules.LI_5_LICON_ENCLOSURE_ONE_SIDE_UM)
    li_space = nm(rules.LI_3_SPACE_UM)
    m1_side = nm(rules.M1_4_MCON_ENCLOSURE_UM)
    m1_end = nm(rules.M1_5_MCON_ENCLOSURE_ONE_SIDE_UM)
    m1_space = nm(rules.M1_2_SPACE_UM)
    poly_end = nm(rules.LICON_8A_POLY_ENCLOSURE_ONE_SIDE_UM)
    poly_side = nm(rules.LICON_8_POLY_ENCLOSURE_UM)
    npc_enclosure = nm(rules.LICON_15_NPC_ENCLOSURE_UM)
    via_half = nm(rules.VIA_1A_SIZE_UM) // 2
    via_side = via_half + nm(rules.VIA_4A_M1_ENCLOSURE_UM)
    via_end = via_half + nm(rules.VIA_5A_M1_ENCLOSURE_ONE_SIDE_UM)

    # walk the diffusion from left to right
    slots = ["dummy"] * dummies + ["finger"] * fingers + ["dummy"] * dummies
    columns = [end_enclosure]
    gates = []
    x = end_enclosure + CONTACT + gate_space
    for slot_index, slot in enumerate(slots):
        count = stack if slot == "finger" else 1
        net = p["gates"][slot_index - dummies] if slot == "finger" else None
        for index in range(count):
            gates.append((x, x + length, net))
            x += length + (stack_gap if index < count - 1 else 0)
        columns.append(x + gate_space)
        x += 2 * gate_space + CONTACT
    diff_width = columns[-1] + CONTACT + end_enclosure

    # give each contact column its net, the dummies that of their neighbour
    first, last = dummies, dummies + fingers
    nets = [p["nets"][min(max(index - first, 0), fingers)] for index in range(len(columns))]
    tied_up = [index for index in range(len(columns)) if index < first or index > last]
    upper_nets = _ordered(net for net in nets if net != source)
    gate_nets = _ordered(p["gates"])

    # fit the diffusion contacts, li1 and mcon columns
    contact_count = _count(width - 2 * nm(rules.LICON_5A_DIFF_ENCLOSURE_UM), CONTACT, CONTACT_PITCH)
    contact_rows = _centred_row(width / 2, contact_count, CONTACT, CONTACT_PITCH)
    li_bottom = contact_rows[0] - li_end
    li_top = contact_rows[-1] + CONTACT + li_end
    li_short = nm(2 * rules.LI_1_WIDTH_UM) - (li_top - li_bottom)
    if li_short > 0:
        li_bottom -= snap_up(li_short / 2)
        li_top += snap_up(li_short / 2)
    mcon_count = _count(li_top - li_bottom, MCON, MCON_PITCH)
    mcon_rows = _centred_row((li_bottom + li_top) / 2, mcon_count, MCON, MCON_PITCH)
    column_m1_bottom = mcon_rows[0] - m1_end
    column_m1_top = mcon_rows[-1] + MCON + m1_end

    # raise the poly contact row clear of the diffusion
    floors = [width + nm(rules.LICON_14_POLY_CONTACT_DIFF_SPACE_UM), li_top + li_space,
              width + nm(rules.NPC_4_GATE_SPACE_UM) + npc_enclosure]
    if polarity == "p":
        floors.append(width + nm(rules.NSD_5A_DIFF_ENCLOSURE_UM) + nm(rules.LICON_9_PSDM_SPACE_UM))
    contact_y0 = snap_up(max(floors))
    contact_y1 = contact_y0 + CONTACT
    poly_top = contact_y1 + poly_end

    # stack the straps on met1 tracks, the source below, the other nets and the gates above
    source_center = column_m1_bottom - m1_space - STRAP_NM // 2
    centers = {source: source_center}
    center = source_center + snap_up(column_m1_top + m1_space + STRAP_NM // 2 - source_center, MET1_TRACK_NM)
    for net in upper_nets + gate_nets:
        centers[net] = center
        center += snap_up(STRAP_NM + m1_space, MET1_TRACK_NM)
    strap_y = {net: (y - STRAP_NM // 2, y + STRAP_NM // 2) for net, y in centers.items()}
    top_strap = max(y1 for _, y1 in strap_y.values())

    # fit the outline to the placement grid
    bottom = source_center - STRAP_NM // 2 - METAL_MARGIN
    bottom -= (MET1_TRACK_OFFSET_NM - (source_center - bottom)) % MET1_TRACK_NM
    top = max(top_strap + METAL_MARGIN, poly_top + nm(rules.POLY_2_SPACE_UM) // 2)
    cell_height = snap_up(top - bottom, PLACEMENT_Y_NM)
    cell_width = snap_up(diff_width + 2 * EDGE_MARGIN, PLACEMENT_X_NM)
    x0 = snap_down((cell_width - diff_width) / 2)

    # draw the diffusion, implants and well
    shapes = Shapes()
    shapes.add("diff", x0, 0, x0 + diff_width, width)
    enclosure = nm(rules.NSD_5A_DIFF_ENCLOSURE_UM)
    shapes.add(POLARITIES[polarity]["implant"], 0, -enclosure, cell_width, width + enclosure)
    enclosure = nm(rules.LVTN_4B_GATE_ENCLOSURE_UM)
    shapes.add("lvtn", 0, -enclosure, cell_width, width + enclosure)
    if POLARITIES[polarity]["well"]:
        enclosure = nm(rules.DIFFTAP_8_PDIFF_NWELL_ENCLOSURE_UM)
        shapes.add("nwell", min(0, x0 - enclosure), bottom, max(cell_width, x0 + diff_width + enclosure), top)

    # draw the gates and their contacts
    contact_x = []
    for gate_x0, gate_x1, net in gates:
        shapes.add("poly", x0 + gate_x0, -nm(rules.POLY_8_ENDCAP_UM), x0 + gate_x1, poly_top)
        count = _count(length - 2 * poly_side, CONTACT, CONTACT_PITCH)
        row = _centred_row((gate_x0 + gate_x1) / 2, count, CONTACT, CONTACT_PITCH)
        for cx in row:
            shapes.add("licon1", x0 + cx, contact_y0, x0 + cx + CONTACT, contact_y1)
        contact_x.append((row[0], row[-1] + CONTACT, net))
    shapes.add("npc", x0 + contact_x[0][0] - npc_enclosure, contact_y0 - npc_enclosure,
               x0 + contact_x[-1][1] + npc_enclosure, contact_y1 + npc_enclosure)

    # join each run of gates on one net with li1 and raise it to its strap
    runs = []
    for start, end, net in contact_x:
        if net is not None and runs and runs[-1][2] == net and runs[-1][3]:
            runs[-1][1] = end
        else:
            runs.append([start, end, net, net is not None])
    for start, end, net, active in runs:
        if not active:
            continue
        shapes.add("li1", x0 + start - li_end, contact_y0, x0 + end + li_end, contact_y1)
        riser_x0 = x0 + start
        mcon_y0 = centers[net] - MCON // 2
        shapes.add("li1", riser_x0, contact_y0, riser_x0 + MCON, mcon_y0 + MCON)
        shapes.add("mcon", riser_x0, mcon_y0, riser_x0 + MCON, mcon_y0 + MCON)

    # tie each dummy group to its outer column
    if dummies:
        left = contact_x[:dummies]
        right = contact_x[-dummies:]
        shapes.add("li1", x0 + columns[0], contact_y0, x0 + left[-1][1] + li_end, contact_y1)
        shapes.add("li1", x0 + right[0][0] - li_end, contact_y0, x0 + columns[-1] + CONTACT, contact_y1)

    # draw the contact columns down to the source strap or up to their own
    for index, cx in enumerate(columns):
        column_x0, column_x1 = x0 + cx, x0 + cx + CONTACT
        for cy in contact_rows:
            shapes.add("licon1", column_x0, cy, column_x1, cy + CONTACT)
        shapes.add("li1", column_x0, li_bottom, column_x1, contact_y1 if index in tied_up else li_top)
        for my in mcon_rows:
            shapes.add("mcon", column_x0, my, column_x1, my + MCON)
        net = nets[index]
        if net == source:
            shapes.add("met1", column_x0 - m1_side, strap_y[source][0], column_x1 + m1_side, column_m1_top)
        elif net == upper_nets[0]:
            shapes.add("met1", column_x0 - m1_side, column_m1_bottom, column_x1 + m1_side, strap_y[net][1])
        else:
            # jump over the lower straps on met2
            middle = column_x0 + CONTACT // 2
            via_y = column_m1_top - via_end
            shapes.add("met1", column_x0 - m1_side, column_m1_bottom, column_x1 + m1_side, column_m1_top)
            shapes.add("met1", middle - via_side, via_y - via_end, middle + via_side, via_y + via_end)
            shapes.add("met2", middle - via_side, via_y - via_end, middle + via_side, centers[net] + via_end)
            for y in (via_y, centers[net]):
                shapes.add("via", middle - via_half, y - via_half, middle + via_half, y + via_half)

    # draw the straps, a local one only over its own columns with a via landing beyond each end
    spans = {name: (METAL_MARGIN, cell_width - METAL_MARGIN) for name in strap_y}
    reach = snap_up(max(via_end, math.ceil(rules.M1_6_AREA_UM2 * 1e6 / STRAP_NM / 2)))
    for name in p["local_nets"]:
        own = [x0 + cx for index, cx in enumerate(columns) if nets[index] == name]
        spans[name] = (own[0] + CONTACT // 2 - reach, own[-1] + CONTACT // 2 + reach)
    for name, (y0, y1) in strap_y.items():
        shapes.add("met1", spans[name][0], y0, spans[name][1], y1)

    shapes = shapes.shifted(0, -bottom)
    pins = {name: (spans[name][0], y0 - bottom, spans[name][1], y1 - bottom) for name, (y0, y1) in strap_y.items()}
    return {"shapes": shapes, "pins": pins, "size": (cell_width, cell_height)}


def mos_lvt_cellname(params, polarity):
    p = mos_lvt_parameters(params)
    name = (f"{polarity}mos_lvt_w{p['finger_width']}_l{p['length']}_nf{p['fingers']}"
            f"_st{p['stack']}_dm{p['dummies']}")
    plain = ["S" if index % 2 == 0 else "D" for index in range(p["fingers"] + 1)]
    if (p["nets"], p["gates"], p["source"]) != (plain, ["G"] * p["fingers"], "S"):
        name += "_" + "_".join(p["nets"]) + "__" + "_".join(p["gates"])
    if p["local_nets"]:
        name += "__local_" + "_".join(p["local_nets"])
    return name


def nmos_lvt_layout(params):
    return mos_lvt_layout(params, "n")


def pmos_lvt_layout(params):
    return mos_lvt_layout(params, "p")


def nmos_lvt_cellname(params):
    return mos_lvt_cellname(params, "n")


def pmos_lvt_cellname(params):
    return mos_lvt_cellname(params, "p")


# Substrate and well taps

# Implant of each tap kind, and the well an n+ tap sits in
TAP_KINDS = {"p": {"implant": "psdm", "well": None}, "n": {"implant": "nsdm", "well": "nwell"}}


def tap_layout(params, kind):
    """Shapes, pins and size of a tap strip with a met1 rail, p+ to the substrate or n+ in an n-well."""
    cell_width = _length_um(params, "width_um")
    cell_height = _length_um(params, "height_um")
    tap_enclosure = nm(rules.LICON_7_TAP_ENCLOSURE_ONE_SIDE_UM)
    smallest = CONTACT + 2 * tap_enclosure + 2 * EDGE_MARGIN
    for key, value in (("width_um", cell_width), ("height_um", cell_height)):
        if value < smallest:
            raise ValueError(f"{key} = {value / 1000:g} um is below the minimum of {smallest / 1000:g} um")

    # draw the tap and its implant
    tap = (EDGE_MARGIN, EDGE_MARGIN, cell_width - EDGE_MARGIN, cell_height - EDGE_MARGIN)
    shapes = Shapes()
    shapes.add("tap", *tap)
    shapes.add(TAP_KINDS[kind]["implant"], 0, 0, cell_width, cell_height)
    if TAP_KINDS[kind]["well"]:
        enclosure = nm(rules.DIFFTAP_10_NTAP_NWELL_ENCLOSURE_UM)
        shapes.add("nwell", min(0, tap[0] - enclosure), min(0, tap[1] - enclosure),
                   max(cell_width, tap[2] + enclosure), max(cell_height, tap[3] + enclosure))

    # contact the tap with the licon.7 enclosure on every side
    columns = _centred_row(cell_width / 2, _count(tap[2] - tap[0] - 2 * tap_enclosure, CONTACT, CONTACT_PITCH),
                           CONTACT, CONTACT_PITCH)
    rows = _centred_row(cell_height / 2, _count(tap[3] - tap[1] - 2 * tap_enclosure, CONTACT, CONTACT_PITCH),
                        CONTACT, CONTACT_PITCH)
    for cx in columns:
        for cy in rows:
            shapes.add("licon1", cx, cy, cx + CONTACT, cy + CONTACT)
    li_end = nm(rules.LI_5_LICON_ENCLOSURE_ONE_SIDE_UM)
    li = shapes.add("li1", columns[0] - li_end, rows[0], columns[-1] + CONTACT + li_end, rows[-1] + CONTACT)

    # strap the contacts to a met1 rail
    mcon_columns = _centred_row(cell_width / 2, _count(li[2] - li[0], MCON, MCON_PITCH), MCON, MCON_PITCH)
    mcon_rows = _centred_row(cell_height / 2, _count(li[3] - li[1], MCON, MCON_PITCH), MCON, MCON_PITCH)
    for cx in mcon_columns:
        for cy in mcon_rows:
            shapes.add("mcon", cx, cy, cx + MCON, cy + MCON)
    m1_end = nm(rules.M1_5_MCON_ENCLOSURE_ONE_SIDE_UM)
    rail_side = (STRAP_NM - MCON) // 2
    rail = shapes.add("met1", mcon_columns[0] - m1_end, mcon_rows[0] - rail_side,
                      mcon_columns[-1] + MCON + m1_end, mcon_rows[-1] + MCON + rail_side)
    return {"shapes": shapes, "pins": {"TAP": rail}, "size": (cell_width, cell_height)}


def ptap_layout(params):
    return tap_layout(params, "p")


def ntap_layout(params):
    return tap_layout(params, "n")


def ptap_cellname(params):
    return f"ptap_w{_length_um(params, 'width_um')}_h{_length_um(params, 'height_um')}"


def ntap_cellname(params):
    return f"ntap_w{_length_um(params, 'width_um')}_h{_length_um(params, 'height_um')}"


# Via stack

# cut layer, cut size, cut space, (small, large) enclosure below, (small, large) enclosure above
CUT_RULES = {
    "li1": ("mcon", rules.CT_1_SIZE_UM, rules.CT_2_SPACE_UM, (rules.CT_4_LI_ENCLOSURE_UM,) * 2,
            (rules.M1_4_MCON_ENCLOSURE_UM, rules.M1_5_MCON_ENCLOSURE_ONE_SIDE_UM)),
    "met1": ("via", rules.VIA_1A_SIZE_UM, rules.VIA_2_SPACE_UM,
             (rules.VIA_4A_M1_ENCLOSURE_UM, rules.VIA_5A_M1_ENCLOSURE_ONE_SIDE_UM),
             (rules.M2_4_VIA_ENCLOSURE_UM, rules.M2_5_VIA_ENCLOSURE_ONE_SIDE_UM)),
    "met2": ("via2", rules.VIA2_1A_SIZE_UM, rules.VIA2_2_SPACE_UM,
             (rules.VIA2_4_M2_ENCLOSURE_UM, rules.VIA2_5_M2_ENCLOSURE_ONE_SIDE_UM),
             (rules.M3_4_VIA2_ENCLOSURE_UM,) * 2),
    "met3": ("via3", rules.VIA3_1_SIZE_UM, rules.VIA3_2_SPACE_UM,
             (rules.VIA3_4_M3_ENCLOSURE_UM, rules.VIA3_5_M3_ENCLOSURE_ONE_SIDE_UM),
             (rules.M4_3_VIA3_ENCLOSURE_UM,) * 2),
}
STACK = ("li1", "met1", "met2", "met3", "met4")
VERTICAL = {"li1": True, "met1": False, "met2": True, "met3": False, "met4": True}
MIN_AREA_UM2 = {"li1": rules.LI_6_AREA_UM2, "met1": rules.M1_6_AREA_UM2, "met2": rules.M2_6_AREA_UM2,
                "met3": rules.M3_6_AREA_UM2, "met4": rules.M4_4A_AREA_UM2}


def via_stack_parameters(params):
    bottom, top = params.get("from_layer"), params.get("to_layer")
    for key, value in (("from_layer", bottom), ("to_layer", top)):
        if value not in STACK:
            raise ValueError(f"{key} = {value!r} is not one of {', '.join(STACK)}")
    if STACK.index(top) <= STACK.index(bottom):
        raise ValueError(f"to_layer {top} must lie above from_layer {bottom}")
    size = params.get("size", (1, 1))
    if len(size) != 2 or any(not isinstance(count, int) or count < 1 for count in size):
        raise ValueError(f"size = {size!r} must be (columns, rows) of at least one cut each")
    return bottom, top, (int(size[0]), int(size[1]))


def via_stack_layout(params):
    """Cuts and landing pads from from_layer up to to_layer, centred on the origin."""
    bottom, top, (columns, rows) = via_stack_parameters(params)
    layers = STACK[STACK.index(bottom):STACK.index(top) + 1]
    # draw the cuts and find the landing each layer needs
    shapes = Shapes()
    half = {layer: [0, 0] for layer in layers}
    for lower in layers[:-1]:
        upper = STACK[STACK.index(lower) + 1]
        cut, size_um, space_um, below, above = CUT_RULES[lower]
        size, pitch = nm(size_um), nm(size_um) + nm(space_um)
        xs = _centred_row(0, columns, size, pitch)
        ys = _centred_row(0, rows, size, pitch)
        for cx in xs:
            for cy in ys:
                shapes.add(cut, cx, cy, cx + size, cy + size)
        extent = (xs[-1] + size, ys[-1] + size)
        for layer, (small, large) in ((lower, below), (upper, above)):
            along_x = nm(small if VERTICAL[layer] else large)
            along_y = nm(large if VERTICAL[layer] else small)
            half[layer][0] = max(half[layer][0], extent[0] + along_x)
            half[layer][1] = max(half[layer][1], extent[1] + along_y)
    # draw the landings, lengthened along the layer to meet its minimum area
    for layer in layers:
        half_x, half_y = half[layer]
        needed = rules.nm2(MIN_AREA_UM2[layer])
        if 4 * half_x * half_y <= needed:
            if VERTICAL[layer]:
                half_y = snap_up(needed / (4 * half_x) + 1)
            else:
                half_x = snap_up(needed / (4 * half_y) + 1)
        shapes.add(layer, -half_x, -half_y, half_x, half_y)
    pins = {"BOTTOM": _box_of(shapes, bottom), "TOP": _box_of(shapes, top)}
    box = np.array([box for _, box in shapes.rects])
    outline = (int(box[:, 0].min()), int(box[:, 1].min()), int(box[:, 2].max()), int(box[:, 3].max()))
    return {"shapes": shapes, "pins": pins, "size": (outline[2] - outline[0], outline[3] - outline[1]),
            "outline": outline}


def _box_of(shapes, layer):
    return next(box for name, box in shapes.rects if name == layer)


def via_stack_cellname(params):
    bottom, top, (columns, rows) = via_stack_parameters(params)
    return f"via_{bottom}_{top}_{columns}x{rows}"


# MiM capacitor

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"

# The bottom plate reaches past the capm on the left by a met3 strip that
# can land a via2 at capm.8 from the capm, and the BOT pin sits on it.
BOT_STRIP_NM = nm(rules.VIA2_1A_SIZE_UM + 2 * rules.M3_4_VIA2_ENCLOSURE_UM)


def mim_cap_parameters(params):
    """Checked capm width (along x) and length (along y) in nm."""
    for key in ("width_um", "length_um"):
        if params is None or key not in params:
            raise ValueError(f"{key} is missing")
    return (_length_um(params, "width_um", rules.MIM_SIDE_MIN_UM, rules.MIM_SIDE_MAX_UM),
            _length_um(params, "length_um", rules.MIM_SIDE_MIN_UM, rules.MIM_SIDE_MAX_UM))


def mim_cap_layout(params):
    """Shapes, pins and size of a MiM capacitor: capm on a met3 plate, the top plate raised to met4."""
    width, length = mim_cap_parameters(params)
    m3_enclosure = nm(rules.CAPM_3_M3_ENCLOSURE_UM)
    via_enclosure = nm(rules.CAPM_4_VIA3_ENCLOSURE_UM)
    via, via_pitch = nm(rules.VIA3_1_SIZE_UM), nm(rules.VIA3_1_SIZE_UM) + nm(rules.VIA3_2_SPACE_UM)
    m4_enclosure = nm(rules.M4_3_VIA3_ENCLOSURE_UM)

    # draw the bottom plate and the capm over it
    capm = (BOT_STRIP_NM + m3_enclosure, m3_enclosure, BOT_STRIP_NM + m3_enclosure + width, m3_enclosure + length)
    shapes = Shapes()
    plate = shapes.add("met3", 0, 0, capm[2] + m3_enclosure, capm[3] + m3_enclosure)
    shapes.add("capm", *capm)

    # fill the capm with via3 cuts at the capm.4 enclosure
    columns = _centred_row((capm[0] + capm[2]) / 2, _count(width - 2 * via_enclosure, via, via_pitch), via, via_pitch)
    rows = _centred_row((capm[1] + capm[3]) / 2, _count(length - 2 * via_enclosure, via, via_pitch), via, via_pitch)
    for cx in columns:
        for cy in rows:
            shapes.add("via3", cx, cy, cx + via, cy + via)

    # cover the cuts with the met4 top plate, kept inside the capm
    top = shapes.add("met4", columns[0] - m4_enclosure, rows[0] - m4_enclosure,
                     columns[-1] + via + m4_enclosure, rows[-1] + via + m4_enclosure)
    pins = {"TOP": top, "BOT": (0, 0, BOT_STRIP_NM, plate[3])}
    return {"shapes": shapes, "pins": pins, "size": (plate[2], plate[3]),
            "pin_layers": {"TOP": "met4", "BOT": "met3"}, "capm": capm}


def mim_cap_cellname(params):
    width, length = mim_cap_parameters(params)
    return f"mim_cap_w{width}_l{length}"


# xhigh_po poly resistor

POLY_RES_MODEL = "sky130_fd_pr__res_xhigh_po_0p35"
RES_WIDTH_NM = nm(rules.XHIGH_PO_0P35_WIDTH_UM)
RES_CONTACT_NM = nm(rules.LICON_1B_RESISTOR_CONTACT_WIDTH_UM)
RES_CONTACT_LENGTH_NM = nm(rules.LICON_1C_RESISTOR_CONTACT_LENGTH_UM)

# Each head holds one licon.1b by licon.1c contact from the marker edge, in
# poly that ends licon.8a beyond it, and Magic's xpc starts 0.08 um inside
# the marker, so the head meets its 2.16 um extension exactly.
RES_HEAD_NM = RES_CONTACT_LENGTH_NM + nm(rules.LICON_8A_POLY_ENCLOSURE_ONE_SIDE_UM)
RES_GAP_NM = max(nm(rules.POLY_9_RESISTOR_SPACE_UM),
                 nm(rules.LICON_2B_RESISTOR_CONTACT_SPACE_UM) - (RES_WIDTH_NM - RES_CONTACT_NM),
                 nm(rules.LI_3_SPACE_UM), nm(rules.M1_2_SPACE_UM))
RES_PITCH_NM = RES_WIDTH_NM + RES_GAP_NM
RES_RAIL_NM = MCON + 2 * nm(rules.M1_5_MCON_ENCLOSURE_ONE_SIDE_UM)


def poly_res_parameters(params):
    """Checked segment body length in nm, segments in series and strings in parallel."""
    if params is None or "length_um" not in params:
        raise ValueError("length_um is missing")
    length = _length_um(params, "length_um", minimum=rules.XHIGH_PO_LENGTH_MIN_UM)
    segments = _count_param(params, "segments", 1)
    parallel = _count_param(params, "parallel", 1, default=1)
    return length, segments, parallel


def poly_res_layout(params):
    """Shapes, pins and size of straight xhigh_po segments in series strings, joined on li1 at alternating ends."""
    length, segments, parallel = poly_res_parameters(params)
    contact_side = (RES_WIDTH_NM - RES_CONTACT_NM) // 2
    m1_space = nm(rules.M1_2_SPACE_UM)
    m1_end = nm(rules.M1_5_MCON_ENCLOSURE_ONE_SIDE_UM)
    heads = {"bottom": (-RES_HEAD_NM, 0), "top": (length, length + RES_HEAD_NM)}

    # draw the segments, their markers and contacts, left to right
    shapes = Shapes()
    count = segments * parallel
    xs = [index * RES_PITCH_NM for index in range(count)]
    for x in xs:
        shapes.add("poly", x, -RES_HEAD_NM, x + RES_WIDTH_NM, length + RES_HEAD_NM)
        shapes.add("poly.res", x, 0, x + RES_WIDTH_NM, length)
        shapes.add("licon1", x + contact_side, -RES_CONTACT_LENGTH_NM, x + contact_side + RES_CONTACT_NM, 0)
        shapes.add("licon1", x + contact_side, length, x + contact_side + RES_CONTACT_NM, length + RES_CONTACT_LENGTH_NM)

    # join each string's segments on li1 at alternating ends, and cover its two end heads
    ends = {"A": [], "B": []}
    for string in range(parallel):
        first = string * segments
        for position in range(segments - 1):
            y0, y1 = heads["top" if position % 2 == 0 else "bottom"]
            shapes.add("li1", xs[first + position], y0, xs[first + position + 1] + RES_WIDTH_NM, y1)
        last = first + segments - 1
        ends["A"].append((xs[first], "bottom"))
        ends["B"].append((xs[last], "bottom" if segments % 2 == 0 else "top"))
    for x, side in ends["A"] + ends["B"]:
        shapes.add("li1", x, heads[side][0], x + RES_WIDTH_NM, heads[side][1])

    # contact the end heads to met1 pads
    mcon_x = contact_side + (RES_CONTACT_NM - MCON) // 2
    rows = {side: _centred_row((y0 + y1) / 2, _count(RES_HEAD_NM - 2 * m1_end, MCON, MCON_PITCH), MCON, MCON_PITCH)
            for side, (y0, y1) in heads.items()}
    pads = {net: [[x, heads[side][0], x + RES_WIDTH_NM, heads[side][1]] for x, side in places]
            for net, places in ends.items()}
    for x, side in ends["A"] + ends["B"]:
        for cy in rows[side]:
            shapes.add("mcon", x + mcon_x, cy, x + mcon_x + MCON, cy + MCON)
    pins = {"A": tuple(pads["A"][0]), "B": tuple(pads["B"][-1])}

    # join the strings: A on a met1 rail below, B on a met1 rail above or, when it ends below too, on met2
    if parallel > 1:
        low_rail_top = -RES_HEAD_NM - m1_space
        for pad in pads["A"]:
            pad[1] = low_rail_top - RES_RAIL_NM
        pins["A"] = shapes.add("met1", xs[0], low_rail_top - RES_RAIL_NM, pads["A"][-1][2], low_rail_top)
        if segments % 2 == 1:
            high_rail_bottom = length + RES_HEAD_NM + m1_space
            for pad in pads["B"]:
                pad[3] = high_rail_bottom + RES_RAIL_NM
            pins["B"] = shapes.add("met1", pads["B"][0][0], high_rail_bottom, xs[-1] + RES_WIDTH_NM,
                                   high_rail_bottom + RES_RAIL_NM)
        else:
            via_half = nm(rules.VIA_1A_SIZE_UM) // 2
            via_y = -RES_HEAD_NM // 2
            middles = [pad[0] + RES_WIDTH_NM // 2 for pad in pads["B"]]
            for middle in middles:
                shapes.add("via", middle - via_half, via_y - via_half, middle + via_half, via_y + via_half)
            side = via_half + nm(rules.M2_4_VIA_ENCLOSURE_UM)
            end = via_half + nm(rules.M2_5_VIA_ENCLOSURE_ONE_SIDE_UM)
            shapes.add("met2", middles[0] - end, via_y - side, middles[-1] + end, via_y + side)
    for pad in pads["A"] + pads["B"]:
        shapes.add("met1", *pad)

    # draw the implants and markers over every segment
    poly = (xs[0], -RES_HEAD_NM, xs[-1] + RES_WIDTH_NM, length + RES_HEAD_NM)
    shapes.add("npc", *_grow_box(poly, nm(rules.RPM_5_NPC_ENCLOSURE_UM)))
    shapes.add("psdm", *_grow_box(poly, nm(rules.RPM_4_PSDM_ENCLOSURE_UM)))
    urpm = list(_grow_box(poly, nm(rules.RPM_3_RESISTOR_ENCLOSURE_UM)))
    short = nm(rules.URPM_1A_WIDTH_UM) - (urpm[2] - urpm[0])
    if short > 0:
        urpm[0] -= snap_up(short / 2)
        urpm[2] += snap_up(short / 2)
    shapes.add("urpm", *urpm)

    # put the origin at the lower left of everything drawn
    box = np.array([box for _, box in shapes.rects])
    x0, y0 = int(box[:, 0].min()), int(box[:, 1].min())
    x1, y1 = int(box[:, 2].max()), int(box[:, 3].max())
    shapes = shapes.shifted(-x0, -y0)
    pins = {net: (b[0] - x0, b[1] - y0, b[2] - x0, b[3] - y0) for net, b in pins.items()}
    return {"shapes": shapes, "pins": pins, "size": (x1 - x0, y1 - y0),
            "poly": (poly[0] - x0, poly[1] - y0, poly[2] - x0, poly[3] - y0)}


def _grow_box(box, by):
    return box[0] - by, box[1] - by, box[2] + by, box[3] + by


def poly_res_cellname(params):
    length, segments, parallel = poly_res_parameters(params)
    return f"poly_res_l{length}_s{segments}_p{parallel}"


# laygo2 templates

PIN_LAYERS = {"nmos_lvt": "met1", "pmos_lvt": "met1", "ptap": "met1", "ntap": "met1"}


def make_template(template_name, layout, cellname, origin_at_zero=True):
    # A via stack is drawn about its centre, so that a routing grid can drop
    # it on a track crossing.
    def bbox(params):
        built = layout(params)
        if origin_at_zero:
            return np.array([[0, 0], list(built["size"])])
        x0, y0, x1, y1 = built["outline"]
        return np.array([[x0, y0], [x1, y1]])

    def pins(params):
        built = layout(params)
        layers = built.get("pin_layers", {})
        return {key: Pin(xy=np.array([[box[0], box[1]], [box[2], box[3]]]),
                         layer=[layers.get(key) or _pin_layer(template_name, key, params), "pin"], netname=key, name=key)
                for key, box in built["pins"].items()}

    def generate(name=None, shape=None, pitch=None, transform="R0", netmap=None, params=None):
        built = layout(params)
        elements = {}
        # a shape layer may name its purpose, as poly.res does
        for index, (layer, box) in enumerate(built["shapes"].rects):
            layer_name, _, purpose = layer.partition(".")
            purpose = purpose or "drawing"
            elements[f"{layer_name}_{purpose}_{index}"] = Rect(xy=np.array([[box[0], box[1]], [box[2], box[3]]]),
                                                               layer=[layer_name, purpose])
        return VirtualInstance(name=name, libname=LIBRARY, cellname=cellname(params), xy=np.array([0, 0]),
                               native_elements=elements, shape=shape, pitch=pitch, transform=transform,
                               unit_size=np.array(built["size"]), pins=pins(params), params=dict(params))

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name=template_name)


def _pin_layer(template, key, params):
    if template == "via_stack":
        bottom, top, _ = via_stack_parameters(params)
        return bottom if key == "BOTTOM" else top
    return PIN_LAYERS.get(template, "met1")


nmos_lvt = make_template("nmos_lvt", nmos_lvt_layout, nmos_lvt_cellname)
pmos_lvt = make_template("pmos_lvt", pmos_lvt_layout, pmos_lvt_cellname)
ptap = make_template("ptap", ptap_layout, ptap_cellname)
ntap = make_template("ntap", ntap_layout, ntap_cellname)
via_stack = make_template("via_stack", via_stack_layout, via_stack_cellname, origin_at_zero=False)
mim_cap = make_template("mim_cap", mim_cap_layout, mim_cap_cellname)
poly_res = make_template("poly_res", poly_res_layout, poly_res_cellname)
