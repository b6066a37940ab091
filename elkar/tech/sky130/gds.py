# GDS writer for laygo2 designs

from pathlib import Path

import klayout.db as kdb
import laygo2.object as lo
import numpy as np

from .layers import gds_layer

DBU_UM = 0.001
LABEL_SIZE_NM = 100

# GDS property attribute that carries the name of an instance
INSTANCE_NAME_ATTRIBUTE = 61

TRANSFORMS = {
    "R0": (0, False),
    "R90": (1, False),
    "R180": (2, False),
    "R270": (3, False),
    "MX": (0, True),
    "MY": (2, True),
}


class GdsWriter:
    """Writes laygo2 designs as GDS cells, one cell per design and per template instance."""

    def __init__(self):
        self.layout = kdb.Layout()
        self.layout.dbu = DBU_UM
        self.cells = {}
        self.designs = {}
        self.layers = {}

    def layer(self, name, purpose):
        key = (name, purpose)
        if key not in self.layers:
            number, datatype = gds_layer(name, purpose)
            self.layers[key] = self.layout.layer(number, datatype)
        return self.layers[key]

    def add(self, *designs):
        """Registers designs; the first call of cell() on one writes it."""
        for design in designs:
            self.designs[design.cellname] = design
        for design in designs:
            self.cell(design.cellname)

    def cell(self, cellname):
        if cellname in self.cells:
            return self.cells[cellname]
        if cellname not in self.designs:
            raise KeyError(f"no design named {cellname} was given to the writer")
        design = self.designs[cellname]
        cell = self.layout.create_cell(cellname)
        self.cells[cellname] = cell
        for rect in design.rects.values():
            self._rect(cell, rect)
        for path in design.paths.values():
            self._path(cell, path)
        for pin in design.pins.values():
            self._pin(cell, pin)
        for text in design.texts.values():
            x, y = np.asarray(text.xy).reshape(-1, 2)[0]
            cell.shapes(self.layer(text.layer[0], text.layer[1])).insert(kdb.Text(text.text, kdb.Trans(int(x), int(y))))
        for instance in design.virtual_instances.values():
            self._place(cell, self._virtual_cell(instance), instance)
        for instance in design.instances.values():
            self._place(cell, self.cell(instance.cellname), instance)
        return cell

    def _rect(self, cell, rect):
        xy = np.sort(np.asarray(rect.xy), axis=0)
        x0, y0 = xy[0] - [rect.hextension, rect.vextension]
        x1, y1 = xy[1] + [rect.hextension, rect.vextension]
        cell.shapes(self.layer(rect.layer[0], rect.layer[1])).insert(kdb.Box(int(x0), int(y0), int(x1), int(y1)))

    def _path(self, cell, path):
        points = [kdb.Point(int(x), int(y)) for x, y in np.asarray(path.xy)]
        extension = int(path.extension)
        shape = kdb.Path(points, int(path.width), extension, extension)
        cell.shapes(self.layer(path.layer[0], "drawing")).insert(shape)

    def _pin(self, cell, pin):
        # draw the metal on its drawing and pin purposes, the net name on its label purpose
        metal = pin.layer[0]
        xy = np.sort(np.asarray(pin.xy), axis=0)
        box = kdb.Box(int(xy[0][0]), int(xy[0][1]), int(xy[1][0]), int(xy[1][1]))
        cell.shapes(self.layer(metal, "drawing")).insert(box)
        cell.shapes(self.layer(metal, "pin")).insert(box)
        text = kdb.Text(pin.netname, kdb.Trans(box.center().x, box.center().y))
        text.size = LABEL_SIZE_NM
        cell.shapes(self.layer(metal, "label")).insert(text)

    def _virtual_cell(self, instance):
        name = instance.cellname
        if name in self.cells:
            return self.cells[name]
        cell = self.layout.create_cell(name)
        self.cells[name] = cell
        for element in instance.native_elements.values():
            if isinstance(element, lo.Rect):
                self._rect(cell, element)
        return cell

    def _place(self, parent, child, instance):
        rotation, mirror = TRANSFORMS[instance.transform]
        x, y = (int(value) for value in instance.xy)
        trans = kdb.Trans(rotation, mirror, x, y)
        if instance.shape is not None and tuple(instance.shape) != (1, 1):
            columns, rows = (int(value) for value in instance.shape)
            pitch_x, pitch_y = (int(value) for value in instance.pitch)
            array = kdb.CellInstArray(child.cell_index(), trans, kdb.Vector(pitch_x, 0), kdb.Vector(0, pitch_y),
                                      columns, rows)
        else:
            array = kdb.CellInstArray(child.cell_index(), trans)
        placed = parent.insert(array)
        if instance.name:
            placed.set_property(INSTANCE_NAME_ATTRIBUTE, instance.name)

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = kdb.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(str(path), options)
        return path


def write_gds(path, *designs):
    """Writes designs (sub-cells before or after their users) to one GDS file."""
    writer = GdsWriter()
    writer.add(*designs)
    return writer.write(path)
