# SKY130 template tests

import os
import re
from pathlib import Path

import klayout.db as kdb
import pytest
from laygo2.object.database import Design

from elkar.tech import sky130
from elkar.tech.sky130 import layers

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LAYER_TABLE = PDK_ROOT / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"


def nmos(template="nmos_lvt", **overrides):
    params = {"finger_width_um": 1.0, "length_um": 0.5, "fingers": 1, "stack": 1, "dummies": 0}
    params.update(overrides)
    return getattr(sky130, template).generate(name="M1", params=params)


@pytest.mark.parametrize("template", ["nmos_lvt", "pmos_lvt"])
@pytest.mark.parametrize("key, value, bound", [
    ("length_um", 0.34, "minimum of 0.35 um"),
    ("length_um", 20.3, "maximum of 20 um"),
    ("finger_width_um", 0.41, "minimum of 0.42 um"),
])
def test_refuses_sizes_outside_the_lvt_range(template, key, value, bound):
    print(f"asking {template} for {key} = {value}")
    with pytest.raises(ValueError, match=rf"{key} = {value:g} um is .*{re.escape(bound)}"):
        nmos(template, **{key: value})


@pytest.mark.parametrize("template", ["nmos_lvt", "pmos_lvt"])
@pytest.mark.parametrize("key, value", [("length_um", 0.35), ("length_um", 20.0), ("finger_width_um", 0.42)])
def test_accepts_sizes_at_the_limits(template, key, value):
    print(f"asking {template} for {key} = {value}")
    assert nmos(template, **{key: value}).width > 0


@pytest.mark.parametrize("params, message", [
    ({"nets": ["S", "S"]}, "both sides of a finger"),
    ({"nets": ["S", "D"], "gates": ["D"]}, "share a name"),
    ({"nets": ["A", "D"]}, "source net 'S'"),
    ({"nets": ["S", "D", "S"], "fingers": 3}, "must name 4 nets"),
    ({"nets": "SD"}, "list of net names"),
])
def test_refuses_inconsistent_nets(params, message):
    print(f"asking for {params}")
    with pytest.raises(ValueError, match=message):
        sky130.nmos_lvt.generate(name="M1", params={"finger_width_um": 1.0, "length_um": 0.5} | params)


def test_pmos_sits_in_an_nwell_with_its_implant(tmp_path):
    print("writing a pmos_lvt and checking its well and implant")
    layout, top, gates = written_gates(tmp_path, nmos("pmos_lvt", fingers=2))
    region = {name: kdb.Region(top.begin_shapes_rec(layout.layer(*layers.gds_layer(name)))).merged()
              for name in ("nwell", "psdm", "nsdm", "diff")}
    assert region["nsdm"].is_empty()
    enclosure = round(sky130.rules.DIFFTAP_8_PDIFF_NWELL_ENCLOSURE_UM / layout.dbu)
    assert (region["diff"].sized(enclosure) - region["nwell"]).is_empty()
    assert (region["diff"] - region["psdm"]).is_empty()


@pytest.mark.parametrize("params, message", [
    ({"finger_width_um": 1.0}, "length_um is missing"),
    ({"finger_width_um": "wide", "length_um": 0.5}, "finger_width_um = 'wide' is not a length"),
    ({"finger_width_um": 1.0, "length_um": 0.352}, "not on the 0.005 um grid"),
    ({"finger_width_um": 1.0, "length_um": 0.5, "fingers": 0}, "fingers = 0"),
])
def test_refuses_missing_and_garbled_parameters(params, message):
    print(f"asking for {params}")
    with pytest.raises(ValueError, match=message):
        sky130.nmos_lvt.generate(name="M1", params=params)


def test_via_stack_refuses_a_wrong_order():
    print("asking for a via from met2 down to met1")
    with pytest.raises(ValueError, match="must lie above"):
        sky130.via_stack.generate(params={"from_layer": "met2", "to_layer": "met1"})


def written_gates(tmp_path, instance):
    design = Design(name="gates", libname="test")
    design.place(instance, sky130.placement_grid(), [0, 0])
    path = sky130.write_gds(tmp_path / "gates.gds", design)
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    region = {name: kdb.Region(top.begin_shapes_rec(layout.layer(*layers.gds_layer(name)))) for name in ("poly", "diff")}
    return layout, top, (region["poly"] & region["diff"]).merged()


def test_written_gates_have_the_drawn_size(tmp_path):
    print("writing an nmos_lvt with 2 fingers of 2 stacked gates and a dummy at each end")
    instance = nmos(finger_width_um=2.0, length_um=0.5, fingers=2, stack=2, dummies=1)
    layout, top, gates = written_gates(tmp_path, instance)
    boxes = [polygon.bbox() for polygon in gates.each()]
    print(f"found {len(boxes)} gates")
    assert len(boxes) == 2 * 2 + 2
    for box in boxes:
        assert box.width() * layout.dbu == pytest.approx(0.5)
        assert box.height() * layout.dbu == pytest.approx(2.0)


def test_written_shapes_are_on_the_grid(tmp_path):
    print("writing an nmos_lvt of odd size and checking every vertex")
    layout, top, _ = written_gates(tmp_path, nmos(finger_width_um=3.335, length_um=1.115, fingers=3, dummies=2))
    grid = round(sky130.rules.GRID_UM / layout.dbu)
    vertices = 0
    for layer in layout.layer_indexes():
        for shape in top.begin_shapes_rec(layer).each():
            polygon = shape.shape().polygon.transformed(shape.trans())
            for point in polygon.each_point_hull():
                vertices += 1
                assert point.x % grid == 0 and point.y % grid == 0, f"{point} on {layout.get_info(layer)}"
    print(f"{vertices} vertices on the {sky130.rules.GRID_UM} um grid")
    assert vertices


def test_layer_map_agrees_with_the_kit():
    print(f"reading {LAYER_TABLE}")
    assert LAYER_TABLE.is_file(), f"the kit's layer table is missing at {LAYER_TABLE}"
    # The table names urpm without a purpose, which is its drawing layer
    kit = {}
    for name, purpose, layer, datatype in re.findall(r"<name>(\w+)(?:\.(\w+))? - (\d+)/(\d+)</name>",
                                                     LAYER_TABLE.read_text()):
        kit[f"{name}.{purpose or 'drawing'}"] = (int(layer), int(datatype))
    for (name, purpose), numbers in layers.GDS_LAYERS.items():
        assert kit.get(f"{name}.{purpose}") == numbers, f"{name}.{purpose}"


def test_tied_fingers_admit_one_net_on_both_sides():
    print("asking for a finger with S on both sides, tied and not")
    tied = sky130.nmos_lvt.generate(name="M1", params={"finger_width_um": 1.0, "length_um": 0.5,
                                                       "nets": ["S", "S"], "tied_fingers": True})
    assert set(tied.pins) == {"S", "G"}
    with pytest.raises(ValueError, match="both sides of a finger"):
        sky130.nmos_lvt.generate(name="M1", params={"finger_width_um": 1.0, "length_um": 0.5,
                                                    "nets": ["S", "S"], "tied_fingers": False})
    with pytest.raises(ValueError, match="tied_fingers = 'yes' must be True or False"):
        sky130.nmos_lvt.generate(name="M1", params={"finger_width_um": 1.0, "length_um": 0.5,
                                                    "nets": ["S", "S"], "tied_fingers": "yes"})
