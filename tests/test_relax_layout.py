# Relaxation oscillator layout tests

import sys
from pathlib import Path

import klayout.db as kdb
import pytest
from laygo2.object.database import Design

from elkar.tech.sky130 import cells, layers

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import relax_osc  # noqa: E402

STRAP = (1000, 2000, 5000, 2260)
CAPACITOR_LAYERS = ("met3", "met4", "capm", "via2", "via3")


def report(text):
    print(f"test_relax_layout: {text}", flush=True)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    report("building relax_osc")
    design = relax_osc.routed()
    path = cells.write_cell(tmp_path_factory.mktemp("relax") / "relax_osc.gds", design)
    layout = kdb.Layout()
    layout.read(str(path))
    return design, layout


def test_cell_is_under_the_area_row(built):
    _, layout = built
    box = layout.top_cell().dbbox()
    area = box.width() * box.height()
    report(f"extent {box.width():.3f} um x {box.height():.3f} um, {area:.1f} um2")
    assert area < relax_osc.AREA_LIMIT_UM2


def test_floorplan_estimate_is_under_the_area_row():
    area = relax_osc.print_floorplan()
    assert area < relax_osc.AREA_LIMIT_UM2


def test_every_port_is_labelled_on_metal(built):
    design, _ = built
    labels = {pin.netname: pin.layer[0] for pin in design.pins.values()}
    report(f"labels: {labels}")
    assert set(labels) == set(relax_osc.PORTS)
    assert all(layer.startswith("met") for layer in labels.values())


def region_near(layout, layer, window):
    top = layout.top_cell()
    region = kdb.Region(top.begin_shapes_rec(layout.layer(*layers.gds_layer(layer)))).merged()
    return region & kdb.Region(kdb.Box(*window))


def test_capacitors_have_alike_surroundings(built):
    design, layout = built
    first, second = (cells.box_of(design.virtual_instances[name]) for name in ("XCA", "XCB"))
    margin = relax_osc.CAP_KEEPOUT_NM
    assert first[1] == second[1] and first[3] == second[3]
    shift = second[0] - first[0]
    report(f"capacitors {shift} nm apart, compared within {margin} nm on {', '.join(CAPACITOR_LAYERS)}")
    for layer in CAPACITOR_LAYERS:
        window = (first[0] - margin, first[1] - margin, first[2] + margin, first[3] + margin)
        moved = (window[0] + shift, window[1], window[2] + shift, window[3])
        around_first = region_near(layout, layer, window).moved(shift, 0)
        around_second = region_near(layout, layer, moved)
        assert (around_first ^ around_second).is_empty(), f"{layer} differs around the two capacitors"


def centroid(gates, net):
    places = [index for index, gate in enumerate(gates) if gate == net]
    return sum(places) / len(places)


def test_comparator_pairs_are_matched(built):
    design, _ = built
    pairs = [design.virtual_instances[name] for name in ("XPAIRA", "XPAIRB")]
    for pair, ramp in zip(pairs, ("RA", "RB")):
        gates = pair.params["gates"]
        report(f"{pair.name}: gates {gates}")
        assert gates.count(ramp) == gates.count("VREF") == 4
        assert centroid(gates, ramp) == centroid(gates, "VREF")
    plain = [{key: value for key, value in pair.params.items() if key not in ("nets", "gates", "source", "local_nets")}
             for pair in pairs]
    assert plain[0] == plain[1]
    assert [net == "VDD" for net in pairs[0].params["nets"]] == [net == "VDD" for net in pairs[1].params["nets"]]
    assert cells.box_of(pairs[0])[1] == cells.box_of(pairs[1])[1]


def test_centroid_tells_a_shifted_pair():
    report("ABBA against AABB")
    assert centroid(["A", "B", "B", "A"], "A") == centroid(["A", "B", "B", "A"], "B")
    assert centroid(["A", "A", "B", "B"], "A") != centroid(["A", "A", "B", "B"], "B")


# Channel refusals

def channels():
    return relax_osc.Channels(Design(name="route", libname="test"))


def test_two_nets_on_one_track_keep_their_ends_apart():
    clearance = relax_osc.TRACK_END_CLEARANCE_NM
    report(f"two nets on one track with ends {clearance} nm and {clearance - 5} nm apart, in both orders")
    low = (1000, 2000, 5000, 2260)
    for first, second in (("A", "B"), ("B", "A")):
        routes = channels()
        routes.vertical(first, 2000, [low], rows=[5000])
        routes.vertical(second, 2000, rows=[5000 + clearance, 9000])
        routes = channels()
        routes.vertical(first, 2000, [low], rows=[5000])
        with pytest.raises(ValueError, match="runs into"):
            routes.vertical(second, 2000, rows=[5000 + clearance - 5, 9000])
        routes = channels()
        routes.vertical(first, 2000, rows=[5000 + clearance, 9000])
        routes.vertical(second, 2000, [low], rows=[5000])
        routes = channels()
        routes.vertical(first, 2000, rows=[5000 + clearance - 5, 9000])
        with pytest.raises(ValueError, match="runs into"):
            routes.vertical(second, 2000, [low], rows=[5000])


def test_one_net_keeps_its_verticals_a_pitch_apart_or_on_one_track():
    pitch = relax_osc.MET2_PITCH_NM
    report(f"one net's verticals {pitch} nm, {pitch - 5} nm and 0 nm apart")
    routes = channels()
    routes.vertical("A", 2000, [STRAP], rows=[5000])
    routes.vertical("A", 2000 + pitch, [STRAP], rows=[5000])
    routes.vertical("A", 2000, [STRAP], rows=[5000])
    for offset in (pitch - 5, -(pitch - 5)):
        routes = channels()
        routes.vertical("A", 2000, [STRAP], rows=[5000])
        with pytest.raises(ValueError, match="beside its own"):
            routes.vertical("A", 2000 + offset, [STRAP], rows=[5000])


def test_a_jumper_admits_only_its_own_net_on_its_via():
    jumper = (2870, 1000, 3130, 3000)
    report("verticals over a template jumper of net A at x = 3000 nm")
    routes = channels()
    routes.jumpers.append(("A", jumper))
    routes.vertical("A", 3000, [STRAP])
    for net, x in (("A", 3005), ("A", 2995), ("B", 3000)):
        routes = channels()
        routes.jumpers.append(("A", jumper))
        with pytest.raises(ValueError, match="template's met2"):
            routes.vertical(net, x, [STRAP])


def test_candidates_stay_on_the_strap_nearest_the_centre_first():
    half = relax_osc.VIA1_M1_HALF_NM
    xs = relax_osc.candidates(STRAP, 4500)
    report(f"candidates on {STRAP}: {xs[:4]} ...")
    assert min(xs) >= STRAP[0] + half and max(xs) <= STRAP[2] - half
    distances = [abs(x - 4500) for x in xs]
    assert distances == sorted(distances)
    assert relax_osc.candidates((1000, 0, 1000 + 2 * half - 5, 260), 0) == []
    assert relax_osc.candidates((1000, 0, 1000 + 2 * half, 260), 0) == [1000 + half]


def test_a_net_that_cannot_reach_any_track_is_refused():
    report("a pin whose only via position is taken by another net")
    routes = channels()
    routes.vertical("B", 2000, rows=[0, 20000])
    pins = [{"kind": "strap", "box": (1840, 5000, 2160, 5260), "y": 5130},
            {"kind": "strap", "box": (8000, 5000, 9000, 5260), "y": 5130}]
    with pytest.raises(ValueError, match="no met3 track"):
        relax_osc.route_net(routes, "A", pins, [5000, 10000], [])


def test_a_net_takes_the_track_nearest_its_pins_in_either_order():
    pins = [{"kind": "strap", "box": (1000, 5000, 3000, 5260), "y": 5130},
            {"kind": "strap", "box": (8000, 5000, 9000, 5260), "y": 5130}]
    for tracks in ([5000 + 2 * relax_osc.MET3_ROW_PITCH_NM, 5000], [5000, 5000 + 2 * relax_osc.MET3_ROW_PITCH_NM]):
        report(f"tracks {tracks} for pins at y = 5130 nm")
        row = relax_osc.route_net(channels(), "A", pins, tracks, [])
        assert (row[1] + row[3]) // 2 == 5000


def test_resistor_stands_clear_of_the_rows_beside_it(built):
    design, _ = built
    resistor = cells.box_of(design.virtual_instances["XRES"])
    beside = [cells.box_of(instance) for name, instance in design.virtual_instances.items()
              if name.startswith("X") and name not in ("XRES", "XRING", "XCA", "XCB") and "TAP" not in name]
    beside = [box for box in beside if box[1] < resistor[3] and resistor[1] < box[3]]
    reach = max(box[2] for box in beside)
    report(f"resistor from x = {resistor[0]} nm, devices beside it reach x = {reach} nm")
    assert resistor[0] - reach >= relax_osc.RESISTOR_MARGIN_NM


def test_two_nets_rows_at_one_height_keep_their_end_vias_apart():
    clearance = relax_osc.ROW_END_CLEARANCE_NM
    report(f"two nets' rows at one height, ends {clearance} nm and {clearance - 5} nm apart, in both orders")
    for first, second in (((0, 5000), (5000 + clearance, 9000)), ((5000 + clearance, 9000), (0, 5000))):
        routes = channels()
        routes.row("A", 10000, *first)
        routes.row("B", 10000, *second)
    for first, second in (((0, 5000), (5000 + clearance - 5, 9000)), ((5000 + clearance - 5, 9000), (0, 5000))):
        routes = channels()
        routes.row("A", 10000, *first)
        with pytest.raises(ValueError, match="runs into A"):
            routes.row("B", 10000, *second)
    routes = channels()
    routes.row("A", 10000, 0, 5000)
    routes.row("B", 10000 + relax_osc.MET3_ROW_PITCH_NM, 0, 5000)
