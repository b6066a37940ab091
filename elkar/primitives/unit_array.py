# Common-centroid unit array

from dataclasses import dataclass, field

import numpy as np

from elkar.tech.sky130 import rules
from elkar.tech.sky130.cells import box_of, center_of, label, via, wire
from elkar.tech.sky130.rules import nm

MET2_PITCH_NM = nm(rules.MET2_PITCH_UM)
MET3_PITCH_NM = nm(rules.MET3_PITCH_UM)
MET2_WIDTH_NM = nm(rules.M2_1_WIDTH_UM)
MET3_WIDTH_NM = nm(rules.M3_1_WIDTH_UM)

# met2 track of each rail in every column; signals take the tracks from SIGNAL_TRACK up
VSS_TRACK = 1
GATE_TRACK = 3
SIGNAL_TRACK = 5

GRADIENT = 0.01


# Element maps


def common_centroid_map(elements, segments):
    """Rows x columns of element indexes, one segment of every element in each column.

    Column k holds segment k of every element, so every element sits at the
    array's centre in x. Rows are paired so that each element's rows also
    average to the centre: mirrored pairs of columns, and for an odd count of
    columns with an odd count of elements, three columns whose rows add up to
    the same sum for every element.
    """
    if elements < 1 or segments < 1:
        raise ValueError(f"an array needs at least one element and one segment, not {elements} x {segments}")
    columns = []
    if segments % 2 and elements % 2 and segments >= 3:
        half = (elements - 1) // 2
        first = list(range(elements))
        second = [(index + half) % elements for index in range(elements)]
        third = [3 * half - a - b for a, b in zip(first, second)]
        columns += [first, second, third]
    elif segments % 2:
        columns.append(list(range(elements)))
    while len(columns) < segments:
        shift = len(columns) // 2
        rows = [(index + shift) % elements for index in range(elements)]
        columns += [rows, [elements - 1 - row for row in rows]]
    grid = [[None] * segments for _ in range(elements)]
    for column, rows in enumerate(columns):
        for element, row in enumerate(rows):
            grid[row][column] = element
    return grid


def row_by_row_map(elements, segments, columns):
    """Rows x columns filled in reading order, each element's segments together."""
    count = elements * segments
    if count % columns:
        raise ValueError(f"{count} segments do not fill rows of {columns}")
    flat = [index // segments for index in range(count)]
    return [flat[row * columns:(row + 1) * columns] for row in range(count // columns)]


def element_positions(grid):
    """{element: [(column, row), ...]} of a map whose row 0 is the bottom row."""
    positions = {}
    for row, cells in enumerate(grid):
        for column, element in enumerate(cells):
            if element is not None:
                positions.setdefault(element, []).append((column, row))
    return positions


def centroid_offsets(grid):
    """{element: (dx, dy)} of each element's centroid from the array centre, in pitches."""
    rows, columns = len(grid), len(grid[0])
    centre = ((columns - 1) / 2, (rows - 1) / 2)
    return {element: (float(np.mean([c for c, _ in places])) - centre[0], float(np.mean([r for _, r in places])) - centre[1])
            for element, places in sorted(element_positions(grid).items())}


def gradient_errors(grid, axis, gradient=GRADIENT):
    """Relative current error of each element under a linear gradient across the array.

    The gradient changes the current by `gradient` from the first to the last
    position along the axis. A series chain of segments carries close to the
    mean of its segments' errors.
    """
    if axis not in ("x", "y"):
        raise ValueError(f"axis = {axis!r} must be 'x' or 'y'")
    rows, columns = len(grid), len(grid[0])
    span = (columns if axis == "x" else rows) - 1
    if span == 0:
        return {element: 0.0 for element in element_positions(grid)}
    errors = {}
    for element, places in element_positions(grid).items():
        along = [column if axis == "x" else row for column, row in places]
        errors[element] = float(np.mean([gradient * (value - span / 2) / span for value in along]))
    return errors


def endpoint_inl_lsb(currents):
    """Largest endpoint INL in LSB of a thermometer DAC whose elements switch on in the given order."""
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or len(currents) < 2 or not np.all(np.isfinite(currents)):
        raise ValueError(f"need two or more finite element currents, not {currents!r}")
    levels = np.concatenate([[0.0], np.cumsum(currents)])
    lsb = levels[-1] / len(currents)
    if lsb <= 0:
        raise ValueError("the full-scale current must be positive")
    ideal = lsb * np.arange(len(levels))
    return float(np.max(np.abs(levels - ideal)) / lsb)


def gradient_inl_lsb(grid, axis, order, gradient=GRADIENT):
    """Endpoint INL of the elements in `order` under a linear gradient along the axis."""
    errors = gradient_errors(grid, axis, gradient)
    return endpoint_inl_lsb([1.0 + errors[element] for element in order])


def format_map(grid, names, dummy="D", ring=True):
    """Text rows of the map, top row first, with the dummy ring drawn around it."""
    width = max(len(str(name)) for name in list(names) + [dummy])
    columns = len(grid[0])
    lines = []
    if ring:
        lines.append(" ".join([dummy.rjust(width)] * (columns + 2)))
    for cells in reversed(grid):
        text = [("-" if element is None else str(names[element])).rjust(width) for element in cells]
        lines.append(" ".join(([dummy.rjust(width)] if ring else []) + text + ([dummy.rjust(width)] if ring else [])))
    if ring:
        lines.append(lines[0])
    return lines


def map_report(title, grid, names, order):
    """Lines that give the map, each centroid offset and the gradient INL."""
    lines = [f"{title}: {len(grid[0])} columns x {len(grid)} rows, top row first"]
    lines += ["  " + line for line in format_map(grid, names)]
    for element, (dx, dy) in centroid_offsets(grid).items():
        lines.append(f"  element {names[element]}: centroid offset x {dx:+.3f}, y {dy:+.3f} pitches")
    for axis in ("x", "y"):
        inl = gradient_inl_lsb(grid, axis, order)
        lines.append(f"  endpoint INL from a 1 % gradient along {axis}: {inl:.5f} LSB")
    return lines


# Layout


@dataclass
class PlacedArray:
    """What a generator needs after the array is drawn."""

    box: tuple
    grid: list
    instances: dict = field(default_factory=dict)
    vss_tracks: list = field(default_factory=list)
    ports: dict = field(default_factory=dict)


def _track_x(column_x0, track):
    return column_x0 + MET2_PITCH_NM // 2 + track * MET2_PITCH_NM


def _met2(design, x, y0, y1):
    half = MET2_WIDTH_NM // 2
    return wire(design, "met2", (x - half, min(y0, y1), x + half, max(y0, y1)))


def _met3(design, y, x0, x1):
    half = MET3_WIDTH_NM // 2
    return wire(design, "met3", (min(x0, x1), y - half, max(x0, x1), y + half))


def _nearest_free(y, taken, lowest, highest):
    """The met3 track nearest y that is not taken, between lowest and highest."""
    index = round((y - MET3_PITCH_NM // 2) / MET3_PITCH_NM)
    for step in range(2 * (highest - lowest) + 2):
        candidate = index + (step + 1) // 2 * (1 if step % 2 else -1)
        if lowest <= candidate <= highest and candidate not in taken:
            taken.add(candidate)
            return MET3_PITCH_NM // 2 + candidate * MET3_PITCH_NM
    raise ValueError("the array has no free met3 track left for its chains")


def unit_array(design, unit, placement, elements, segments, names, top_nets, exit_y, order,
               gate_net="VBN", pins=("S", "D", "G", "VSS"), port_windows=None):
    """Place a unit template in the map with a ring of dummies, and route every chain and rail.

    Segment k of every element sits in column k, with its source on the
    drain of segment k - 1 and segment 0's source on the source rail. The
    last segment's drain is the element's port, taken down on met2 to
    exit_y and labelled there with top_nets[element], as is the gate rail.
    With port_windows ({net: (x0, x1)}) each port is moved along a met3
    track over the bottom dummy row to a free met2 track between x0 and x1,
    where the block below needs it. The gradient INL is printed for the
    elements in `order`.
    """
    source_pin, drain_pin, gate_pin, rail_pin = pins
    element_map = common_centroid_map(elements, segments)
    for line in map_report("unit_array element map", element_map, names, order):
        print(line)
    template = unit.generate(name="probe")
    unit_width, unit_height = int(template.width), int(template.height)
    if unit_width % MET2_PITCH_NM or unit_height % MET3_PITCH_NM:
        raise ValueError(f"the unit of {unit_width} x {unit_height} nm is not a whole number of met2 and met3 pitches")
    step_x, step_y = unit_width // placement.width, unit_height // placement.height
    placed = PlacedArray(box=(0, 0, (segments + 2) * unit_width, (elements + 2) * unit_height), grid=element_map)

    # place the active segments
    for row, cells in enumerate(element_map):
        for column, element in enumerate(cells):
            instance = unit.generate(name=f"XE{names[element]}S{column + 1}")
            design.place(instance, placement, [(column + 1) * step_x, (row + 1) * step_y])
            placed.instances[(column, row)] = instance

    # place the dummy ring
    dummies = {}
    for row in range(-1, elements + 1):
        for column in range(-1, segments + 1):
            if 0 <= row < elements and 0 <= column < segments:
                continue
            instance = unit.generate(name=f"XDUMMY_C{column + 1}_R{row + 1}")
            design.place(instance, placement, [(column + 1) * step_x, (row + 1) * step_y])
            dummies[(column, row)] = instance
            for pin in (source_pin, drain_pin, gate_pin):
                via(design, _track_x(box_of(instance)[0], VSS_TRACK), center_of(instance.pins[pin])[1])
    placed.instances.update(dummies)

    # tie every tap rail and the first segments' sources to the source rail
    for column in range(-1, segments + 1):
        x = _track_x((column + 1) * unit_width, VSS_TRACK)
        placed.vss_tracks.append(x)
        _met2(design, x, placed.box[1], placed.box[3])
    for (column, row), instance in placed.instances.items():
        x = placed.vss_tracks[column + 1]
        via(design, x, center_of(instance.pins[rail_pin])[1])
        if column == 0 and 0 <= row < elements:
            via(design, x, center_of(instance.pins[source_pin])[1])

    # join every gate on a rail per column and a met3 bus over the bottom dummy row
    bus_y = MET3_PITCH_NM // 2 + (unit_height // MET3_PITCH_NM // 2) * MET3_PITCH_NM
    gate_xs = []
    for column in range(segments):
        x = _track_x((column + 1) * unit_width, GATE_TRACK)
        gate_xs.append(x)
        gates = [center_of(placed.instances[(column, row)].pins[gate_pin])[1] for row in range(elements)]
        _met2(design, x, bus_y, max(gates))
        for y in gates:
            via(design, x, y)
        via(design, x, bus_y, "met2", "met3")
    _met3(design, bus_y, gate_xs[0], gate_xs[-1])

    # give each chain node its own met2 track in both columns and its own met3 track
    taken = {bus_y // MET3_PITCH_NM}
    lowest, highest = unit_height // MET3_PITCH_NM, (elements + 1) * unit_height // MET3_PITCH_NM - 1
    next_track = {column: SIGNAL_TRACK for column in range(segments)}
    for element in range(elements):
        rows = [next(row for row, cells in enumerate(element_map) if cells[column] == element) for column in range(segments)]
        for column in range(segments - 1):
            lower = placed.instances[(column, rows[column])]
            upper = placed.instances[(column + 1, rows[column + 1])]
            start_y = center_of(lower.pins[drain_pin])[1]
            end_y = center_of(upper.pins[source_pin])[1]
            y = _nearest_free((start_y + end_y) / 2, taken, lowest, highest)
            xs = []
            for owner, pin_y, index in ((column, start_y, 0), (column + 1, end_y, 1)):
                x = _track_x((owner + 1) * unit_width, next_track[owner])
                next_track[owner] += 1
                _met2(design, x, pin_y, y)
                via(design, x, pin_y)
                via(design, x, y, "met2", "met3")
                xs.append(x)
            _met3(design, y, *xs)

        # take the last drain down to the port
        last = placed.instances[(segments - 1, rows[-1])]
        x = _track_x(segments * unit_width, next_track[segments - 1])
        next_track[segments - 1] += 1
        drain_y = center_of(last.pins[drain_pin])[1]
        via(design, x, drain_y)
        placed.ports[top_nets[element]] = (x, drain_y)
    placed.ports[gate_net] = (gate_xs[0], bus_y)

    # pick a free met2 track for each moved port, clear of every rail and chain above it
    port_windows = port_windows or {}
    taken = set(placed.vss_tracks) | set(gate_xs) | {x for x, _ in placed.ports.values()}
    port_x = {}
    for net, (low, high) in port_windows.items():
        free = [x for x in range(low + MET2_PITCH_NM // 2, high, MET2_PITCH_NM) if (x - MET2_PITCH_NM // 2) % MET2_PITCH_NM == 0
                and all(abs(x - other) >= MET2_PITCH_NM for other in taken)]
        if not free:
            raise ValueError(f"no free met2 track for port {net} between {low} and {high} nm")
        port_x[net] = free[0]
        taken.add(free[0])

    # move the ports over the bottom dummy row, each on its own met3 track
    jog_tracks = [track for track in range(unit_height // MET3_PITCH_NM) if track != bus_y // MET3_PITCH_NM]
    jog_tracks.sort(key=lambda track: abs(track - bus_y // MET3_PITCH_NM), reverse=True)
    if len(port_x) > len(jog_tracks):
        raise ValueError(f"{len(port_x)} ports to move but the bottom dummy row has {len(jog_tracks)} free met3 tracks")
    for net, (x, y) in list(placed.ports.items()):
        if net not in port_x:
            _met2(design, x, exit_y, y)
            continue
        if net == gate_net:
            jog_y = bus_y
        else:
            jog_y = MET3_PITCH_NM // 2 + jog_tracks.pop() * MET3_PITCH_NM
            _met2(design, x, jog_y, y)
            via(design, x, jog_y, "met2", "met3")
        _met3(design, jog_y, x, port_x[net])
        via(design, port_x[net], jog_y, "met2", "met3")
        _met2(design, port_x[net], exit_y, jog_y)
        placed.ports[net] = (port_x[net], y)

    # label the ports at the bottom
    half = MET2_WIDTH_NM // 2
    for net, (x, _) in placed.ports.items():
        label(design, net, (x - half, exit_y, x + half, exit_y + 2 * MET2_PITCH_NM), layer="met2")
    placed.ports = {net: x for net, (x, _) in placed.ports.items()}
    if max(next_track.values()) >= unit_width // MET2_PITCH_NM:
        raise ValueError(f"the chains need {max(next_track.values())} met2 tracks in a column of {unit_width // MET2_PITCH_NM}")
    return placed

