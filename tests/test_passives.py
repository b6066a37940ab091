# MiM capacitor and xhigh_po resistor template tests

import re
import sys
from pathlib import Path

import klayout.db as kdb
import pytest
from laygo2.object.database import Design

from elkar import schematic
from elkar.sizing import KitError
from elkar.sizing import passives
from elkar.sizing.kit import find_kit
from elkar.tech import sky130
from elkar.tech.sky130 import cells, layers, rules

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import mim_cap_demo  # noqa: E402
import poly_res_demo  # noqa: E402


# Kit coefficients of the hand calculations, as the model files state them
MIM_AREA_F_PER_UM2 = 2e-15  # sw_cap_mim_ca
MIM_OFFSET_UM = 0.15  # sw_cap_mim_dw, 1.5e-07 m
RES_SHEET_OHM = 2000.0  # sw_sky130_fd_pr__res_xhigh_po_rs
RES_LENGTH_OFFSET_UM = 0.0592  # leff = l - 0.0592
RES_BODY_WIDTH_UM = 0.35 - 0.056 - 0.0672 * (0.69 - 0.35)  # weff less the current-crowding term
RES_HEAD_OHM = 188.2 / (RES_BODY_WIDTH_UM + 1.41)  # rhead0, sw_poly_head_res = 1


def capacitor(**overrides):
    params = {"width_um": 5.0, "length_um": 5.0} | overrides
    return sky130.mim_cap.generate(name="C1", params=params)


def resistor(**overrides):
    params = {"length_um": 10.0, "segments": 4} | overrides
    return sky130.poly_res.generate(name="R1", params=params)


# Parameter limits

@pytest.mark.parametrize("key", ["width_um", "length_um"])
@pytest.mark.parametrize("value, bound", [(1.995, "minimum of 2 um"), (20.005, "maximum of 20 um")])
def test_mim_cap_refuses_sizes_outside_the_kit_range(key, value, bound):
    print(f"asking mim_cap for {key} = {value}")
    with pytest.raises(ValueError, match=rf"{key} = {value:g} um is .*{re.escape(bound)}"):
        capacitor(**{key: value})


@pytest.mark.parametrize("key", ["width_um", "length_um"])
@pytest.mark.parametrize("value", [2.0, 20.0])
def test_mim_cap_accepts_sizes_at_the_limits(key, value):
    print(f"asking mim_cap for {key} = {value}")
    assert capacitor(**{key: value}).width > 0


def test_mim_cap_minimum_holds_capm_1_and_the_device_range():
    print(f"mim_cap minimum {rules.MIM_SIDE_MIN_UM} um, capm.1 {rules.CAPM_1_WIDTH_UM} um, "
          f"device generator {rules.MIM_DEVICE_SIDE_MIN_UM} um")
    assert rules.MIM_SIDE_MIN_UM >= rules.CAPM_1_WIDTH_UM
    assert rules.MIM_SIDE_MIN_UM >= rules.MIM_DEVICE_SIDE_MIN_UM
    assert rules.MIM_SIDE_MAX_UM <= rules.CAPM_6_SIDE_MAX_UM
    assert rules.MIM_SIDE_MAX_UM <= rules.MIM_DEVICE_SIDE_MAX_UM


@pytest.mark.parametrize("params, message", [
    ({"width_um": 5.0}, "length_um is missing"),
    ({"width_um": "wide", "length_um": 5.0}, "width_um = 'wide' is not a length"),
    ({"width_um": 5.0, "length_um": None}, "length_um = None is not a length"),
    ({"width_um": 5.002, "length_um": 5.0}, "not on the 0.005 um grid"),
])
def test_mim_cap_refuses_missing_and_garbled_parameters(params, message):
    print(f"asking mim_cap for {params}")
    with pytest.raises(ValueError, match=message):
        sky130.mim_cap.generate(name="C1", params=params)


@pytest.mark.parametrize("params, message", [
    ({"segments": 4}, "length_um is missing"),
    ({"length_um": 0.505, "segments": 4}, "length_um = 0.505 um is below the minimum of 0.51 um"),
    ({"length_um": "long", "segments": 4}, "length_um = 'long' is not a length"),
    ({"length_um": 10.002, "segments": 4}, "not on the 0.005 um grid"),
    ({"length_um": 10.0}, "segments is missing"),
    ({"length_um": 10.0, "segments": 0}, "segments = 0 must be a whole number of at least 1"),
    ({"length_um": 10.0, "segments": 2.5}, "segments = 2.5 must be a whole number"),
    ({"length_um": 10.0, "segments": "four"}, "segments = 'four' must be a whole number"),
    ({"length_um": 10.0, "segments": True}, "segments = True must be a whole number"),
    ({"length_um": 10.0, "segments": 4, "parallel": 0}, "parallel = 0 must be a whole number of at least 1"),
])
def test_poly_res_refuses_bad_lengths_and_counts(params, message):
    print(f"asking poly_res for {params}")
    with pytest.raises(ValueError, match=message):
        sky130.poly_res.generate(name="R1", params=params)


def test_poly_res_accepts_the_shortest_body():
    print(f"asking poly_res for length_um = {rules.XHIGH_PO_LENGTH_MIN_UM}, a single segment")
    assert resistor(length_um=rules.XHIGH_PO_LENGTH_MIN_UM, segments=1).height > 0


def test_poly_res_shortest_body_keeps_magic_width_rule():
    shortened = rules.XHIGH_PO_LENGTH_MIN_UM - 2 * rules.XHIGH_PO_EXTRACTION_END_UM
    print(f"shortest body {rules.XHIGH_PO_LENGTH_MIN_UM} um, {shortened:.3f} um as Magic extracts it")
    assert shortened >= rules.UHRPOLY_WIDTH_UM - 1e-9
    assert rules.XHIGH_PO_LENGTH_MIN_UM >= rules.XHIGH_PO_DEVICE_LENGTH_MIN_UM


# Nominal values against hand calculations

def test_mim_capacitance_matches_a_hand_calculation():
    hand = MIM_AREA_F_PER_UM2 * (3.0 + MIM_OFFSET_UM) * (7.0 + MIM_OFFSET_UM)
    value = passives.mim_cap_capacitance_f({"width_um": 3.0, "length_um": 7.0})
    print(f"mim_cap 3 x 7 um: {value * 1e15:.4f} fF, by hand {hand * 1e15:.4f} fF")
    assert value == pytest.approx(hand, rel=1e-9, abs=0)
    assert hand == pytest.approx(45.045e-15, rel=1e-9, abs=0)


def test_mim_capacitance_refuses_a_size_the_template_refuses():
    print("asking for the capacitance of a 1.995 um wide mim_cap")
    with pytest.raises(ValueError, match="below the minimum"):
        passives.mim_cap_capacitance_f({"width_um": 1.995, "length_um": 5.0})


def test_poly_res_resistance_matches_a_hand_calculation():
    segment = RES_SHEET_OHM * (10.0 - RES_LENGTH_OFFSET_UM) / RES_BODY_WIDTH_UM + 2 * RES_HEAD_OHM
    value = passives.poly_res_resistance_ohm({"length_um": 10.0, "segments": 4})
    print(f"poly_res 4 x 10 um: {value / 1e3:.3f} kohm, by hand {4 * segment / 1e3:.3f} kohm")
    assert value == pytest.approx(4 * segment, rel=1e-9)
    assert value == pytest.approx(294.186e3, rel=1e-5)


def test_parallel_strings_divide_the_resistance():
    segment = RES_SHEET_OHM * (5.0 - RES_LENGTH_OFFSET_UM) / RES_BODY_WIDTH_UM + 2 * RES_HEAD_OHM
    value = passives.poly_res_resistance_ohm({"length_um": 5.0, "segments": 3, "parallel": 2})
    print(f"poly_res 2 strings of 3 x 5 um: {value / 1e3:.3f} kohm, by hand {1.5 * segment / 1e3:.3f} kohm")
    assert value == pytest.approx(1.5 * segment, rel=1e-9)


# Kit files

def copy_kit(tmp_path, name="sky130A"):
    """A PDK_ROOT holding links to the combined model files of the installed kit."""
    source = find_kit().combined
    target = tmp_path / "pdk" / name / "libs.tech" / "combined"
    for relative in ["sky130.lib.spice"] + [f"{folder}/{path.name}" for folder in ("continuous", "rescap")
                                            for path in (source / folder).iterdir()]:
        (target / relative).parent.mkdir(parents=True, exist_ok=True)
        (target / relative).symlink_to(source / relative)
    return tmp_path / "pdk", target


@pytest.mark.parametrize("relative, reader", [
    (passives.CAPACITOR_MODELS, passives.mim_model),
    (passives.CAPACITOR_PARAMETERS, passives.mim_model),
    (passives.RESISTOR_MODELS, passives.resistor_model),
    (passives.RESISTOR_PARAMETERS, passives.resistor_model),
    (passives.FIXED_RESISTORS, passives.resistor_model),
])
def test_a_missing_model_file_fails_clearly(tmp_path, relative, reader):
    root, combined = copy_kit(tmp_path)
    (combined / relative).unlink()
    print(f"reading {reader.__name__} with {relative} missing")
    with pytest.raises(KitError, match=rf"has no model file at .*{re.escape(relative)}"):
        reader(find_kit(pdk_root=root))


def test_the_copied_kit_reads_like_the_installed_one(tmp_path):
    root, _ = copy_kit(tmp_path)
    print(f"reading the coefficients from a copy of the kit under {root}")
    assert passives.mim_model(find_kit(pdk_root=root)) == passives.mim_model()
    assert passives.resistor_model(find_kit(pdk_root=root)) == passives.resistor_model()


def test_a_wrong_kit_fails_clearly(tmp_path):
    root, _ = copy_kit(tmp_path)
    print("asking for the kit nokit")
    with pytest.raises(KitError, match="kit 'nokit' is not installed"):
        passives.mim_model(find_kit("nokit", pdk_root=root))


def test_an_unset_pdk_root_fails_clearly(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    print("reading the MiM coefficients without PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        passives.mim_cap_capacitance_f({"width_um": 5.0, "length_um": 5.0})


def garble(combined, relative, old, new):
    path = combined / relative
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path}"
    path.unlink()
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("relative, old, new, reader, message", [
    (passives.CAPACITOR_MODELS, "c1 c0  c1 c = {carea}", "c1 c0  c1 c = {carea}\nc2 c0 c1 c = {cperim}",
     passives.mim_model, "not the one area capacitor"),
    (passives.CAPACITOR_MODELS, "wc = {w+sw_cap_mim_dw*1e6}", "wc = {w+2*sw_cap_mim_dw*1e6}",
     passives.mim_model, "the effective width does not have the form"),
    (passives.CAPACITOR_PARAMETERS, ".param sw_cap_mim_ca = {2e-15+", ".param sw_cap_mim_ca = {two+",
     passives.mim_model, "does not set sw_cap_mim_ca"),
    (passives.RESISTOR_MODELS, "leff = {l-0.0592}", "leff = {l-lint}",
     passives.resistor_model, "the effective length does not have the form"),
    (passives.RESISTOR_MODELS, "rend2 t2 r1 reshead r = {rhead}", "rend2 t2 r1 reshead r = {2*rhead}",
     passives.resistor_model, "not the two heads and the body"),
    (passives.RESISTOR_PARAMETERS, ".param sw_sky130_fd_pr__res_xhigh_po_rs",
     ".param sw_sky130_fd_pr__res_xhigh_po_rsh", passives.resistor_model,
     "does not set sw_sky130_fd_pr__res_xhigh_po_rs "),
])
def test_a_garbled_model_file_fails_clearly(tmp_path, relative, old, new, reader, message):
    root, combined = copy_kit(tmp_path)
    garble(combined, relative, old, new)
    print(f"reading {reader.__name__} with {relative} changed to {new!r}")
    with pytest.raises(KitError, match=message):
        reader(find_kit(pdk_root=root))


def test_a_corner_step_enters_the_nominal_value(tmp_path):
    root, combined = copy_kit(tmp_path)
    garble(combined, passives.CAPACITOR_PARAMETERS, "{2e-15+corner_factor*0.0}", "{2e-15+corner_factor*1e-16}")
    print("reading sw_cap_mim_ca written as 2e-15 + corner_factor * 1e-16, corner_factor = 1")
    assert passives.mim_model(find_kit(pdk_root=root)).area_f_per_um2 == pytest.approx(2.1e-15, rel=1e-12, abs=0)


# Drawn shapes

def written(tmp_path, instance):
    design = Design(name="passive", libname="test")
    design.place(instance, sky130.placement_grid(), [0, 0])
    path = sky130.write_gds(tmp_path / "passive.gds", design)
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(name, purpose="drawing"):
        index = layout.find_layer(*layers.gds_layer(name, purpose))
        return kdb.Region(top.begin_shapes_rec(index)) if index is not None else kdb.Region()

    return layout.dbu, region


def um(value, dbu):
    return round(value / dbu)


def encloses(outer, inner, distance):
    """True if inner lies wholly inside outer, by at least distance on every side."""
    return (inner - outer).is_empty() and outer.enclosing_check(inner, distance).is_empty()


def boxes(region):
    flat = region.dup()
    flat.merged_semantics = False
    return [polygon.bbox() for polygon in flat.each()]


# 2.08 um puts the cuts at exactly capm.4, and 2.875 um is 5 nm short of a seventh cut
@pytest.mark.parametrize("width, length, columns, rows", [(2.08, 2.875, 5, 6), (2.875, 2.08, 6, 5)])
def test_mim_cap_keeps_its_rules(tmp_path, width, length, columns, rows):
    print(f"writing a {width} x {length} um mim_cap and checking its enclosures and spacings")
    instance = capacitor(width_um=width, length_um=length)
    dbu, region = written(tmp_path, instance)
    capm, met3, met4, via3 = (region(name).merged() for name in ("capm", "met3", "met4", "via3"))

    # the capm is the drawn size, inside the bottom plate
    assert [(box.width(), box.height()) for box in boxes(capm)] == [(um(width, dbu), um(length, dbu))]
    assert encloses(met3, capm, um(rules.CAPM_3_M3_ENCLOSURE_UM, dbu))
    assert (capm - met3).is_empty()

    # the via3 cuts, their capm enclosure and spacing
    cuts = boxes(region("via3"))
    print(f"{len(cuts)} via3 cuts")
    assert len(cuts) == columns * rows
    assert all(box.width() == box.height() == um(rules.VIA3_1_SIZE_UM, dbu) for box in cuts)
    assert encloses(capm, via3, um(rules.CAPM_4_VIA3_ENCLOSURE_UM, dbu))
    assert region("via3").space_check(um(rules.VIA3_2_SPACE_UM, dbu)).is_empty()

    # the top plate covers the cuts and stays inside the capm
    assert encloses(met4, via3, um(rules.M4_3_VIA3_ENCLOSURE_UM, dbu))
    assert (met4 - capm).is_empty()
    assert met4.width_check(um(rules.M4_1_WIDTH_UM, dbu)).is_empty()

    # the BOT pin lies on the met3 strip, clear of the capm for a via2
    bottom = kdb.Region(kdb.Box(*cells.box_of(instance.pins["BOT"])))
    assert instance.pins["BOT"].layer[0] == "met3" and instance.pins["TOP"].layer[0] == "met4"
    assert (bottom - met3).is_empty()
    assert bottom.separation_check(capm, um(rules.CAPM_3_M3_ENCLOSURE_UM, dbu)).is_empty()
    assert (bottom & capm).is_empty()


@pytest.mark.parametrize("segments, parallel", [(3, 1), (3, 2), (2, 2)])
def test_poly_res_keeps_its_rules(tmp_path, segments, parallel):
    length = 1.0
    print(f"writing a poly_res of {parallel} strings of {segments} x {length} um and checking its rules")
    instance = resistor(length_um=length, segments=segments, parallel=parallel)
    dbu, region = written(tmp_path, instance)
    poly, marker, licon = region("poly"), region("poly", "res"), region("licon1")
    count = segments * parallel

    # straight segments of the device width at poly.9, each with its marker and heads
    assert len(boxes(poly)) == len(boxes(marker)) == count
    head = um(rules.LICON_1C_RESISTOR_CONTACT_LENGTH_UM + rules.LICON_8A_POLY_ENCLOSURE_ONE_SIDE_UM, dbu)
    for box in boxes(poly):
        assert box.width() == um(rules.XHIGH_PO_0P35_WIDTH_UM, dbu)
        assert box.height() == um(length, dbu) + 2 * head
    for box in boxes(marker):
        assert box.width() == um(rules.XHIGH_PO_0P35_WIDTH_UM, dbu) and box.height() == um(length, dbu)
    assert (marker - poly).is_empty()
    assert head + um(rules.XHIGH_PO_EXTRACTION_END_UM, dbu) >= um(rules.XPC_EXTEND_UM, dbu)
    assert poly.space_check(um(rules.POLY_9_RESISTOR_SPACE_UM, dbu)).is_empty()

    # the implants and the resistor marker layer around every segment
    assert encloses(region("urpm"), poly, um(rules.RPM_3_RESISTOR_ENCLOSURE_UM, dbu))
    assert region("urpm").width_check(um(rules.URPM_1A_WIDTH_UM, dbu)).is_empty()
    assert encloses(region("psdm"), poly, um(rules.RPM_4_PSDM_ENCLOSURE_UM, dbu))
    assert encloses(region("npc"), poly, um(rules.RPM_5_NPC_ENCLOSURE_UM, dbu))
    assert encloses(region("npc"), licon, um(rules.LICON_15_NPC_ENCLOSURE_UM, dbu))
    assert region("nsdm").is_empty() and region("diff").is_empty() and region("tap").is_empty()

    # one contact of licon.1b by licon.1c in each head, outside the marker
    cuts = boxes(licon)
    assert len(cuts) == 2 * count
    assert all((box.width(), box.height()) == (um(rules.LICON_1B_RESISTOR_CONTACT_WIDTH_UM, dbu),
                                                um(rules.LICON_1C_RESISTOR_CONTACT_LENGTH_UM, dbu)) for box in cuts)
    assert (licon & marker).is_empty()
    assert encloses(poly, licon, um(rules.LICON_8A_POLY_ENCLOSURE_ONE_SIDE_UM, dbu))
    assert licon.space_check(um(rules.LICON_2B_RESISTOR_CONTACT_SPACE_UM, dbu)).is_empty()

    # li1 over every head, its joints and its end contacts
    li = region("li1").merged()
    assert (licon - li).is_empty()
    assert li.width_check(um(rules.XPC_LI_WIDTH_UM, dbu)).is_empty()
    assert li.space_check(um(rules.LI_3_SPACE_UM, dbu)).is_empty()
    assert len(list(li.each())) == parallel * (segments + 1)
    assert (region("mcon") - li).is_empty()
    assert encloses(region("met1"), region("mcon"), um(rules.M1_4_MCON_ENCLOSURE_UM, dbu))
    assert region("met1").space_check(um(rules.M1_2_SPACE_UM, dbu)).is_empty()
    assert instance.pins["A"].layer[0] == instance.pins["B"].layer[0] == "met1"


def test_demo_schematics_match_their_generators():
    print("checking cells/mim_cap_demo.spice and cells/poly_res_demo.spice against their generators")
    ports, (device,) = schematic.read(ROOT / "cells" / "mim_cap_demo.spice")["mim_cap_demo"]
    assert ports == ["TOP", "BOT"] and device.model == sky130.templates.MIM_MODEL
    assert device.nets == ["TOP", "BOT"]
    assert schematic.length_um(device.params["w"]) == mim_cap_demo.CAPACITOR["width_um"]
    assert schematic.length_um(device.params["l"]) == mim_cap_demo.CAPACITOR["length_um"]

    ports, devices = schematic.read(ROOT / "cells" / "poly_res_demo.spice")["poly_res_demo"]
    params = poly_res_demo.RESISTOR
    assert ports == ["A", "B", "VSS"]
    assert len(devices) == params["segments"] * params["parallel"]
    assert all(device.model == sky130.templates.POLY_RES_MODEL and device.nets[2] == "VSS" for device in devices)
    assert all(schematic.length_um(device.params["l"]) == params["length_um"] for device in devices)
