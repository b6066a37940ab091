# Ring oscillator layout tests

import sys
from pathlib import Path

import klayout.db as kdb
import pytest
from laygo2.object.database import Design

from elkar.tech.sky130 import cells

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import ring_osc  # noqa: E402

STRAP = (1000, 2000, 5000, 2260)


def report(text):
    print(f"test_ring_layout: {text}", flush=True)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    report("building ring_osc")
    design = ring_osc.build()
    path = cells.write_cell(tmp_path_factory.mktemp("ring") / "ring_osc.gds", design)
    layout = kdb.Layout()
    layout.read(str(path))
    return design, layout


def test_cell_keeps_well_under_the_area_limit(built):
    design, layout = built
    box = layout.top_cell().dbbox()
    area = box.width() * box.height()
    report(f"extent {box.width():.3f} um x {box.height():.3f} um, {area:.1f} um2")
    assert area < 0.85 * 2500


def test_stages_and_their_capacitors_are_alike(built):
    design, _ = built
    instances = design.virtual_instances
    offsets = []
    for stage in (1, 2, 3):
        inverter = cells.box_of(instances[f"XNI{stage}"])
        capacitor = cells.box_of(instances[f"XC{stage}"])
        offsets.append((capacitor[0] - inverter[0], capacitor[1] - inverter[1]))
    report(f"capacitor offsets from their inverters: {offsets} nm")
    assert offsets[0] == offsets[1] == offsets[2]
    pitches = [cells.box_of(instances[f"XNI{stage + 1}"])[0] - cells.box_of(instances[f"XNI{stage}"])[0]
               for stage in (1, 2)]
    assert pitches == [ring_osc.SLICE_PITCH_NM] * 2


def test_every_port_is_labelled_on_metal(built):
    design, _ = built
    labels = {pin.netname: pin.layer[0] for pin in design.pins.values()}
    report(f"labels: {labels}")
    assert set(labels) == {"VDD", "VSS", "IREF", "EN", "CLK"}
    assert all(layer.startswith("met") for layer in labels.values())


# Router refusals

def router():
    return ring_osc.Router(Design(name="route", libname="test"))


def test_router_refuses_a_via_off_its_strap():
    report("via 5 nm past the end of a strap's landing")
    with pytest.raises(ValueError, match="falls off the strap"):
        router().vertical("A", STRAP[2] - ring_osc.VIA1_M1_HALF_NM + 5, [STRAP])
    router().vertical("A", STRAP[2] - ring_osc.VIA1_M1_HALF_NM, [STRAP])


def test_router_keeps_two_nets_a_track_apart():
    pitch = ring_osc.MET2_PITCH_NM
    report(f"two nets {pitch} nm and {pitch - 5} nm apart over the same span")
    apart = router()
    apart.vertical("A", 2000, [STRAP])
    apart.vertical("B", 2000 + pitch, [STRAP])
    for offset in (pitch - 5, -(pitch - 5)):
        close = router()
        close.vertical("A", 2000, [STRAP])
        with pytest.raises(ValueError, match="runs into A"):
            close.vertical("B", 2000 + offset, [STRAP])
    same = router()
    same.vertical("A", 2000, [STRAP])
    same.vertical("A", 2000 + pitch - 5, [STRAP])


def test_router_keeps_clear_of_template_met2():
    pitch = ring_osc.MET2_PITCH_NM
    report("vertical beside a template's met2 jumper")
    jumper = (3000, 1000, 3260, 3000)
    clear = router()
    clear.avoid([jumper])
    clear.vertical("A", jumper[2] + pitch, [STRAP])
    for x in (jumper[2] + pitch - 5, jumper[0] - pitch + 5):
        blocked = router()
        blocked.avoid([jumper])
        with pytest.raises(ValueError, match="template's met2"):
            blocked.vertical("A", x, [STRAP])


def test_router_refuses_rows_of_two_nets_that_meet():
    reach = ring_osc.ROW_END_CLEARANCE_NM
    report(f"two met3 rows at one height, their ends {reach} nm and {reach - 5} nm apart")
    routes = router()
    routes.row("A", 10000, 0, 5000)
    routes.row("B", 10000, 5000 + reach, 9000)
    routes = router()
    routes.row("A", 10000, 0, 5000)
    with pytest.raises(ValueError, match="runs into A"):
        routes.row("C", 10000, 5000 + reach - 5, 9000)
    routes.row("A", 10000, 5000 + reach - 5, 9000)
    routes.row("D", 10000 + ring_osc.MET3_ROW_PITCH_NM, 0, 9000)


def test_router_refuses_a_row_that_meets_another_from_the_left():
    reach = ring_osc.ROW_END_CLEARANCE_NM
    report(f"a met3 row placed left of an earlier one, {reach} nm and {reach - 5} nm short of it")
    routes = router()
    routes.row("A", 10000, 5000 + reach, 9000)
    routes.row("B", 10000, 0, 5000)
    routes = router()
    routes.row("A", 10000, 5000 + reach, 9000)
    with pytest.raises(ValueError, match="runs into A"):
        routes.row("C", 10000, 0, 5005)


def test_starved_sources_reach_their_mirror_units_on_local_straps(built):
    design, _ = built
    instances = design.virtual_instances
    for mirror, prefix in (("XNMIRROR", "SN"), ("XPMIRROR", "SP")):
        full = cells.box_of(instances[mirror].pins["VDD" if prefix == "SP" else "VSS"])
        lengths = [cells.box_of(instances[mirror].pins[f"{prefix}{stage}"]) for stage in (1, 2, 3)]
        lengths = [box[2] - box[0] for box in lengths]
        report(f"{mirror}: source strap {full[2] - full[0]} nm, {prefix} straps {lengths} nm")
        assert max(lengths) < (full[2] - full[0]) / 20
