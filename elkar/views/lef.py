# LEF abstract of a block

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from elkar import schematic
from elkar.tech.sky130.layers import METALS, gds_layer

GDS_HEADER = b"\x00\x06\x00\x02"
GRID_UM = 0.005

# Direction and use of each port, by name
PORTS = {
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
    "IREF": ("INPUT", "SIGNAL"),
    **{f"D{bit}": ("INPUT", "SIGNAL") for bit in range(8)},
    "OUTP": ("OUTPUT", "SIGNAL"),
    "OUTN": ("OUTPUT", "SIGNAL"),
}


class LefError(Exception):
    """The abstract cannot be written."""


@dataclass
class Pin:
    name: str
    direction: str
    use: str
    ports: list = field(default_factory=list)  # [(layer, [polygon, ...])], one entry a label


@dataclass
class Abstract:
    cell: str
    box: kdb.Box
    pins: list
    obstructions: dict  # {layer: [polygon, ...]}
    dbu: float

    @property
    def size_um(self):
        return self.box.width() * self.dbu, self.box.height() * self.dbu


# Reading

def read_layout(path):
    """Layout of a GDS file and its single top cell."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"no GDS at {path}")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise LefError(f"{path} is not a GDS file (no GDS header record)")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"cannot read {path} ({str(error).strip()})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise LefError(f"{path} has {len(tops)} top cells ({names}); the abstract needs exactly one")
    return layout, tops[0]


def read_ports(path, cell):
    """Port names of a cell in order, from its .subckt line."""
    try:
        circuits = schematic.read(path)
    except schematic.SchematicError as error:
        raise LefError(str(error)) from None
    if cell not in circuits:
        raise LefError(f"{path} has no .subckt {cell}")
    ports = circuits[cell][0]
    if not ports:
        raise LefError(f".subckt {cell} in {path} has no ports")
    return ports


def metal(layout, top, layer):
    """Flat merged drawing of one metal, or None where the layout has none."""
    index = layout.find_layer(*gds_layer(layer))
    if index is None:
        return None
    region = kdb.Region(top.begin_shapes_rec(index))
    region.merge()
    return region if not region.is_empty() else None


def labels(layout, top):
    """(name, layer, point) of every text on a metal's label purpose in the top cell itself."""
    found = []
    for layer in METALS:
        index = layout.find_layer(*gds_layer(layer, "label"))
        if index is None:
            continue
        for shape in top.shapes(index).each(kdb.Shapes.STexts):
            found.append((shape.text_string, layer, shape.text_pos))
    return sorted(found, key=lambda text: (text[0], METALS.index(text[1]), text[2].y, text[2].x))


# Building

def build(layout, top, ports, source):
    """The abstract of a top cell, with the given [(name, direction, use)] as its pins."""
    texts = labels(layout, top)
    if not texts:
        raise LefError(f"{source}: top cell {top.name} has no label on any metal ({', '.join(METALS)})")
    dbu = layout.dbu
    regions = {layer: metal(layout, top, layer) for layer in METALS}

    # Refuse labels that name no port, and ports with no label
    names = [name for name, _, _ in ports]
    strays = sorted({name for name, _, _ in texts} - set(names))
    if strays:
        raise LefError(f"{source}: label {', '.join(strays)} in {top.name} names no port of the schematic")
    missing = [name for name in names if name not in {text[0] for text in texts}]
    if missing:
        raise LefError(f"{source}: port {', '.join(missing)} of the schematic has no label in {top.name}")

    # Take the metal piece under each label
    owners = {layer: [] for layer in METALS}  # [(polygon, port name)]
    pins = []
    for name, direction, use in ports:
        pin = Pin(name, direction, use)
        for _, layer, point in (text for text in texts if text[0] == name):
            where = f"label {name} at ({point.x * dbu:.3f}, {point.y * dbu:.3f}) um"
            pieces = [polygon for polygon in (regions[layer].each() if regions[layer] else [])
                      if polygon.inside(point)]
            if not pieces:
                raise LefError(f"{source}: {where} lies on no {layer} of {top.name}")
            new = []
            for piece in pieces:
                owner = next((owner for polygon, owner in owners[layer] if polygon == piece), None)
                if owner is None:
                    new.append(piece)
                    owners[layer].append((piece, name))
                elif owner != name:
                    raise LefError(f"{source}: {where} lies on the {layer} of port {owner}")
            if new:
                pin.ports.append((layer, new))
        pins.append(pin)

    # Put the rest of the metal in obstructions
    obstructions = {}
    for layer in METALS:
        if regions[layer] is None:
            continue
        taken = [polygon for polygon, _ in owners[layer]]
        rest = [polygon for polygon in regions[layer].each() if polygon not in taken]
        if rest:
            obstructions[layer] = rest
    return Abstract(top.name, top.bbox(), pins, obstructions, dbu)


# Writing

def rectangles(polygons, dbu):
    """Rectangles, or polygons where a piece is not one, that cover the given polygons, in order."""
    region = kdb.Region()
    for polygon in polygons:
        region.insert(polygon)
    pieces = list(region.decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids).each())
    grid = round(GRID_UM / dbu)
    for piece in pieces:
        for point in piece.each_point_hull():
            if point.x % grid or point.y % grid:
                raise LefError(f"corner ({um(point.x, dbu)}, {um(point.y, dbu)}) um is off the {GRID_UM} um grid")
    return sorted(pieces, key=lambda piece: (piece.bbox().bottom, piece.bbox().left, piece.bbox().top,
                                             piece.bbox().right, piece.num_points()))


def um(value, dbu):
    return f"{value * dbu:.3f}"


def shape_lines(polygons, dbu, indent):
    lines = []
    for piece in rectangles(polygons, dbu):
        if piece.is_box():
            box = piece.bbox()
            corners = (box.left, box.bottom, box.right, box.top)
            lines.append(f"{indent}RECT {' '.join(um(value, dbu) for value in corners)} ;")
        else:
            points = " ".join(f"{um(point.x, dbu)} {um(point.y, dbu)}" for point in piece.each_point_hull())
            lines.append(f"{indent}POLYGON {points} ;")
    return lines


def lef_text(abstract, source):
    """LEF 5.8 of an abstract, whose ORIGIN puts its lower-left corner at (0, 0)."""
    dbu = abstract.dbu
    # Keep the shapes in the layout's own coordinates and move the corner with ORIGIN, as LEF defines it.
    # The sign-off lef check reads the shapes in that frame and ignores an offset given with FOREIGN.
    corner = abstract.box.p1
    width, height = abstract.box.width(), abstract.box.height()
    lines = [
        f"# Generated by python -m elkar.views.lef from {source}; do not edit",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {abstract.cell}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {abstract.cell} ;",
        f"  ORIGIN {um(-corner.x, dbu)} {um(-corner.y, dbu)} ;",
        f"  SIZE {um(width, dbu)} BY {um(height, dbu)} ;",
    ]
    for pin in abstract.pins:
        lines += [f"  PIN {pin.name}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;"]
        for layer, polygons in pin.ports:
            lines += ["    PORT", f"      LAYER {layer} ;"]
            lines += shape_lines(polygons, dbu, "        ")
            lines.append("    END")
        lines.append(f"  END {pin.name}")
    if abstract.obstructions:
        lines.append("  OBS")
        for layer, polygons in abstract.obstructions.items():
            lines.append(f"    LAYER {layer} ;")
            lines += shape_lines(polygons, dbu, "      ")
        lines.append("  END")
    lines += [f"END {abstract.cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def port_table(names):
    """[(name, direction, use)] of port names, from the table of this module."""
    unknown = [name for name in names if name not in PORTS]
    if unknown:
        raise LefError(f"port {', '.join(unknown)} has no direction and use in elkar.views.lef.PORTS")
    return [(name, *PORTS[name]) for name in names]


def write(gds_path, schematic_path, lef_path):
    """Write the LEF of a GDS's top cell, with the ports of its schematic; returns the abstract."""
    layout, top = read_layout(gds_path)
    ports = port_table(read_ports(schematic_path, top.name))
    abstract = build(layout, top, ports, gds_path)
    text = lef_text(abstract, Path(gds_path).name)
    lef_path = Path(lef_path)
    lef_path.parent.mkdir(parents=True, exist_ok=True)
    lef_path.write_text(text)
    return abstract


def report(abstract, lef_path):
    """Lines that say what an abstract holds."""
    dbu = abstract.dbu
    width, height = abstract.size_um
    left, bottom = um(abstract.box.left, dbu), um(abstract.box.bottom, dbu)
    lines = [f"lef: wrote {lef_path}: MACRO {abstract.cell}, SIZE {width:.3f} BY {height:.3f} um, "
             f"ORIGIN {um(-abstract.box.left, dbu)} {um(-abstract.box.bottom, dbu)} for the corner at ({left}, {bottom}) um"]
    for pin in abstract.pins:
        shapes = ", ".join(f"{layer} {len(rectangles(polygons, dbu))}" for layer, polygons in pin.ports)
        lines.append(f"  PIN {pin.name} {pin.direction} {pin.use}: {shapes}")
    for layer, polygons in abstract.obstructions.items():
        lines.append(f"  OBS {layer}: {len(rectangles(polygons, dbu))} shapes")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elkar.views.lef",
                                     description="Write the LEF abstract of the top cell of a GDS file.")
    parser.add_argument("gds", type=Path, metavar="CELL.gds")
    parser.add_argument("schematic", type=Path, metavar="CELL.spice", help="schematic that gives the ports and their order")
    parser.add_argument("lef", type=Path, metavar="CELL.lef")
    arguments = parser.parse_args(argv)

    print(f"lef: reading {arguments.gds} and {arguments.schematic}", flush=True)
    try:
        abstract = write(arguments.gds, arguments.schematic, arguments.lef)
    except LefError as error:
        print(f"ERROR: {error}", flush=True)
        return 2
    for line in report(abstract, arguments.lef):
        print(line, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
