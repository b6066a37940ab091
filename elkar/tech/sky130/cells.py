# Helpers for cell generators

import numpy as np
from laygo2.object.physical import Instance, Pin, Rect
from laygo2.object.template import NativeInstanceTemplate

from .templates import via_stack


def box_of(obj):
    """(x0, y0, x1, y1) of a pin, rectangle or instance, in nm."""
    xy = np.sort(np.asarray(obj.bbox if isinstance(obj, Instance) else obj.xy), axis=0)
    grow_x, grow_y = (obj.hextension, obj.vextension) if isinstance(obj, Rect) else (0, 0)
    return int(xy[0][0] - grow_x), int(xy[0][1] - grow_y), int(xy[1][0] + grow_x), int(xy[1][1] + grow_y)


def center_of(obj):
    x0, y0, x1, y1 = box_of(obj)
    return (x0 + x1) // 2, (y0 + y1) // 2


def label(design, net, box, layer="met1"):
    """A port: the metal on the drawing and pin purposes with the net name as its label."""
    x0, y0, x1, y1 = box
    return design.append(Pin(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "pin"], netname=net, name=net))[1]


def wire(design, layer, box, name=None):
    x0, y0, x1, y1 = box
    return design.append(Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "drawing"], name=name))[1]


def via(design, x, y, from_layer="met1", to_layer="met2", size=(1, 1), name=None):
    """A via_stack centred on (x, y)."""
    instance = via_stack.generate(name=name, params={"from_layer": from_layer, "to_layer": to_layer, "size": size})
    instance.xy = np.array([int(x), int(y)])
    design.append(instance)
    return instance


def cell_template(design, libname):
    """A finished cell as a laygo2 template for the cells that place it."""
    return NativeInstanceTemplate(libname=libname, cellname=design.cellname, bbox=design.bbox, pins=design.pins)


def track(grid, x, y):
    """Abstract [m, n] of a physical point that lies on the routing grid."""
    mn = grid.mn(np.array([int(x), int(y)]))
    if any(value is None for value in mn):
        raise ValueError(f"({x}, {y}) nm is not on a track of {grid.name}")
    return [int(value) for value in mn]


def write_cell(path, design, *parts):
    """Write a cell and the cells it places, and say what was written."""
    from .gds import GdsWriter

    writer = GdsWriter()
    writer.add(design, *parts)
    written = writer.write(path)
    # Print the box of the written shapes on every layer, which can differ from laygo2's bbox by a ring or an overhang
    box = writer.cells[design.cellname].dbbox()
    placed = f", with {', '.join(part.cellname for part in parts)}" if parts else ""
    print(f"wrote {written}: {design.cellname}, {box.width():.3f} um x {box.height():.3f} um "
          f"from ({box.left:.3f}, {box.bottom:.3f}){placed}")
    return written


def extent(design, *parts):
    """(x0, y0, x1, y1) in nm of everything a design draws, on every layer."""
    from .gds import GdsWriter

    writer = GdsWriter()
    writer.add(design, *parts)
    box = writer.cells[design.cellname].bbox()
    return box.left, box.bottom, box.right, box.top
