# Schematic sizes against the sizing file

import tomllib
from pathlib import Path

import pytest

from elkar import schematic
from elkar.sizing.targets import COPY_SCALE, MIRROR_LENGTH_UM, MIRROR_WIDTH_UM

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MODEL = "sky130_fd_pr__nfet_01v8_lvt"


@pytest.fixture(scope="module")
def sizing():
    return tomllib.loads((ROOT / "cells" / "sizing.toml").read_text())


def kit_devices(cell):
    ports, instances = schematic.read(ROOT / "cells" / f"{cell}.spice")[cell]
    return ports, [instance for instance in instances if instance.model == MODEL]


def assert_size(instance, size):
    fingers = int(instance.params.get("nf", 1))
    assert fingers == size.get("fingers", 1), f"{instance.name}: {fingers} fingers"
    assert schematic.length_um(instance.params["w"]) == pytest.approx(size["width_um"] * fingers, abs=1e-6), instance.name
    assert schematic.length_um(instance.params["l"]) == pytest.approx(size["length_um"], abs=1e-6), instance.name


def test_segment_matches_sizing(sizing):
    print("checking dac_seg against [source]")
    ports, devices = kit_devices("dac_seg")
    assert ports == ["D", "G", "S", "VSS"]
    assert len(devices) == 1
    assert_size(devices[0], sizing["source"])


def test_cascode_and_switches_match_sizing(sizing):
    print("checking dac_cascsw against [cascode] and [switch]")
    ports, devices = kit_devices("dac_cascsw")
    assert ports == ["OUTP", "OUTN", "SWP", "SWN", "VCAS", "SRC", "VSS"]
    by_gate = {instance.nets[1]: instance for instance in devices}
    assert sorted(by_gate) == ["SWN", "SWP", "VCAS"]
    assert_size(by_gate["VCAS"], sizing["cascode"])
    assert_size(by_gate["SWP"], sizing["switch"])
    assert_size(by_gate["SWN"], sizing["switch"])


def test_unit_holds_the_sized_segments(sizing):
    print("checking dac_unit against [source] segments")
    ports, instances = schematic.read(ROOT / "cells" / "dac_unit.spice")["dac_unit"]
    assert ports == ["OUTP", "OUTN", "SWP", "SWN", "VCAS", "VBN", "VSS"]
    segments = [instance for instance in instances if instance.model == "dac_seg"]
    assert len(segments) == sizing["source"]["segments"]
    assert all(instance.nets[1] == "VBN" for instance in segments)
    assert sum(instance.model == "dac_cascsw" for instance in instances) == 1


def test_cascode_diode_matches_sizing(sizing):
    print("checking dac_vcas against [cascode_bias]")
    ports, devices = kit_devices("dac_vcas")
    assert ports == ["VCAS", "VSS"]
    assert len(devices) == 1 and devices[0].nets[:2] == ["VCAS", "VCAS"]
    assert_size(devices[0], sizing["cascode_bias"] | {"fingers": 1})


def test_reference_copy_keeps_the_source_ratio(sizing):
    print("checking that the copy in dac_bias has the W/L of the source stack")
    _, devices = kit_devices("dac_bias")
    copies = [instance for instance in devices if instance.nets[1] == "VBN"]
    source = sizing["source"]
    stack_ratio = source["width_um"] / (source["length_um"] * source["segments"])
    copy_ratio = schematic.length_um(copies[0].params["w"]) / sum(schematic.length_um(item.params["l"]) for item in copies)
    assert all(item.params == copies[0].params for item in copies)
    assert copy_ratio == pytest.approx(stack_ratio, rel=1e-9)


def test_bias_branch_of_the_sizing_matches_dac_bias(sizing):
    print("checking the sizing's bias branch against the copy and mirror of dac_bias")
    _, instances = schematic.read(ROOT / "cells" / "dac_bias.spice")["dac_bias"]
    copies = [instance for instance in instances if instance.model == MODEL and instance.nets[1] == "VBN"]
    mirror = [instance for instance in instances if instance.nets[1] == "PB"]
    source = sizing["source"]
    assert len(copies) == source["segments"]
    for item in copies:
        assert schematic.length_um(item.params["w"]) == pytest.approx(source["width_um"] * COPY_SCALE)
        assert schematic.length_um(item.params["l"]) == pytest.approx(source["length_um"] * COPY_SCALE)
    assert sorted(item.nets[0] for item in mirror) == ["PB", "VCAS"]
    for item in mirror:
        assert item.model == "sky130_fd_pr__pfet_01v8_lvt"
        assert schematic.length_um(item.params["w"]) == pytest.approx(MIRROR_WIDTH_UM)
        assert schematic.length_um(item.params["l"]) == pytest.approx(MIRROR_LENGTH_UM)


def test_length_reader_takes_units():
    assert schematic.length_um("13") == 13
    assert schematic.length_um("350n") == pytest.approx(0.35)
    with pytest.raises(schematic.SchematicError):
        schematic.length_um("13x")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(schematic.SchematicError, match="no schematic"):
        schematic.read(tmp_path / "absent.spice")


def test_garbled_schematic_fails():
    with pytest.raises(schematic.SchematicError, match="cannot read the instance line"):
        schematic.read(CASES / "garbled_cell.spice")


def test_unterminated_subcircuit_fails():
    with pytest.raises(schematic.SchematicError, match="has no .ends"):
        schematic.read(CASES / "unterminated_cell.spice")


def test_top_cell_ports_and_parts():
    print("checking dac8's ports, its nine cascode cells and the reference held on")
    ports, instances = schematic.read(ROOT / "cells" / "dac8.spice")["dac8"]
    assert ports == ["VDD", "VSS", "IREF"] + [f"D{index}" for index in range(8)] + ["OUTP", "OUTN"]
    cascodes = [instance for instance in instances if instance.model == "dac_cascsw"]
    drivers = [instance for instance in instances if instance.model == "dac_drv"]
    assert len(cascodes) == 9 and len(drivers) == 8
    reference = [instance for instance in cascodes if instance.nets[5] == "TOPREF"]
    assert len(reference) == 1
    assert reference[0].nets[:4] == ["IREF", "IREF", "VDD", "VSS"]
    assert {instance.nets[4] for instance in cascodes} == {"VCAS"}
    array = next(instance for instance in instances if instance.model == "dac_array")
    assert array.nets[-2:] == ["IREF", "VSS"]
