# Layout primitive tests

import sys
from pathlib import Path

import klayout.db as kdb
import pytest
from laygo2.object.database import Design

from elkar import rules as ring_rule
from elkar.primitives import current_mirror, guard_ring, mirror_pattern, switch_pair
from elkar.primitives.unit_array import (centroid_offsets, common_centroid_map, endpoint_inl_lsb, gradient_inl_lsb,
                                         row_by_row_map)
from elkar.tech import sky130
from elkar.tech.sky130 import cells, layers, rules, templates

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))


def report(text):
    print(f"test_primitives: {text}", flush=True)


# Element maps and gradient INL

def test_two_by_two_rows_against_hand_calculation():
    report("2 x 2 map, element 0 on the bottom row and element 1 on the top row")
    grid = [[0, 0], [1, 1]]
    assert centroid_offsets(grid) == {0: (0.0, -0.5), 1: (0.0, 0.5)}
    # the rows carry -0.5 % and +0.5 %, so code 1 reads 0.995 against an LSB of 1.000
    assert gradient_inl_lsb(grid, "y", [0, 1]) == pytest.approx(0.005, abs=1e-12)
    assert gradient_inl_lsb(grid, "x", [0, 1]) == pytest.approx(0.0, abs=1e-12)
    report("same two elements crossed, which cancels both gradients")
    crossed = [[0, 1], [1, 0]]
    assert centroid_offsets(crossed) == {0: (0.0, 0.0), 1: (0.0, 0.0)}
    assert gradient_inl_lsb(crossed, "y", [0, 1]) == pytest.approx(0.0, abs=1e-12)


def test_row_by_row_three_by_nine_against_hand_calculation():
    report("plain row-by-row map of 9 elements x 3 segments in 3 rows of 9")
    grid = row_by_row_map(9, 3, 9)
    assert grid[0] == [0, 0, 0, 1, 1, 1, 2, 2, 2]
    offsets = centroid_offsets(grid)
    assert offsets[0] == (-3.0, -1.0)
    assert offsets[4] == (0.0, 0.0)
    assert offsets[8] == (3.0, 1.0)

    # along x the elements carry -a, 0, +a in turn with a = 0.375 %, worst at code 1: (7a/8) / (1 - a/8)
    a = 0.01 * 3 / 8
    assert gradient_inl_lsb(grid, "x", list(range(8))) == pytest.approx((7 * a / 8) / (1 - a / 8), rel=1e-9)

    # along y rows carry -b, 0, +b with b = 0.5 %, worst at code 3: (21b/8) / (1 - b/8)
    b = 0.005
    assert gradient_inl_lsb(grid, "y", list(range(8))) == pytest.approx((21 * b / 8) / (1 - b / 8), rel=1e-9)


def test_common_centroid_map_cancels_both_gradients():
    report("common-centroid map of 9 elements x 3 segments")
    grid = common_centroid_map(9, 3)
    assert len(grid) == 9 and all(len(row) == 3 for row in grid)
    assert all(sorted(row[column] for row in grid) == list(range(9)) for column in range(3))
    assert all(dx == 0 and dy == 0 for dx, dy in centroid_offsets(grid).values())
    for axis in ("x", "y"):
        assert gradient_inl_lsb(grid, axis, list(range(8))) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("elements, segments", [(8, 2), (8, 4), (5, 3), (4, 3)])
def test_common_centroid_map_holds_every_segment(elements, segments):
    report(f"map of {elements} elements x {segments} segments")
    grid = common_centroid_map(elements, segments)
    placed = sorted(element for row in grid for element in row)
    assert placed == sorted(list(range(elements)) * segments)


@pytest.mark.parametrize("currents", [[1.0], [1.0, float("nan")], [[1.0, 1.0]], [1.0, -1.0]])
def test_inl_refuses_garbled_currents(currents):
    report(f"endpoint INL of {currents}")
    with pytest.raises(ValueError):
        endpoint_inl_lsb(currents)


# Mirror and switch rows

@pytest.mark.parametrize("reference, output, pattern", [(2, 2, "ABBA"), (1, 2, "BAB"), (2, 1, "ABA"), (2, 4, "ABBBBA")])
def test_mirror_pattern(reference, output, pattern):
    report(f"mirror of {reference}:{output} units")
    assert mirror_pattern(reference, output) == pattern
    centre = (len(pattern) - 1) / 2
    for letter in "AB":
        places = [index for index, value in enumerate(pattern) if value == letter]
        assert sum(places) / len(places) == pytest.approx(centre)


def test_mirror_refuses_an_empty_side():
    with pytest.raises(ValueError, match="at least one unit"):
        mirror_pattern(0, 2)


def test_mirror_row_has_both_drains_and_one_gate():
    report("placing a PMOS mirror row")
    design = Design(name="mirror", libname="test")
    row = current_mirror(design, sky130.placement_grid(), [0, 0], "p", 1.0, 2.0, reference_net="PB",
                         output_net="OUT", gate_net="PBG", source_net="VDD")
    assert sorted(row.pins) == ["OUT", "PB", "PBG", "VDD"]
    assert row.params["nets"] == ["VDD", "PB", "VDD", "OUT", "VDD", "OUT", "VDD", "PB", "VDD"]


@pytest.mark.parametrize("reference, outputs, pattern", [
    (1, [1, 1, 1, 1], "DBACE"),
    (1, [1, 1, 1], "DBAC"),
    (2, [2, 2], "ABCCBA"),
    (1, [2, 2, 2], "BCDADCB"),
    (2, [1, 1], "ABCA"),
    (2, [4, 2], "BACBBCAB"),
    (2, [2, 6], "CACBCCBCAC"),
    (2, [6, 2], "BABCBBCBAB"),
])
def test_mirror_pattern_of_several_outputs(reference, outputs, pattern):
    report(f"mirror of {reference} reference unit(s) and outputs {outputs}")
    assert mirror_pattern(reference, outputs) == pattern
    centre = (len(pattern) - 1) / 2
    for letter, count in zip("ABCDE", [reference] + outputs):
        places = [index for index, value in enumerate(pattern) if value == letter]
        assert len(places) == count
        if count % 2 == 0:
            assert sum(places) / len(places) == pytest.approx(centre)


def test_single_units_alternate_about_the_reference():
    report("five single units: the reference in the middle, the outputs alternately left and right")
    pattern = mirror_pattern(1, [1, 1, 1, 1])
    centre = len(pattern) // 2
    assert pattern[centre] == "A"
    assert [pattern[centre - 1], pattern[centre + 1], pattern[centre - 2], pattern[centre + 2]] == list("BCDE")


@pytest.mark.parametrize("outputs", [[], [1, 0], [1, True], [1, 1.5], True])
def test_mirror_pattern_refuses_bad_output_counts(outputs):
    report(f"mirror with outputs {outputs!r}")
    with pytest.raises(ValueError):
        mirror_pattern(1, outputs)


def test_mirror_row_of_several_outputs_has_a_strap_for_each():
    report("placing an NMOS mirror row with four outputs")
    design = Design(name="mirror", libname="test")
    row = current_mirror(design, sky130.placement_grid(), [0, 0], "n", 2.0, 8.0, reference_units=1, output_units=1,
                         reference_net="IREF", output_net=["SN1", "SN2", "PB", "SN3"], gate_net="NG",
                         source_net="VSS")
    assert sorted(row.pins) == ["IREF", "NG", "PB", "SN1", "SN2", "SN3", "VSS"]
    assert row.params["nets"] == ["VSS", "PB", "VSS", "SN1", "VSS", "IREF", "VSS", "SN2", "VSS", "SN3", "VSS"]
    assert row.params["dummies"] == 1


@pytest.mark.parametrize("outputs, units, message", [
    (["SN1", "SN2"], [1, 1, 1], "one count for each"),
    (["SN1", "SN2", "SN3"], [1, 1], "one count for each"),
    (["SN1", "IREF"], 1, "must differ"),
    ("OUT", [1, 1], "one count for the one output"),
])
def test_mirror_row_refuses_mismatched_outputs(outputs, units, message):
    report(f"mirror row with outputs {outputs!r} and units {units!r}")
    with pytest.raises(ValueError, match=message):
        current_mirror(None, sky130.placement_grid(), [0, 0], "n", 2.0, 8.0, reference_units=1, output_units=units,
                       reference_net="IREF", output_net=outputs)


def test_mirror_row_takes_an_explicit_pattern_with_local_straps():
    report("NMOS mirror row in the order ABCDE with the three starved drains strapped locally")
    design = Design(name="mirror", libname="test")
    row = current_mirror(design, sky130.placement_grid(), [0, 0], "n", 2.0, 8.0, reference_units=1, output_units=1,
                         reference_net="IREF", output_net=["SN1", "SN2", "SN3", "PB"], gate_net="NG",
                         source_net="VSS", pattern="ABCDE", local_straps=["SN1", "SN2", "SN3"])
    assert row.params["nets"] == ["VSS", "IREF", "VSS", "SN1", "VSS", "SN2", "VSS", "SN3", "VSS", "PB", "VSS"]
    full = cells.box_of(row.pins["IREF"])
    locals_ = [cells.box_of(row.pins[net]) for net in ("SN1", "SN2", "SN3")]
    lengths = [box[2] - box[0] for box in locals_]
    report(f"full strap {full[2] - full[0]} nm, local straps {lengths} nm")
    assert all(length * (box[3] - box[1]) >= rules.M1_6_AREA_UM2 * 1e6 for length, box in zip(lengths, locals_))
    assert max(lengths) < (full[2] - full[0]) / 20
    assert locals_[0][2] < locals_[1][0] and locals_[1][2] < locals_[2][0]


@pytest.mark.parametrize("pattern, message", [
    ("ABCDD", "1 unit"),
    ("ABCD", "1 unit"),
    ("ABCDEF", "other than"),
    (["A", "B", "C", "D", "E"], "string"),
])
def test_mirror_row_refuses_a_bad_pattern(pattern, message):
    report(f"mirror row with pattern {pattern!r}")
    with pytest.raises(ValueError, match=message):
        current_mirror(None, sky130.placement_grid(), [0, 0], "n", 2.0, 8.0, reference_units=1, output_units=1,
                       reference_net="IREF", output_net=["SN1", "SN2", "SN3", "PB"], pattern=pattern)


@pytest.mark.parametrize("local", [["SN4"], ["SN1", "SN4"], ["SN4", "SN1"], "SN1", ["VSS"]])
def test_mirror_row_refuses_a_local_strap_off_its_drains(local):
    report(f"mirror row with local straps {local!r}")
    with pytest.raises(ValueError, match="must be True, False or a list"):
        current_mirror(None, sky130.placement_grid(), [0, 0], "n", 2.0, 8.0, reference_units=1, output_units=1,
                       reference_net="IREF", output_net=["SN1", "SN2"], source_net="VSS", local_straps=local)


def test_template_refuses_a_local_strap_on_the_source():
    report("nmos template with the source named as a local strap")
    with pytest.raises(ValueError, match="not one of the drain nets"):
        templates.nmos_lvt_layout({"finger_width_um": 1.0, "length_um": 1.0, "nets": ["S", "D", "S"],
                                   "local_nets": ["S"]})


@pytest.mark.parametrize("fingers, nets", [
    (1, ["OUTP", "COM", "OUTN"]),
    (2, ["COM", "OUTP", "COM", "OUTN", "COM"]),
])
def test_switch_pair_shares_its_source(fingers, nets):
    report(f"switch pair of {fingers} finger(s) per switch")
    row = switch_pair(None, sky130.placement_grid(), [0, 0], 1.5, 0.35, fingers=fingers)
    assert row.params["nets"] == nets
    assert row.params["gates"] == ["SWP"] * fingers + ["SWN"] * fingers


# Guard ring

def test_guard_ring_sits_at_the_diffusion_spacing(tmp_path):
    report("p+ ring around a tap strip, whose tap keeps the templates' edge margin on every side")
    design = Design(name="ringed", libname="test")
    strip = sky130.ptap.generate(name="TAP", params={"width_um": 4.6, "height_um": 1.36})
    design.place(strip, sky130.placement_grid(), [0, 0])
    box = tuple(int(value) for value in strip.bbox.flatten())
    guard_ring(design, box, "p")
    path = sky130.write_gds(tmp_path / "ringed.gds", design)
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    taps = list(kdb.Region(top.begin_shapes_rec(layout.layer(*layers.gds_layer("tap")))).merged().each())
    ring = next(polygon for polygon in taps if polygon.holes() == 1)
    inner = kdb.Box()
    for point in ring.each_point_hole(0):
        inner += point
    enclosed = next(polygon for polygon in taps if polygon.holes() == 0).bbox()
    gaps = [enclosed.left - inner.left, inner.right - enclosed.right, enclosed.bottom - inner.bottom, inner.top - enclosed.top]
    report(f"enclosed tap to ring tap: {gaps} nm")
    assert all(gap * layout.dbu == pytest.approx(sky130.rules.DIFFTAP_3_SPACE_UM) for gap in gaps)


@pytest.mark.parametrize("params, message", [
    ({"kind": "x", "inner_width_um": 1, "inner_height_um": 1}, "kind"),
    ({"kind": "p", "inner_width_um": 1}, "inner_height_um is missing"),
    ({"kind": "n", "inner_width_um": 0.0012, "inner_height_um": 1}, "not a length on the"),
])
def test_guard_ring_refuses_bad_parameters(params, message):
    from elkar.primitives.guard_ring import guard_ring_template
    with pytest.raises(ValueError, match=message):
        guard_ring_template.generate(params=params)


def test_guard_ring_bar_makes_two_closed_rings(tmp_path):
    from elkar.primitives.guard_ring import BAR_SPAN_NM, RING_SPACE_NM, RING_WIDTH_NM
    report("p+ ring around two tap strips with a bar between them")
    design = Design(name="barred", libname="test")
    lower = sky130.ptap.generate(name="LOW", params={"width_um": 4.6, "height_um": 1.36})
    upper = sky130.ptap.generate(name="HIGH", params={"width_um": 4.6, "height_um": 1.36})
    design.place(lower, sky130.placement_grid(), [0, 0])
    upper.xy = [0, 1360 + BAR_SPAN_NM]
    design.append(upper)
    ring = guard_ring(design, (0, 0, 4600, 2 * 1360 + BAR_SPAN_NM), "p", bars=[1360])
    assert "TAP_BAR1" in ring.pins
    path = sky130.write_gds(tmp_path / "barred.gds", design)
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    taps = kdb.Region(top.begin_shapes_rec(layout.layer(*layers.gds_layer("tap")))).merged()
    frame = next(polygon for polygon in taps.each() if polygon.holes() > 0)
    report(f"the ring's tap has {frame.holes()} holes")
    assert frame.holes() == 2
    enclosed = sorted((polygon.bbox() for polygon in taps.each() if polygon.holes() == 0), key=lambda box: box.bottom)
    bar = kdb.Region(frame) & kdb.Region(kdb.Box(0, enclosed[0].top, 4600, enclosed[1].bottom))
    gaps = [bar.bbox().bottom - enclosed[0].top, enclosed[1].bottom - bar.bbox().top]
    report(f"strip tap to bar tap: {gaps} nm, bar {bar.bbox().height()} nm")
    assert all(gap * layout.dbu == pytest.approx(sky130.rules.DIFFTAP_3_SPACE_UM) for gap in gaps)
    assert bar.bbox().height() == RING_WIDTH_NM and RING_SPACE_NM + RING_WIDTH_NM < BAR_SPAN_NM
    contacts = kdb.Region(top.begin_shapes_rec(layout.layer(*layers.gds_layer("licon1"))))
    close = contacts.space_check(int(sky130.rules.LICON_2_SPACE_UM * 1000))
    report(f"contact pairs under licon.2: {close.count()}")
    assert close.count() == 0


@pytest.mark.parametrize("bars, message", [
    ([0], "must rise from the bottom"),
    ([2.0, 2.5], "must rise from the bottom"),
    ([9.5], "leave room below the top"),
    (["low"], "not a length"),
    (2.0, "must be a list"),
])
def test_guard_ring_refuses_bad_bars(bars, message):
    from elkar.primitives.guard_ring import guard_ring_template
    report(f"ring 10 um high with bars_um = {bars!r}")
    with pytest.raises(ValueError, match=message):
        guard_ring_template.generate(params={"kind": "p", "inner_width_um": 4, "inner_height_um": 10, "bars_um": bars})


def test_guard_ring_bar_just_fits():
    from elkar.primitives.guard_ring import BAR_SPAN_NM, guard_ring_template
    report("bars one span apart and one span below the top")
    span = BAR_SPAN_NM / 1000
    ring = guard_ring_template.generate(params={"kind": "n", "inner_width_um": 4, "inner_height_um": 10,
                                                "bars_um": [2.0, 2.0 + span + 0.005, 10 - span - 0.005]})
    assert {"TAP_BAR1", "TAP_BAR2", "TAP_BAR3"} <= set(ring.pins)


# The array that proves them

def test_rule_counts_match_the_array_map(tmp_path):
    import dac_array
    from elkar.tech.sky130 import cells

    report("building dac_array and checking it with the ring rule")
    design, parts = dac_array.build()
    path = cells.write_cell(tmp_path / "dac_array.gds", design, *parts)
    grid = common_centroid_map(len(dac_array.ELEMENTS), 3)
    actives = sum(element is not None for row in grid for element in row)
    columns, rows = len(grid[0]) + 2, len(grid) + 2
    perimeter = 2 * (columns + rows) - 4

    result = ring_rule.check_file(path)
    for line in ring_rule.report(result):
        print(line)
    assert result.passed
    assert len(result.arrays) == 1
    array = result.arrays[0]
    assert (array.columns, array.rows) == (columns, rows)
    assert (array.actives, array.dummies, array.empty) == (actives, perimeter, 0)
    assert (actives, perimeter) == (27, 28)
