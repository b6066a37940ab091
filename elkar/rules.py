# ELKAR ring and dummy rule

import argparse
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

# The rule keeps its own copy of the kit layer map so that a wrong number in
# the generators cannot hide itself from the check.
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon1": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "nsdm": (93, 44), "psdm": (94, 20),
}
WIRING = ("licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5")
GDS_HEADER = b"\x00\x06\x00\x02"

GRID_UM = 0.005
CONTACT_PITCH_UM = 0.17 + 0.17  # licon.1 + licon.2
MAX_CONTACT_GAP_UM = 1.5 * CONTACT_PITCH_UM
MIN_GRID = 3
MIN_NOTED_GATES = MIN_GRID * MIN_GRID
CHANNEL_MAX_PITCHES = 2
MAX_REPEAT = 4
SIDES = ("bottom", "top", "left", "right")


class InputError(Exception):
    """The file cannot be checked at all."""


@dataclass
class Gate:
    polarity: str
    width_steps: int
    length_steps: int
    x: int
    y: int
    nets: tuple


@dataclass
class Ring:
    kind: str
    outer: kdb.DBox
    inner: kdb.DBox
    contacts: int = None
    largest_gap_um: float = 0.0


@dataclass
class Array:
    polarity: str
    width_um: float
    length_um: float
    columns: int
    rows: int
    pitch_x_um: float
    pitch_y_um: float
    origin: kdb.DPoint
    gates_per_unit: int = 1
    channel_x_um: float = None
    channel_y_um: float = None
    repeat_x_um: tuple = None
    repeat_y_um: tuple = None
    actives: int = 0
    dummies: int = 0
    empty: int = 0
    ring: Ring = None
    failures: list = field(default_factory=list)

    @property
    def positions(self):
        return self.columns * self.rows

    @property
    def label(self):
        units = f" units of {self.gates_per_unit} gates" if self.gates_per_unit > 1 else ""
        return f"array of {self.columns} x {self.rows}{units} {self.polarity} W {self.width_um:g} L {self.length_um:g}"


@dataclass
class Result:
    path: Path
    cell: str
    devices: int = 0
    problems: list = field(default_factory=list)
    notes: list = field(default_factory=list)
    arrays: list = field(default_factory=list)

    @property
    def failures(self):
        return self.problems + [failure for array in self.arrays for failure in array.failures]

    @property
    def passed(self):
        return not self.failures


# Reading

def read_top(path):
    """Layout of a GDS file and its single top cell, flattened in memory."""
    path = Path(path)
    if not path.exists():
        raise InputError("no such file")
    if not path.is_file():
        raise InputError("not a file")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise InputError("not a GDS file (no GDS header record)")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"cannot read the GDS ({str(error).strip()})") from None
    tops = layout.top_cells()
    if not tops:
        raise InputError("no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise InputError(f"{len(tops)} top cells ({names}); the rule needs exactly one")
    top = tops[0]
    top.flatten(True)
    return layout, top


# Extraction

class Extraction:
    def __init__(self, layout, top):
        self.layout = layout
        self.dbu = layout.dbu
        self.netlist_extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
        self.deep = {name: self.netlist_extractor.make_layer(self.index(name), name)
                     for name in ("nwell", "diff", "tap", "poly") + WIRING}
        self.flat = {name: kdb.Region(top.begin_shapes_rec(self.index(name)))
                     for name in ("nwell", "diff", "tap", "licon1", "nsdm", "psdm")}
        self.diffusion = self.flat["diff"].merged()
        self.diffusion_index = None
        self.taps = list(self.flat["tap"].merged().each())
        self.gates = self.extract()

    def index(self, name):
        return self.layout.layer(*LAYERS[name])

    def extract(self):
        extractor, deep = self.netlist_extractor, self.deep
        source_drain = deep["diff"] - deep["poly"]
        gate = deep["poly"] & deep["diff"]
        pieces = {
            "nfet": (gate - deep["nwell"], source_drain - deep["nwell"]),
            "pfet": (gate & deep["nwell"], source_drain & deep["nwell"]),
        }

        # Extract one device per gate
        for polarity, (gates, diffusion) in pieces.items():
            extractor.register(gates, f"{polarity}_gate")
            extractor.register(diffusion, f"{polarity}_sd")
            device_extractor = kdb.DeviceExtractorMOS3Transistor(polarity)
            extractor.extract_devices(device_extractor, {"SD": diffusion, "G": gates, "P": deep["poly"]})

        # Connect layers up the stack
        for gates, diffusion in pieces.values():
            extractor.connect(diffusion)
            extractor.connect(diffusion, deep["licon1"])
        for name in ("tap", "poly") + WIRING:
            extractor.connect(deep[name])
        extractor.connect(deep["tap"], deep["licon1"])
        extractor.connect(deep["poly"], deep["licon1"])
        for lower, upper in zip(WIRING, WIRING[1:]):
            extractor.connect(deep[lower], deep[upper])
        extractor.extract_netlist()

        # Record gates with nets
        gates = []
        for circuit in extractor.netlist().each_circuit():
            for device in circuit.each_device():
                # The MOS extractor places each device at the centre of its gate box.
                centre = device.trans.disp
                nets = tuple(device.net_for_terminal(terminal) for terminal in range(3))
                gates.append(Gate(
                    polarity=device.device_class().name,
                    width_steps=round(device.parameter("W") / GRID_UM),
                    length_steps=round(device.parameter("L") / GRID_UM),
                    # Keep centres in half database units: a gate an odd number of units wide has its centre between two.
                    x=round(2 * centre.x / self.dbu),
                    y=round(2 * centre.y / self.dbu),
                    nets=tuple(net.cluster_id if net else None for net in nets),
                ))
        return gates

    def diffusion_of(self, gate):
        """Index of the merged diffusion polygon under a gate centre, or None."""
        if self.diffusion_index is None:
            self.diffusion_index = list(self.diffusion.each())
        centre = kdb.Point(gate.x // 2, gate.y // 2)
        for index, polygon in enumerate(self.diffusion_index):
            if polygon.inside(centre):
                return index
        return None

    def tap_between(self, first, second):
        """True if tap lies on the straight line between two sites of one row or column."""
        left, right = sorted((first.x // 2, second.x // 2))
        bottom, top = sorted((first.y // 2, second.y // 2))
        line = kdb.Region(kdb.Box(left, bottom, max(right, left + 1), max(top, bottom + 1)))
        return not self.flat["tap"].interacting(line).is_empty()

    def problems(self):
        serious = (kdb.LogEntryData.Warning, kdb.LogEntryData.Error)
        return [entry.message for entry in self.netlist_extractor.each_log_entry() if entry.severity in serious]

    def um(self, half_units):
        return half_units * self.dbu / 2

    def net_at(self, polygon):
        """Net of the tap at a point inside a tap polygon."""
        piece = polygon.decompose_convex()[0]
        points = list(piece.each_point())
        point = kdb.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))
        net = self.netlist_extractor.probe_net(self.deep["tap"], point)
        return net.cluster_id if net else None


# Arrays

@dataclass
class Site:
    """One position of a candidate array: a single gate or a unit of several gates."""
    x: int
    y: int
    gates: list


def signature(gates):
    """Gate offsets from the lowest, leftmost gate, so that equal units compare equal."""
    first = min(gates, key=lambda gate: (gate.y, gate.x))
    return tuple(sorted((gate.x - first.x, gate.y - first.y) for gate in gates)), first


def units_of(parts):
    """Sites from groups of gates, split by unit shape; a list of site lists, one per shape."""
    shapes = defaultdict(list)
    for gates in parts:
        shape, first = signature(gates)
        shapes[shape].append(Site(first.x, first.y, sorted(gates, key=lambda gate: (gate.y, gate.x))))
    return list(shapes.values())


def single_gates(extraction, gates):
    return [[Site(gate.x, gate.y, [gate]) for gate in gates]]


def diffusion_units(extraction, gates):
    """Units of two or more gates that share one merged diffusion."""
    owners = defaultdict(list)
    for gate in gates:
        owners[extraction.diffusion_of(gate)].append(gate)
    return units_of([members for owner, members in owners.items() if owner is not None and len(members) > 1])


def pitch_units(extraction, gates, along):
    """Units of gates joined by the finest step of their line.

    A line of one even pitch becomes a single unit, which can never fill a
    grid, so such lines are left to the single-gate pass that runs before.
    """
    across = "y" if along == "x" else "x"
    parent = {id(gate): gate for gate in gates}
    links = defaultdict(set)
    lines = defaultdict(list)
    for gate in gates:
        lines[getattr(gate, across)].append(gate)
    for members in lines.values():
        members.sort(key=lambda gate: getattr(gate, along))
        steps = [getattr(second, along) - getattr(first, along) for first, second in zip(members, members[1:])]
        if not steps:
            continue
        finest = min(steps)
        for position, step in enumerate(steps):
            if step == finest:
                links[id(members[position])].add(id(members[position + 1]))
                links[id(members[position + 1])].add(id(members[position]))

    # Collect joined gates into units
    parts, seen = [], set()
    for gate in gates:
        if id(gate) in seen or not links[id(gate)]:
            continue
        part, stack = [], [id(gate)]
        while stack:
            key = stack.pop()
            if key in seen:
                continue
            seen.add(key)
            part.append(parent[key])
            stack.extend(links[key])
        parts.append(part)
    return units_of(parts)


# Unit passes in order: shared diffusions first, so that the fingers of a unit
# never read as a small array of their own, then single gates, then fingers
# on separate diffusions joined by their finer pitch.
PASSES = (
    diffusion_units,
    single_gates,
    lambda extraction, gates: pitch_units(extraction, gates, "x"),
    lambda extraction, gates: pitch_units(extraction, gates, "y"),
)


def clusters(sites, blocked):
    """Split sites into groups linked along rows and columns.

    Mutual nearest neighbours are linked. A step wider than both of its
    neighbouring steps is linked too if it is under CHANNEL_MAX_PITCHES of the
    narrower one and blocked() finds no tap between the two sites, so that a
    routing channel does not split an array while a guard ring between two
    arrays still does.
    """
    parent = list(range(len(sites)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    # Link neighbours line by line
    for along, across in (("x", "y"), ("y", "x")):
        lines = defaultdict(list)
        for index, site in enumerate(sites):
            lines[getattr(site, across)].append(index)
        for members in lines.values():
            members.sort(key=lambda index: getattr(sites[index], along))
            places = [getattr(sites[index], along) for index in members]
            steps = [second - first for first, second in zip(places, places[1:])]
            for position, step in enumerate(steps):
                before = steps[position - 1] if position > 0 else step
                after = steps[position + 1] if position + 1 < len(steps) else step
                first, second = sites[members[position]], sites[members[position + 1]]
                nearest = step <= before and step <= after
                channel = step < CHANNEL_MAX_PITCHES * min(before, after) and not blocked(first, second)
                if nearest or channel:
                    parent[root(members[position])] = root(members[position + 1])

    groups = defaultdict(list)
    for index, site in enumerate(sites):
        groups[root(index)].append(site)
    return list(groups.values())


@dataclass
class Axis:
    pitch: int
    index: dict
    channel: int = None
    repeat: tuple = None


def axis_grid(values, snap):
    """Grid of sorted distinct values along one axis, or None if they are not regular.

    Every step must be a whole number of pitches, within one snap per pitch,
    except at most one wider channel, which counts as the whole pitches it
    holds. Failing that, the steps may repeat a pattern of up to MAX_REPEAT
    steps at least twice over, as mirrored cells do, and every value is then
    one position.
    """
    steps = [second - first for first, second in zip(values, values[1:])]
    pitch = min(steps)
    indices, channels = [0], []
    for step in steps:
        count = round(step / pitch)
        if abs(step - count * pitch) > snap * count:
            channels.append(step)
            count = step // pitch
        indices.append(indices[-1] + count)
    if len(channels) <= 1:
        return Axis(pitch, dict(zip(values, indices)), channel=channels[0] if channels else None)

    # Read repeating steps
    for length in range(2, MAX_REPEAT + 1):
        if len(steps) >= 2 * length and all(abs(step - steps[position + length]) <= snap
                                            for position, step in enumerate(steps[:-length])):
            return Axis(pitch, {value: position for position, value in enumerate(values)}, repeat=tuple(steps[:length]))
    return None


def grid_array(extraction, key, sites):
    """Array and its places {(column, row): Site} if the sites fill a regular grid of at least 3 x 3, else None."""
    xs = sorted({site.x for site in sites})
    ys = sorted({site.y for site in sites})
    if len(xs) < MIN_GRID or len(ys) < MIN_GRID:
        return None
    snap = round(2 * GRID_UM / extraction.dbu)
    along_x, along_y = axis_grid(xs, snap), axis_grid(ys, snap)
    if along_x is None or along_y is None:
        return None
    polarity, width_steps, length_steps = key
    array = Array(
        polarity=polarity, width_um=round(width_steps * GRID_UM, 3), length_um=round(length_steps * GRID_UM, 3),
        columns=max(along_x.index.values()) + 1, rows=max(along_y.index.values()) + 1,
        pitch_x_um=extraction.um(along_x.pitch), pitch_y_um=extraction.um(along_y.pitch),
        origin=kdb.DPoint(extraction.um(xs[0]), extraction.um(ys[0])),
        gates_per_unit=len(sites[0].gates),
        channel_x_um=extraction.um(along_x.channel) if along_x.channel else None,
        channel_y_um=extraction.um(along_y.channel) if along_y.channel else None,
        repeat_x_um=tuple(extraction.um(step) for step in along_x.repeat) if along_x.repeat else None,
        repeat_y_um=tuple(extraction.um(step) for step in along_y.repeat) if along_y.repeat else None,
    )
    return array, {(along_x.index[site.x], along_y.index[site.y]): site for site in sites}


def unplaced_note(extraction, key, gates):
    polarity, width_steps, length_steps = key
    xs, ys = [extraction.um(gate.x) for gate in gates], [extraction.um(gate.y) for gate in gates]
    if len(set(ys)) == 1:
        shape = "lie in one row"
    elif len(set(xs)) == 1:
        shape = "lie in one column"
    else:
        shape = f"fill no regular grid of {MIN_GRID} x {MIN_GRID} or more"
    return (f"{len(gates)} {polarity} W {width_steps * GRID_UM:g} L {length_steps * GRID_UM:g} gates between "
            f"({min(xs):g}, {min(ys):g}) and ({max(xs):g}, {max(ys):g}) um {shape}, "
            f"so no ring or dummy is checked for them")


def find_arrays(extraction, result):
    """Arrays as (Array, {(column, row): Site}) from equal gates or units on a regular grid of at least 3 x 3."""
    groups = defaultdict(list)
    for gate in extraction.gates:
        groups[(gate.polarity, gate.width_steps, gate.length_steps)].append(gate)

    found = []
    for key, members in sorted(groups.items()):
        left = list(members)
        for units in PASSES:
            for sites in units(extraction, left):
                for cluster in clusters(sites, extraction.tap_between):
                    grid = grid_array(extraction, key, cluster)
                    if grid is None:
                        continue
                    found.append(grid)
                    taken = {id(gate) for site in cluster for gate in site.gates}
                    left = [gate for gate in left if id(gate) not in taken]

        # Name equal gates that no pass could place
        if len(left) >= MIN_NOTED_GATES:
            result.notes.append(unplaced_note(extraction, key, left))
    return sorted(found, key=lambda item: (item[0].polarity, item[0].width_um, item[0].length_um,
                                           item[0].origin.y, item[0].origin.x))


# Guard ring

def bounds(points):
    box = kdb.Box()
    for point in points:
        box += point
    return box


def rectangle(points):
    """Box of a contour if the contour is a plain rectangle, else None."""
    points = list(points)
    box = bounds(points)
    corners = all(point.x in (box.left, box.right) and point.y in (box.bottom, box.top) for point in points)
    return box if len(points) == 4 and corners else None


def ring_kind(extraction, polygon):
    ring = kdb.Region(polygon)
    flat = extraction.flat
    if (ring - flat["psdm"]).is_empty() and (ring & flat["nwell"]).is_empty():
        return "p+"
    if (ring - flat["nsdm"]).is_empty() and (ring - flat["nwell"]).is_empty():
        return "n+"
    return "mixed"


def enclosing_rings(extraction, diffusion_box):
    """Tap polygons with a hole around the box, as (polygon, hole box)."""
    rings = []
    for polygon in extraction.taps:
        for hole in range(polygon.holes()):
            hole_box = bounds(polygon.each_point_hole(hole))
            if hole_box.contains(diffusion_box.p1) and hole_box.contains(diffusion_box.p2):
                rings.append((polygon, hole_box))
    return rings


def contact_gaps(extraction, polygon, outer, inner):
    """Contacts in the ring and the largest centre gap on each side, in um."""
    contacts = extraction.flat["licon1"].dup()
    contacts.merged_semantics = False
    centres = [contact.bbox().center() for contact in contacts.inside(kdb.Region(polygon)).each()]
    sides = {
        "bottom": ([c.x for c in centres if c.y <= inner.bottom], outer.left, outer.right),
        "top": ([c.x for c in centres if c.y >= inner.top], outer.left, outer.right),
        "left": ([c.y for c in centres if c.x <= inner.left], outer.bottom, outer.top),
        "right": ([c.y for c in centres if c.x >= inner.right], outer.bottom, outer.top),
    }
    gaps = {}
    for side, (places, start, end) in sides.items():
        if not places:
            gaps[side] = None
            continue
        places.sort()
        between = max((second - first for first, second in zip(places, places[1:])), default=0)
        to_end = max(places[0] - start, end - places[-1])
        gaps[side] = (between * extraction.dbu, to_end * extraction.dbu)
    return len(centres), gaps


def check_ring(extraction, array, places):
    """Find the guard ring of an array and check its type, shape and contacts; return the ring polygon."""
    wanted = "p+" if array.polarity == "nfet" else "n+"
    markers = kdb.Region()
    for site in places.values():
        for gate in site.gates:
            markers.insert(kdb.Box(gate.x // 2, gate.y // 2, gate.x // 2 + 1, gate.y // 2 + 1))
    diffusion_box = extraction.diffusion.interacting(markers).bbox()

    # Pick the innermost ring
    rings = [(ring_kind(extraction, polygon), polygon, hole) for polygon, hole in enclosing_rings(extraction, diffusion_box)]
    if not rings:
        array.failures.append(f"{array.label} has no closed guard ring")
        return None
    kind, polygon, hole = min(rings, key=lambda ring: (ring[0] != wanted, ring[2].area()))

    outer = rectangle(polygon.each_point_hull())
    inner = rectangle(polygon.each_point_hole(0)) if polygon.holes() == 1 else None
    array.ring = Ring(kind=kind, outer=(outer or polygon.bbox()).to_dtype(extraction.dbu),
                      inner=(inner or hole).to_dtype(extraction.dbu))
    if kind != wanted:
        found = "a guard ring that is neither p+ nor n+" if kind == "mixed" else f"a {kind} guard ring"
        array.failures.append(f"{array.label} has {found}, needs {wanted}")
    if outer is None or inner is None:
        array.failures.append(f"{array.label} has a guard ring that is not rectangular; the rule reads only rectangular rings")
        return polygon

    # Check contacts along every side
    array.ring.contacts, gaps = contact_gaps(extraction, polygon, outer, inner)
    for side in SIDES:
        if gaps[side] is None:
            array.failures.append(f"{array.label} ring has no contacts on the {side} side")
            continue
        between, to_end = gaps[side]
        array.ring.largest_gap_um = max(array.ring.largest_gap_um, between, to_end)
        if between > MAX_CONTACT_GAP_UM + 1e-6:
            array.failures.append(f"{array.label} ring contacts are {between:.2f} um apart on the {side} side, "
                                  f"more than {MAX_CONTACT_GAP_UM:.2f} um")
        if to_end > MAX_CONTACT_GAP_UM + 1e-6:
            array.failures.append(f"{array.label} ring contacts end {to_end:.2f} um from the corner on the {side} side, "
                                  f"more than {MAX_CONTACT_GAP_UM:.2f} um")
    return polygon


# Dummies

def check_dummies(extraction, array, places, ring_polygon):
    ring_net = extraction.net_at(ring_polygon) if ring_polygon else None
    if ring_polygon and ring_net is None:
        array.failures.append(f"{array.label} has a guard ring whose net cannot be found")
    for row in range(array.rows):
        for column in range(array.columns):
            site = places.get((column, row))
            dummy = site is not None and ring_net is not None and all(
                net == ring_net for gate in site.gates for net in gate.nets)
            if site is None:
                array.empty += 1
            elif dummy:
                array.dummies += 1
            else:
                array.actives += 1

            # Require perimeter dummies
            if column not in (0, array.columns - 1) and row not in (0, array.rows - 1):
                continue
            place = f"perimeter position (col {column}, row {row})"
            if site is None:
                array.failures.append(f"{array.label} {place} holds no dummy")
            elif not dummy and ring_net is not None:
                array.failures.append(f"{array.label} {place} holds an active device, not a dummy")


# Checks

def check_file(path):
    """Check every array in a GDS file; raises InputError if the file cannot be checked."""
    layout, top = read_top(path)
    extraction = Extraction(layout, top)
    result = Result(path=Path(path), cell=top.name, devices=len(extraction.gates))
    result.problems = [f"device extraction: {problem}" for problem in extraction.problems()]
    for array, places in find_arrays(extraction, result):
        ring_polygon = check_ring(extraction, array, places)
        check_dummies(extraction, array, places, ring_polygon)
        result.arrays.append(array)
    return result


def box_text(box):
    return f"({box.left:g}, {box.bottom:g}; {box.right:g}, {box.top:g})"


def array_lines(cell, array):
    channels = "".join(f", a channel of {step:g} um between {across}" for across, step in
                       (("columns", array.channel_x_um), ("rows", array.channel_y_um)) if step)
    channels += "".join(f", {across} at repeating steps of {', '.join(f'{step:g}' for step in steps)} um"
                        for across, steps in (("columns", array.repeat_x_um), ("rows", array.repeat_y_um)) if steps)
    lines = [f"  {cell}: {array.label} um, first gate at ({array.origin.x:g}, {array.origin.y:g}) um",
             f"    grid {array.columns} x {array.rows}, pitch {array.pitch_x_um:g} x {array.pitch_y_um:g} um{channels}"]
    ring = array.ring
    if ring is None:
        return lines + [f"    positions {array.positions}, devices {array.actives}, empty {array.empty}",
                        "    ring none, so no device can be recognised as a dummy"]
    lines.append(f"    positions {array.positions}, active {array.actives}, dummies {array.dummies}, empty {array.empty}")
    boxes = f"    ring {ring.kind} outer {box_text(ring.outer)} inner {box_text(ring.inner)} um"
    if ring.contacts is None:
        return lines + [f"{boxes}, contacts not read"]
    return lines + [f"{boxes}, {ring.contacts} contacts, largest gap {ring.largest_gap_um:.2f} um"]


def report(result):
    """Lines describing a checked file, its arrays and its failures."""
    lines = [f"{result.path}: top cell {result.cell}, {result.devices} devices"]
    lines += [f"  note: {note}" for note in result.notes]
    lines += [f"FAIL {result.cell}: {problem}" for problem in result.problems]
    if not result.arrays:
        lines.append("  no arrays")
    for array in result.arrays:
        lines += array_lines(result.cell, array)
        lines += [f"FAIL {result.cell}: {failure}" for failure in array.failures]
    return lines


def summary(result):
    arrays = f"{len(result.arrays)} array{'s' if len(result.arrays) != 1 else ''}" if result.arrays else "no arrays"
    if result.passed:
        return f"summary {result.path}: pass, {arrays}"
    return f"summary {result.path}: fail, {len(result.failures)} failure{'s' if len(result.failures) != 1 else ''}, {arrays}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elkar.rules",
                                     description="Check the guard ring and dummy ring of every device array in GDS files.")
    parser.add_argument("files", nargs="+", type=Path, metavar="FILE.gds")
    arguments = parser.parse_args(argv)

    status = 0
    summaries = []
    for path in arguments.files:
        print(f"rules: checking {path}", flush=True)
        try:
            result = check_file(path)
        except InputError as error:
            print(f"ERROR {path}: {error}", flush=True)
            summaries.append(f"summary {path}: error")
            status = 2
            continue
        # Report any other exception as a check that could not run, never as a pass.
        except Exception as error:
            print(f"ERROR {path}: check stopped by {type(error).__name__}: {error}", flush=True)
            summaries.append(f"summary {path}: error")
            status = 2
            continue
        for line in report(result):
            print(line, flush=True)
        summaries.append(summary(result))
        if not result.passed:
            status = max(status, 1)

    for line in summaries:
        print(line)
    return status


if __name__ == "__main__":
    sys.exit(main())
