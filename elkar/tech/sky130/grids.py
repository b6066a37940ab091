# SKY130 placement and routing grids on laygo2

import numpy as np
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.template import UserDefinedTemplate

from . import rules, templates
from .rules import nm

# Tracks follow the kit's technology LEF: pitch and offset of half a pitch
ROUTING_LAYERS = {
    "met1": {"pitch": nm(rules.MET1_PITCH_UM), "width": nm(rules.M1_1_WIDTH_UM)},
    "met2": {"pitch": nm(rules.MET2_PITCH_UM), "width": nm(rules.M2_1_WIDTH_UM)},
    "met3": {"pitch": nm(rules.MET3_PITCH_UM), "width": nm(rules.M3_1_WIDTH_UM)},
    "met4": {"pitch": nm(rules.MET4_PITCH_UM), "width": nm(rules.M4_1_WIDTH_UM)},
}

# Horizontal and vertical layer of each routing grid; met5 is not used
ROUTING_GRIDS = {
    "routing_12": ("met1", "met2"),
    "routing_23": ("met3", "met2"),
    "routing_34": ("met3", "met4"),
}


def placement_grid():
    """Poly pitch across, two met1 tracks up."""
    return PlacementGrid(
        name="placement",
        vgrid=OneDimGrid(name="placement_x", scope=[0, templates.PLACEMENT_X_NM], elements=[0]),
        hgrid=OneDimGrid(name="placement_y", scope=[0, templates.PLACEMENT_Y_NM], elements=[0]),
    )


def fixed_via(from_layer, to_layer, size=(1, 1)):
    """A via_stack with its parameters bound, for a routing grid's via map."""
    bound = {"from_layer": from_layer, "to_layer": to_layer, "size": size}
    via = templates.via_stack
    return UserDefinedTemplate(
        bbox_func=lambda params=None: via.bbox(bound),
        pins_func=lambda params=None: via.pins(bound),
        generate_func=lambda name=None, shape=None, pitch=None, transform="R0", netmap=None, params=None:
            via.generate(name=name, shape=shape, pitch=pitch, transform=transform, params=bound),
        name=f"via_{from_layer}_{to_layer}",
    )


def _track_grid(name, layer):
    spec = ROUTING_LAYERS[layer]
    return OneDimGrid(name=name, scope=[0, spec["pitch"]], elements=[spec["pitch"] // 2])


def routing_grid(name):
    """One of routing_12, routing_23 and routing_34."""
    if name not in ROUTING_GRIDS:
        raise KeyError(f"no routing grid named {name}; the grids are {', '.join(ROUTING_GRIDS)}")
    horizontal, vertical = ROUTING_GRIDS[name]
    lower, upper = sorted((horizontal, vertical), key=lambda layer: int(layer[-1]))
    via = fixed_via(lower, upper)
    hspec, vspec = ROUTING_LAYERS[horizontal], ROUTING_LAYERS[vertical]

    def mapping(values):
        return CircularMapping(np.array(values, dtype=object), dtype=object)

    return RoutingGrid(
        name=name,
        vgrid=_track_grid(f"{name}_x", vertical),
        hgrid=_track_grid(f"{name}_y", horizontal),
        vwidth=CircularMapping([vspec["width"]]),
        hwidth=CircularMapping([hspec["width"]]),
        vextension=CircularMapping([vspec["width"] // 2]),
        hextension=CircularMapping([hspec["width"] // 2]),
        vlayer=mapping([[vertical, "drawing"]]),
        hlayer=mapping([[horizontal, "drawing"]]),
        pin_vlayer=mapping([[vertical, "pin"]]),
        pin_hlayer=mapping([[horizontal, "pin"]]),
        viamap=CircularMappingArray(elements=np.array([[via]], dtype=object), dtype=object),
        primary_grid="vertical" if vspec["pitch"] <= hspec["pitch"] else "horizontal",
    )
