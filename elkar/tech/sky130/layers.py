# SKY130 GDS layer map

# Numbers as listed in the kit's KLayout layer table (sky130A.lyp).
DRAWING = 20
PIN = 16
LABEL = 5

GDS_LAYERS = {
    ("nwell", "drawing"): (64, 20),
    ("diff", "drawing"): (65, 20),
    ("tap", "drawing"): (65, 44),
    ("poly", "drawing"): (66, 20),
    ("poly", "res"): (66, 13),
    ("licon1", "drawing"): (66, 44),
    ("li1", "drawing"): (67, 20),
    ("li1", "pin"): (67, 16),
    ("li1", "label"): (67, 5),
    ("mcon", "drawing"): (67, 44),
    ("met1", "drawing"): (68, 20),
    ("met1", "pin"): (68, 16),
    ("met1", "label"): (68, 5),
    ("via", "drawing"): (68, 44),
    ("met2", "drawing"): (69, 20),
    ("met2", "pin"): (69, 16),
    ("met2", "label"): (69, 5),
    ("via2", "drawing"): (69, 44),
    ("met3", "drawing"): (70, 20),
    ("met3", "pin"): (70, 16),
    ("met3", "label"): (70, 5),
    ("via3", "drawing"): (70, 44),
    ("met4", "drawing"): (71, 20),
    ("met4", "pin"): (71, 16),
    ("met4", "label"): (71, 5),
    ("capm", "drawing"): (89, 44),
    ("urpm", "drawing"): (79, 20),
    ("nsdm", "drawing"): (93, 44),
    ("psdm", "drawing"): (94, 20),
    ("npc", "drawing"): (95, 20),
    ("lvtn", "drawing"): (125, 44),
}

# Routing layers from the bottom, with the cut above each
METALS = ("li1", "met1", "met2", "met3", "met4")
CUTS = {"li1": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}


def gds_layer(name, purpose="drawing"):
    """(layer, datatype) of a kit layer name and purpose."""
    try:
        return GDS_LAYERS[(name, purpose)]
    except KeyError:
        raise KeyError(f"layer {name}.{purpose} is not in the SKY130 layer map") from None
