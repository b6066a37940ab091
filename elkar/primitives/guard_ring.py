# Guard ring primitive

import numpy as np

from elkar.tech.sky130 import rules
from elkar.tech.sky130.rules import nm, snap_down
from elkar.tech.sky130.templates import CONTACT, EDGE_MARGIN, MCON, Shapes, make_template

# Every ELKAR template keeps its diffusion and taps EDGE_MARGIN inside its
# outline, so a ring this far outside the outline sits at difftap.3 from them.
RING_SPACE_NM = nm(rules.DIFFTAP_3_SPACE_UM) - EDGE_MARGIN
TAP_ENCLOSURE_NM = nm(rules.LICON_7_TAP_ENCLOSURE_ONE_SIDE_UM)
RING_WIDTH_NM = CONTACT + 2 * TAP_ENCLOSURE_NM
RAIL_WIDTH_NM = MCON + 2 * nm(rules.M1_5_MCON_ENCLOSURE_ONE_SIDE_UM)

# A bar across the ring keeps the ring's spacing on both sides, so the box
# gives up this much height to it
BAR_SPAN_NM = 2 * RING_SPACE_NM + RING_WIDTH_NM

# Contacts are spread a little wider than their minimum pitch, so that
# rounding each one to the grid never closes a space below the rule.
LICON_PITCH_NM = CONTACT + nm(rules.LICON_2_SPACE_UM) + rules.GRID_NM
MCON_PITCH_NM = MCON + nm(rules.CT_2_SPACE_UM) + rules.GRID_NM

KINDS = {
    "p": {"implant": "psdm", "well": False},
    "n": {"implant": "nsdm", "well": True},
}


def spread(start, end, pitch):
    """Grid points from start to end inclusive, as many as fit at pitch or wider."""
    intervals = max(1, (end - start) // pitch)
    return [start + snap_down((end - start) * index / intervals) for index in range(intervals)] + [end]


def _cuts(shapes, layer, size, pitch, centre_line):
    """Square cuts over the corners and along every side of a rectangular centre line."""
    left, bottom, right, top = centre_line
    half = size // 2
    places = [(x, y) for x in spread(left, right, pitch) for y in (bottom, top)]
    places += [(x, y) for y in spread(bottom, top, pitch)[1:-1] for x in (left, right)]
    for x, y in places:
        shapes.add(layer, x - half, y - half, x + half, y + half)


def _frame(shapes, layer, outer, inner):
    """Four overlapping strips between an outer and an inner box."""
    (x0, y0, x1, y1), (i0, j0, i1, j1) = outer, inner
    shapes.add(layer, x0, y0, x1, j0)
    shapes.add(layer, x0, j1, x1, y1)
    shapes.add(layer, x0, y0, i0, y1)
    shapes.add(layer, i1, y0, x1, y1)


def _grow(box, by):
    return box[0] - by, box[1] - by, box[2] + by, box[3] + by


def guard_ring_parameters(params):
    """Kind, inner width and height in nm, and the heights in nm of the bars across the ring."""
    kind = params.get("kind")
    if kind not in KINDS:
        raise ValueError(f"kind = {kind!r} must be 'p' (p+ tap) or 'n' (n+ tap in n-well)")
    sizes = []
    for key in ("inner_width_um", "inner_height_um"):
        try:
            value = nm(float(params[key]))
        except KeyError:
            raise ValueError(f"{key} is missing") from None
        except (TypeError, ValueError):
            raise ValueError(f"{key} = {params[key]!r} is not a length on the {rules.GRID_UM} um grid") from None
        if value <= 0:
            raise ValueError(f"{key} = {params[key]!r} must be positive")
        sizes.append(value)
    width, height = sizes
    bars = params.get("bars_um", [])
    if isinstance(bars, (str, int, float)):
        raise ValueError(f"bars_um = {bars!r} must be a list of heights in um")
    heights = []
    for value in bars:
        try:
            heights.append(nm(float(value)))
        except (TypeError, ValueError):
            raise ValueError(f"bars_um holds {value!r}, which is not a length on the {rules.GRID_UM} um grid") from None
    floor = 0
    for bar in heights:
        if bar <= floor or bar + BAR_SPAN_NM >= height:
            raise ValueError(f"bars_um = {list(bars)} must rise from the bottom with {BAR_SPAN_NM / 1000:g} um "
                             f"between them and leave room below the top at {height / 1000:g} um")
        floor = bar + BAR_SPAN_NM
    return kind, width, height, heights


def guard_ring_layout(params):
    """A closed tap ring around the box (0, 0, width, height), contacted along every side.

    Each bar crosses the ring above the height it is given, with the ring's
    spacing below and above it, which makes one ring around each part of
    the box.
    """
    kind, width, height, bars = guard_ring_parameters(params)
    shapes = Shapes()

    # draw the tap frame at the rule spacing, its implant reaching in to meet the templates' own
    inner = _grow((0, 0, width, height), RING_SPACE_NM)
    outer = _grow(inner, RING_WIDTH_NM)
    _frame(shapes, "tap", outer, inner)
    enclosure = nm(rules.NSD_5B_TAP_ENCLOSURE_UM)
    _frame(shapes, KINDS[kind]["implant"], _grow(outer, enclosure), (0, 0, width, height))
    if KINDS[kind]["well"]:
        well = _grow(outer, nm(rules.DIFFTAP_10_NTAP_NWELL_ENCLOSURE_UM))
        shapes.add("nwell", *well)

    # place contacts on the centre line, over the corners and along every side
    left, bottom = outer[0] + RING_WIDTH_NM // 2, outer[1] + RING_WIDTH_NM // 2
    right, top = outer[2] - RING_WIDTH_NM // 2, outer[3] - RING_WIDTH_NM // 2
    _cuts(shapes, "licon1", CONTACT, LICON_PITCH_NM, (left, bottom, right, top))

    # run li1 over the contacts and strap it to a met1 rail
    li_half = CONTACT // 2 + nm(rules.LI_5_LICON_ENCLOSURE_ONE_SIDE_UM)
    _frame(shapes, "li1", (left - li_half, bottom - li_half, right + li_half, top + li_half),
           (left + li_half, bottom + li_half, right - li_half, top - li_half))
    _cuts(shapes, "mcon", MCON, MCON_PITCH_NM, (left, bottom, right, top))
    rail = RAIL_WIDTH_NM // 2
    _frame(shapes, "met1", (left - rail, bottom - rail, right + rail, top + rail),
           (left + rail, bottom + rail, right - rail, top - rail))

    pins = {
        "TAP": (left - rail, bottom - rail, right + rail, bottom + rail),
        "TAP_TOP": (left - rail, top - rail, right + rail, top + rail),
        "TAP_LEFT": (left - rail, bottom - rail, left + rail, top + rail),
        "TAP_RIGHT": (right - rail, bottom - rail, right + rail, top + rail),
    }

    # draw each bar as a side of the ring, its contacts a pitch clear of the sides' own
    for index, bar in enumerate(bars):
        tap = (inner[0], bar + RING_SPACE_NM, inner[2], bar + RING_SPACE_NM + RING_WIDTH_NM)
        shapes.add("tap", *tap)
        shapes.add(KINDS[kind]["implant"], 0, bar, width, bar + BAR_SPAN_NM)
        middle = (tap[1] + tap[3]) // 2
        for layer, size, pitch in (("licon1", CONTACT, LICON_PITCH_NM), ("mcon", MCON, MCON_PITCH_NM)):
            for x in spread(left + pitch, right - pitch, pitch):
                shapes.add(layer, x - size // 2, middle - size // 2, x + size // 2, middle + size // 2)
        shapes.add("li1", left - li_half, middle - li_half, right + li_half, middle + li_half)
        pins[f"TAP_BAR{index + 1}"] = shapes.add("met1", left - rail, middle - rail, right + rail, middle + rail)

    well_outline = _grow(outer, nm(rules.DIFFTAP_10_NTAP_NWELL_ENCLOSURE_UM)) if KINDS[kind]["well"] else outer
    size = (well_outline[2] - well_outline[0], well_outline[3] - well_outline[1])
    return {"shapes": shapes, "pins": pins, "size": size, "outline": well_outline}


def guard_ring_cellname(params):
    kind, width, height, bars = guard_ring_parameters(params)
    return f"guard_ring_{kind}_w{width}_h{height}" + "".join(f"_b{bar}" for bar in bars)


guard_ring_template = make_template("guard_ring", guard_ring_layout, guard_ring_cellname, origin_at_zero=False)


def ring_margin_nm(kind="p"):
    """How far the ring's outline reaches beyond the box it encloses."""
    margin = RING_SPACE_NM + RING_WIDTH_NM
    if KINDS[kind]["well"]:
        margin += nm(rules.DIFFTAP_10_NTAP_NWELL_ENCLOSURE_UM)
    return margin


def guard_ring(design, box, kind="p", name="RING", bars=()):
    """Place a closed tap ring around box (x0, y0, x1, y1) in nm, with a bar above each y in bars, and return it."""
    x0, y0, x1, y1 = (int(value) for value in box)
    params = {"kind": kind, "inner_width_um": (x1 - x0) / 1000, "inner_height_um": (y1 - y0) / 1000}
    if bars:
        params["bars_um"] = [(int(y) - y0) / 1000 for y in bars]
    instance = guard_ring_template.generate(name=name, params=params)
    instance.xy = np.array([x0, y0])
    design.append(instance)
    return instance
