# Schematic sizes against the sizing file

import tomllib
from pathlib import Path

import pytest

from elkar import schematic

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


def test_bench_bias_matches_sizing(sizing):
    print("checking the unit bench's bias devices")
    _, devices = schematic.read(ROOT / "benches" / "unit_bias.spice")["unit_bias"]
    copies = [instance for instance in devices if instance.model == MODEL and instance.nets[1] == "VBN"]
    diodes = [instance for instance in devices if instance.model == MODEL and instance.nets[1] == "VCAS"]
    assert len(copies) == sizing["source"]["segments"]
    for instance in copies:
        assert_size(instance, sizing["source"])
    assert len(diodes) == 1
    assert_size(diodes[0], sizing["cascode_bias"] | {"fingers": 1})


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
