# LEF abstract tests

import contextlib
import io
import re
from pathlib import Path

import klayout.db as kdb
import numpy as np
import pytest

from elkar import schematic
from elkar.views import lef

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LAYERS = {"nwell": (64, 20), "met1": (68, 20), "met1.pin": (68, 16), "met1.label": (68, 5), "met2": (69, 20), "met2.label": (69, 5)}
NUMBER = re.compile(r"^-?\d+\.\d{3}$")

# Direction and use that the block's ports must carry, written out apart from the script's table
DAC8_PORTS = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"), "IREF": ("INPUT", "SIGNAL"),
              **{f"D{bit}": ("INPUT", "SIGNAL") for bit in range(8)},
              "OUTP": ("OUTPUT", "SIGNAL"), "OUTN": ("OUTPUT", "SIGNAL")}


def report(text):
    print(f"test_lef: {text}", flush=True)


# Small layouts

class Drawing:
    """A top cell lef_case, with a sub-cell wire that holds one met2 wire and a label of its own where placed."""

    def __init__(self):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("lef_case")
        self.wire_cell = None

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, left, bottom, right, top):
        self.top.shapes(self.layer(name)).insert(kdb.DBox(left, bottom, right, top))

    def port(self, name, left, bottom, right, top, at=None):
        """Metal on the drawing and pin purposes with a label, at its centre unless given."""
        self.box("met1", left, bottom, right, top)
        self.box("met1.pin", left, bottom, right, top)
        x, y = at if at else ((left + right) / 2, (bottom + top) / 2)
        self.text(name, x, y)

    def text(self, name, x, y, layer="met1.label"):
        self.top.shapes(self.layer(layer)).insert(kdb.DText(name, x, y))

    def wire(self, x, y):
        if self.wire_cell is None:
            self.wire_cell = self.layout.create_cell("wire")
            self.wire_cell.shapes(self.layer("met2")).insert(kdb.DBox(0, 0, 3.0, 0.14))
            self.wire_cell.shapes(self.layer("met2.label")).insert(kdb.DText("D", 1.5, 0.07))
        self.top.insert(kdb.DCellInstArray(self.wire_cell.cell_index(), kdb.DTrans(x, y)))

    def write(self, path):
        self.layout.write(str(path))
        return path


# Each case: the port box, the place of the wire cell, an n-well box, and ORIGIN and SIZE by hand. In the first
# the port gives the least x, the wire the least y and the well the greatest x; in the second the wire gives the
# least x, the port the least y and the well the greatest y.
PLACES = {
    "port left, wire low": dict(port=(-2.0, -1.0, -0.5, -0.6), wire=(0.5, -3.0), well=(3.0, -2.0, 4.0, -1.5),
                                origin=("2.000", "3.000"), size=("6.000", "2.400")),
    "wire left, port low": dict(port=(1.0, -4.0, 2.5, -3.6), wire=(-1.5, 0.2), well=(0.0, 0.5, 1.0, 0.8),
                                origin=("1.500", "4.000"), size=("4.000", "4.800")),
}


def case_gds(path, place):
    drawing = Drawing()
    drawing.port("OUTP", *place["port"])
    drawing.wire(*place["wire"])
    drawing.box("nwell", *place["well"])
    return drawing.write(path)


def run_main(gds, spice, out):
    """Exit code and output of main(), with the output kept in the test's log."""
    buffer = io.StringIO()
    with contextlib.redirect_stdout(buffer):
        code = lef.main([str(gds), str(spice), str(out)])
    print(buffer.getvalue(), end="")
    return code, buffer.getvalue()


# A reader of the LEF that the script writes

def parse(text):
    """{cell, class, foreign, origin, size, pins: [(name, direction, use, [(layer, [numbers])])], obs: {layer: [numbers]}}"""
    macro = {"pins": [], "obs": {}}
    pin = port = layer = None
    in_obs = False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        words = line.rstrip(" ;").split()
        key = words[0]
        if key in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR"):
            macro[key.lower()] = words[1]
        elif key == "MACRO":
            macro["cell"] = words[1]
        elif key == "CLASS":
            macro["class"] = words[1]
        elif key == "FOREIGN":
            macro["foreign"] = words[1:]
        elif key == "ORIGIN":
            macro["origin"] = tuple(words[1:])
        elif key == "SIZE":
            assert words[2] == "BY", f"line {number}: {line}"
            macro["size"] = (words[1], words[3])
        elif key == "PIN":
            pin = [words[1], None, None, []]
        elif key == "DIRECTION":
            pin[1] = words[1]
        elif key == "USE":
            pin[2] = words[1]
        elif key == "PORT":
            port = []
            pin[3].append(port)
        elif key == "OBS":
            in_obs = True
        elif key == "LAYER":
            layer = words[1]
            if in_obs:
                macro["obs"].setdefault(layer, [])
            else:
                port.append((layer, []))
        elif key in ("RECT", "POLYGON"):
            assert all(NUMBER.match(word) for word in words[1:]), f"line {number}: {line}"
            shape = (key, tuple(words[1:]))
            if in_obs:
                macro["obs"][layer].append(shape)
            else:
                port[-1][1].append(shape)
        elif key == "END":
            if len(words) == 1 and in_obs:
                in_obs = False
            elif len(words) == 1:
                port = None
            elif pin and words[1] == pin[0]:
                macro["pins"].append(tuple(pin))
                pin = None
            elif words[1] == "LIBRARY":
                macro["ended"] = True
        else:
            raise AssertionError(f"line {number}: unexpected {line!r}")
    return macro


def klayout_regions(path):
    """Outline and {LAYER.PURPOSE: merged region} of a LEF as KLayout reads it."""
    layout = kdb.Layout()
    layout.read(str(path))
    assert len(layout.top_cells()) == 1
    top = layout.top_cell()
    regions = {}
    for index in layout.layer_indexes():
        name = layout.get_info(index).name
        regions[name] = kdb.Region(top.begin_shapes_rec(index)).merged()
    outline = regions.pop("OUTLINE").bbox()
    return top.name, outline, regions


def gds_region(path, layer):
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    return kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged(), top.bbox()


# The abstract of a small cell

@pytest.mark.parametrize("name", PLACES)
def test_pin_and_obstruction_of_a_small_cell(tmp_path, name):
    place = PLACES[name]
    report(f"one labelled met1 port and one met2 wire in a sub-cell, {name}")
    gds = case_gds(tmp_path / "lef_case.gds", place)
    out = tmp_path / "lef_case.lef"
    code, output = run_main(gds, CASES / "lef_case.spice", out)
    assert code == 0
    assert "PIN OUTP OUTPUT SIGNAL: met1 1" in output
    assert "OBS met2: 1 shapes" in output

    text = out.read_text()
    assert text.startswith("# Generated by python -m elkar.views.lef from lef_case.gds")
    macro = parse(text)
    assert macro["version"] == "5.8" and macro.get("ended")
    assert (macro["cell"], macro["class"], macro["foreign"]) == ("lef_case", "BLOCK", ["lef_case"])
    assert macro["origin"] == place["origin"]
    assert macro["size"] == place["size"]

    report("the port's metal in the PIN, the wire of the sub-cell under OBS, in the layout's coordinates")
    left, bottom, right, top = (f"{value:.3f}" for value in place["port"])
    assert macro["pins"] == [("OUTP", "OUTPUT", "SIGNAL", [[("met1", [("RECT", (left, bottom, right, top))])]])]
    x, y = place["wire"]
    wire = ("RECT", tuple(f"{value:.3f}" for value in (x, y, x + 3.0, y + 0.14)))
    assert macro["obs"] == {"met2": [wire]}

    report("ORIGIN moves the lower-left corner of the metal to (0, 0), within SIZE")
    origin = [float(value) for value in macro["origin"]]
    size = [float(value) for value in macro["size"]]
    corners = [float(value) for value in (left, bottom, right, top, *wire[1])]
    placed_x = [value + origin[0] for value in corners[0::2]]
    placed_y = [value + origin[1] for value in corners[1::2]]
    assert min(placed_x) == pytest.approx(0) and min(placed_y) == pytest.approx(0)
    assert max(placed_x) <= size[0] + 1e-9 and max(placed_y) <= size[1] + 1e-9

    report("KLayout reads the outline of every layer, and the pin and obstruction that the GDS holds")
    cell, outline, regions = klayout_regions(out)
    met1, box = gds_region(gds, "met1")
    met2, _ = gds_region(gds, "met2")
    assert cell == "lef_case"
    assert outline == box
    assert sorted(regions) == ["met1.LABEL", "met1.PIN", "met2.OBS"]
    assert (regions["met1.PIN"] ^ met1).is_empty()
    assert (regions["met2.OBS"] ^ met2).is_empty()


def test_rebuild_is_byte_equal_whatever_the_order_of_shapes(tmp_path):
    report("the same metal drawn in two orders gives the same LEF")
    files = []
    for order, boxes in enumerate(([(0, 0, 1, 0.2), (2, 0, 3, 0.2), (0, 1, 3, 1.2)],
                                   [(0, 1, 3, 1.2), (2, 0, 3, 0.2), (0, 0, 1, 0.2)])):
        drawing = Drawing()
        drawing.port("OUTP", 0, -1, 1, -0.8)
        for box in boxes:
            drawing.box("met2", *box)
        folder = tmp_path / f"order{order}"
        folder.mkdir()
        gds = drawing.write(folder / "lef_case.gds")
        out = tmp_path / f"order{order}.lef"
        assert run_main(gds, CASES / "lef_case.spice", out)[0] == 0
        files.append(out.read_bytes())
    assert files[0] == files[1]
    assert files[0].count(b" RECT ") == 4


def test_label_on_the_edge_of_its_metal_is_a_port(tmp_path):
    report("a label on the right edge of its met1 takes that metal")
    drawing = Drawing()
    drawing.port("OUTP", 0, 0, 1, 0.2, at=(1.0, 0.1))
    gds = drawing.write(tmp_path / "edge.gds")
    out = tmp_path / "edge.lef"
    assert run_main(gds, CASES / "lef_case.spice", out)[0] == 0
    assert parse(out.read_text())["pins"][0][3] == [[("met1", [("RECT", ("0.000", "0.000", "1.000", "0.200"))])]]


def test_pins_follow_the_schematic_order(tmp_path):
    report("OUTN drawn and labelled before OUTP, and the schematic gives OUTP first")
    drawing = Drawing()
    drawing.port("OUTN", 0, 0, 1, 0.2)
    drawing.port("OUTP", 0, 1, 1, 1.2)
    gds = drawing.write(tmp_path / "two.gds")
    out = tmp_path / "two.lef"
    assert run_main(gds, CASES / "lef_case_two_ports.spice", out)[0] == 0
    macro = parse(out.read_text())
    assert [pin[:3] for pin in macro["pins"]] == [("OUTP", "OUTPUT", "SIGNAL"), ("OUTN", "OUTPUT", "SIGNAL")]
    assert macro["pins"][0][3] == [[("met1", [("RECT", ("0.000", "1.000", "1.000", "1.200"))])]]
    assert macro["obs"] == {}


def test_pin_takes_the_whole_metal_piece_of_its_label(tmp_path):
    report("a strap joined to the pin box goes in the PIN, a separate met1 box under OBS")
    drawing = Drawing()
    drawing.port("OUTP", 0, 0, 1, 0.2)
    drawing.box("met1", 0.8, 0, 0.94, 2.0)
    drawing.box("met1", 2.0, 0, 2.14, 2.0)
    gds = drawing.write(tmp_path / "strap.gds")
    out = tmp_path / "strap.lef"
    assert run_main(gds, CASES / "lef_case.spice", out)[0] == 0
    macro = parse(out.read_text())
    assert macro["pins"][0][3] == [[("met1", [("RECT", ("0.000", "0.000", "1.000", "0.200")),
                                              ("RECT", ("0.800", "0.200", "0.940", "2.000"))])]]
    assert macro["obs"] == {"met1": [("RECT", ("2.000", "0.000", "2.140", "2.000"))]}


# Refusals

def refused(tmp_path, gds, spice, message):
    out = tmp_path / "refused.lef"
    code, output = run_main(gds, spice, out)
    assert code != 0
    assert message in output
    assert not out.exists()


def test_missing_gds_is_refused(tmp_path):
    report("a GDS that does not exist")
    refused(tmp_path, tmp_path / "nothing.gds", CASES / "lef_case.spice", f"no GDS at {tmp_path / 'nothing.gds'}")


def test_garbled_gds_is_refused(tmp_path):
    report("a text file named .gds")
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    refused(tmp_path, path, CASES / "lef_case.spice", "is not a GDS file")


def test_gds_without_labels_is_refused(tmp_path):
    report("metal but no label in the top cell, only the sub-cell's")
    drawing = Drawing()
    drawing.box("met1", 0, 0, 1, 0.2)
    drawing.wire(0, 1)
    refused(tmp_path, drawing.write(tmp_path / "bare.gds"), CASES / "lef_case.spice",
            "top cell lef_case has no label on any metal")


def test_label_just_off_its_metal_is_refused(tmp_path):
    report("a label 5 nm right of its met1")
    drawing = Drawing()
    drawing.port("OUTP", 0, 0, 1, 0.2, at=(1.005, 0.1))
    refused(tmp_path, drawing.write(tmp_path / "off.gds"), CASES / "lef_case.spice",
            "label OUTP at (1.005, 0.100) um lies on no met1 of lef_case")


def test_label_on_a_layer_without_metal_is_refused(tmp_path):
    report("a met2 label where the top cell has no met2 at all")
    drawing = Drawing()
    drawing.box("met1", 0, 0, 1, 0.2)
    drawing.text("OUTP", 0.5, 0.1, layer="met2.label")
    refused(tmp_path, drawing.write(tmp_path / "nometal.gds"), CASES / "lef_case.spice",
            "label OUTP at (0.500, 0.100) um lies on no met2 of lef_case")


def test_port_without_label_is_refused(tmp_path):
    report("OUTN of the schematic has no label")
    gds = case_gds(tmp_path / "lef_case.gds", PLACES["port left, wire low"])
    refused(tmp_path, gds, CASES / "lef_case_two_ports.spice", "port OUTN of the schematic has no label in lef_case")


def test_label_of_no_port_is_refused(tmp_path):
    report("a top-cell label VBIAS that the schematic does not have")
    drawing = Drawing()
    drawing.port("OUTP", 0, 0, 1, 0.2)
    drawing.port("VBIAS", 0, 1, 1, 1.2)
    refused(tmp_path, drawing.write(tmp_path / "stray.gds"), CASES / "lef_case.spice",
            "label VBIAS in lef_case names no port of the schematic")


def test_two_ports_on_one_metal_are_refused(tmp_path):
    report("OUTP and OUTN labels on one piece of met1")
    drawing = Drawing()
    drawing.port("OUTP", 0, 0, 2, 0.2, at=(0.5, 0.1))
    drawing.text("OUTN", 1.5, 0.1)
    refused(tmp_path, drawing.write(tmp_path / "short.gds"), CASES / "lef_case_two_ports.spice",
            "label OUTN at (1.500, 0.100) um lies on the met1 of port OUTP")


def test_shape_off_the_grid_is_refused(tmp_path):
    report("a met2 wire 1 nm off the 5 nm grid")
    drawing = Drawing()
    drawing.port("OUTP", 0, 0, 1, 0.2)
    drawing.box("met2", 0, 1, 1.001, 1.2)
    refused(tmp_path, drawing.write(tmp_path / "offgrid.gds"), CASES / "lef_case.spice",
            "corner (1.001, 1.200) um is off the 0.005 um grid")


def test_port_without_direction_is_refused(tmp_path):
    report("a port name that the direction table lacks")
    gds = case_gds(tmp_path / "lef_case.gds", PLACES["port left, wire low"])
    refused(tmp_path, gds, CASES / "lef_case_spare_port.spice", "port SPARE has no direction and use")


def test_schematic_without_the_cell_is_refused(tmp_path):
    report("a schematic without a .subckt of the top cell")
    gds = case_gds(tmp_path / "lef_case.gds", PLACES["port left, wire low"])
    refused(tmp_path, gds, CASES / "lef_other_cell.spice", "has no .subckt lef_case")


def test_garbled_schematic_is_refused(tmp_path):
    report("a schematic whose instance line lost a value")
    gds = case_gds(tmp_path / "lef_case.gds", PLACES["port left, wire low"])
    refused(tmp_path, gds, CASES / "garbled_cell.spice", "cannot read the instance line")


# The committed abstract of the block

def test_committed_dac8_lef_follows_the_schematic():
    path = ROOT / "views" / "dac8.lef"
    report(f"reading {path}")
    text = path.read_text()
    assert text.startswith("# Generated by python -m elkar.views.lef from dac8.gds")
    macro = parse(text)
    assert macro["version"] == "5.8" and macro.get("ended")
    assert (macro["cell"], macro["class"]) == ("dac8", "BLOCK")

    report("pins in the order of the .subckt line, with their direction and use, each on metal")
    ports = schematic.read(ROOT / "cells" / "dac8.spice")["dac8"][0]
    assert [pin[0] for pin in macro["pins"]] == ports
    for name, direction, use, pin_ports in macro["pins"]:
        assert (direction, use) == DAC8_PORTS[name]
        assert pin_ports and all(shapes for port in pin_ports for _, shapes in port)

    report("obstructions on every wiring layer the block uses")
    assert sorted(macro["obs"]) == ["li1", "met1", "met2", "met3"]

    report("every corner on the 5 nm grid and, moved by ORIGIN, within SIZE")
    origin = np.array([float(value) for value in macro["origin"]])
    size = np.array([float(value) for value in macro["size"]])
    shapes = [shape for _, _, _, pin_ports in macro["pins"] for port in pin_ports for _, layer_shapes in port
              for shape in layer_shapes] + [shape for layer_shapes in macro["obs"].values() for shape in layer_shapes]
    numbers = [value for _, values in shapes for value in values]
    assert all(round(float(value) * 1000) % 5 == 0 for value in numbers)
    corners = np.array([float(value) for value in numbers]).reshape(-1, 2) + origin
    assert np.all(corners >= -1e-9) and np.all(corners <= size + 1e-9)

    report("KLayout reads one cell whose outline is SIZE from -ORIGIN")
    cell, outline, regions = klayout_regions(path)
    assert cell == "dac8"
    assert outline == kdb.Box(*(round(value * 1000) for value in (*-origin, *(size - origin))))
    assert {"met1.PIN", "met2.PIN", "li1.OBS", "met1.OBS", "met2.OBS", "met3.OBS"} <= set(regions)


# The extent that the generators print

def test_write_cell_prints_the_box_of_the_written_gds(tmp_path, capsys):
    from laygo2.object.database import Design
    from laygo2.object.physical import Rect

    from elkar.tech.sky130 import cells

    report("a met1 rectangle with extensions, which laygo2's bbox leaves out")
    design = Design(name="outline_case", libname="elkar")
    design.append(Rect(xy=np.array([[-2000, -3000], [1000, 500]]), layer=["met1", "drawing"],
                       hextension=100, vextension=50, name="plate"))
    path = cells.write_cell(tmp_path / "outline_case.gds", design)
    printed = capsys.readouterr().out
    print(printed, end="")
    assert "outline_case, 3.200 um x 3.600 um from (-2.100, -3.050)" in printed
    layout = kdb.Layout()
    layout.read(str(path))
    assert layout.top_cell().dbbox() == kdb.DBox(-2.1, -3.05, 1.1, 0.55)
