# Unit-cell sizing tests

import itertools
import os
import time
import tomllib
from pathlib import Path

import numpy as np
import pytest

from elkar.sizing import KitError, OutputError, SelectionError, SizingError
from elkar.sizing.flow import confirmed, main, unit_failures, write_sizing
from elkar.sizing.kit import find_kit, model_card_avt
from elkar.sizing.mismatch import PAIR_SIZES_UM, measure_avt
from elkar.sizing.netlist import Design, Device, Source, bias_branch
from elkar.sizing.selection import Figures, choose
from elkar.sizing.spice import read_raw
from elkar.sizing.unit import (Confirmation, UnitCheck, characterize_branch, choose_bias, choose_cascode,
                               choose_switch, confirm)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
WORK = ROOT / "build" / "sizing" / "tests"

TARGET_PCT = 0.30
MARGIN_V = 0.010
CARD_AVT_V_UM = 5.456e-3


def report(text):
    print(f"test_sizing: {text}", flush=True)


def empty_folder(name):
    folder = WORK / name
    folder.mkdir(parents=True, exist_ok=True)
    for entry in folder.iterdir():
        entry.unlink()
    return folder


# Mismatch coefficient

def test_fitted_avt_matches_model_card():
    kit = find_kit()
    card = model_card_avt(kit)
    assert card == pytest.approx(CARD_AVT_V_UM, rel=1e-9)

    started = time.monotonic()
    fit = measure_avt(kit, WORK / "pairs", pairs_per_size=400, seed=11)
    report(f"A_VT {fit.avt_v_um * 1e3:.3f} mV um from {fit.pairs} pairs in {time.monotonic() - started:.1f} s, "
           f"model card {card * 1e3:.3f} mV um")
    assert fit.pairs == 400 * len(PAIR_SIZES_UM)
    assert abs(fit.avt_v_um / card - 1) <= 0.05


# Source selection

def test_target_just_past_limit_takes_larger_source():
    small = Figures(Source(8.0, 13.0, 3), 0.31, 0.020)
    large = Figures(Source(8.0, 13.0, 4), 0.28, 0.020)
    for order in ([small, large], [large, small]):
        assert choose(order, TARGET_PCT, MARGIN_V).source == large.source

    # exactly on the target still passes
    on_target = Figures(Source(8.0, 13.0, 3), 0.30, 0.020)
    for order in ([on_target, large], [large, on_target]):
        assert choose(order, TARGET_PCT, MARGIN_V).source == on_target.source


def test_choice_takes_least_area_in_any_order():
    figures = [
        Figures(Source(10.0, 16.0, 2), 0.295, 0.037),   # 320 um2
        Figures(Source(8.0, 13.0, 3), 0.251, 0.012),    # 312 um2, the pick
        Figures(Source(12.0, 16.0, 2), 0.290, 0.045),   # 384 um2
        Figures(Source(6.0, 13.0, 4), 0.191, -0.039),   # 312 um2, not saturated
        Figures(Source(12.0, 13.0, 2), 0.357, 0.030),   # 312 um2, over the target
        Figures(Source(8.0, 16.0, 2), 0.303, 0.020),    # 256 um2, just over the target
    ]
    for order in itertools.permutations(figures):
        assert choose(list(order), TARGET_PCT, MARGIN_V).source == Source(8.0, 13.0, 3)


def test_choice_breaks_area_ties_by_segments():
    fewer = Figures(Source(8.0, 20.0, 2), 0.245, 0.014)   # 320 um2
    more = Figures(Source(10.0, 8.0, 4), 0.298, 0.032)    # 320 um2
    for order in ([fewer, more], [more, fewer]):
        assert choose(order, TARGET_PCT, MARGIN_V).source == fewer.source


def test_choice_refuses_headroom_just_under_margin():
    short = Figures(Source(8.0, 10.0, 4), 0.245, 0.0099)
    with pytest.raises(SelectionError, match="headroom"):
        choose([short], TARGET_PCT, MARGIN_V)


# Switch, cascode and bias rules

def test_switch_is_smallest_within_drop_limit():
    drops = {
        Device(2.0, 0.35): {"tt": 0.0140, "ss": 0.0151, "ff": 0.0120},
        Device(3.0, 0.35): {"tt": 0.0110, "ss": 0.0150, "ff": 0.0100},
        Device(4.0, 0.35): {"tt": 0.0080, "ss": 0.0100, "ff": 0.0070},
    }
    for order in (list(drops.items()), list(reversed(drops.items()))):
        assert choose_switch(dict(order), limit_v=0.015) == Device(3.0, 0.35)


def test_cascode_takes_least_worst_corner_vdsat():
    vdsat = {
        Device(8.0, 0.35): {"tt": 0.050, "ss": 0.0605, "ff": 0.039},
        Device(16.0, 0.35): {"tt": 0.047, "ss": 0.0564, "ff": 0.036},
        Device(4.0, 0.35): {"tt": 0.045, "ss": 0.0682, "ff": 0.030},
    }
    for order in (list(vdsat.items()), list(reversed(vdsat.items()))):
        assert choose_cascode(dict(order), tolerance_v=0.003) == Device(16.0, 0.35)
        assert choose_cascode(dict(order), tolerance_v=0.005) == Device(8.0, 0.35)


def test_switch_drop_is_judged_at_the_specification_corners_only():
    drops = {
        # over the limit only at the crossings, where the headroom rule judges it
        Device(3.0, 0.35): {"tt": 0.0115, "ss": 0.0138, "ff": 0.0100, "ss_cold": 0.0222, "ff_hot": 0.0084},
        # just past the limit at ss
        Device(2.0, 0.35): {"tt": 0.0140, "ss": 0.0151, "ff": 0.0120, "ss_cold": 0.0140, "ff_hot": 0.0120},
        Device(6.0, 0.35): {"tt": 0.0054, "ss": 0.0065, "ff": 0.0047, "ss_cold": 0.0106, "ff_hot": 0.0040},
    }
    for order in (list(drops.items()), list(reversed(drops.items()))):
        assert choose_switch(dict(order), limit_v=0.015) == Device(3.0, 0.35)
        assert choose_switch(dict(order), limit_v=0.015, corners=("tt", "ss", "ff", "ss_cold")) == Device(6.0, 0.35)


def bias_curves():
    axis = np.array([0.70, 0.90])
    return {
        "tt": (axis, np.array([0.050, -0.050])),
        "ss": (axis, np.array([0.060, -0.060])),
        "ff": (axis, np.array([0.040, -0.040])),
        "ss_cold": (axis, np.array([0.030, 0.010])),
        "ff_hot": (axis, np.array([0.070, -0.070])),
    }


def test_bias_takes_best_worst_corner_headroom():
    vcas = {
        Device(1.0, 8.0): {"tt": 0.80, "ss": 0.81, "ff": 0.79, "ss_cold": 0.80, "ff_hot": 0.79},
        Device(2.0, 14.5): {"tt": 0.78, "ss": 0.79, "ff": 0.77, "ss_cold": 0.79, "ff_hot": 0.77},
        Device(0.5, 4.0): {"tt": 0.84, "ss": 0.90, "ff": 0.79, "ss_cold": 0.85, "ff_hot": 0.80},
    }
    for order in (list(vcas.items()), list(reversed(vcas.items()))):
        device, headroom = choose_bias(bias_curves(), dict(order))
        assert device == Device(2.0, 14.5)
        assert headroom == pytest.approx(0.006)


def test_bias_counts_the_crossings():
    # best at the specification's three corners, worst at ff, 85 C
    vcas = {
        Device(2.0, 14.5): {"tt": 0.78, "ss": 0.79, "ff": 0.77, "ss_cold": 0.79, "ff_hot": 0.88},
        Device(1.0, 7.5): {"tt": 0.79, "ss": 0.80, "ff": 0.78, "ss_cold": 0.80, "ff_hot": 0.79},
    }
    for order in (list(vcas.items()), list(reversed(vcas.items()))):
        device, headroom = choose_bias(bias_curves(), dict(order))
        assert device == Device(1.0, 7.5)
        assert headroom == pytest.approx(0.0)


def test_bias_branch_draws_the_copy_at_half_width_and_length():
    lines = bias_branch("b", "vbn", "vcas", Source(8.0, 13.0, 3), Device(1.0, 7.5))
    nfets = [line for line in lines if "nfet" in line]
    pfets = [line for line in lines if "pfet" in line]
    assert [line.split()[1:4] for line in nfets[:3]] == [["b_copy_n1", "vbn", "0"], ["b_copy_n2", "vbn", "b_copy_n1"],
                                                       ["b_pb", "vbn", "b_copy_n2"]]
    assert all("w=4 l=6.5" in line for line in nfets[:3])
    assert nfets[3].split()[1:4] == ["vcas", "vcas", "0"] and "w=1 l=7.5" in nfets[3]
    assert [line.split()[1:5] for line in pfets] == [["b_pb", "b_pb", "vdd", "vdd"], ["vcas", "b_pb", "vdd", "vdd"]]
    assert all("w=4 l=2" in line for line in pfets)


def test_bias_branch_matches_the_drawn_block():
    # VCAS of the old diode, W 2 um, L 14.5 um, in the branch as drawn, against
    # the bias_sat bench on the dac8 schematic of commit 33e3c92 (signoff sim
    # benches/design.toml bias_sat --schematic): 0.76309 V at tt and 0.77771 V at ss, -40 C.
    design = Design(Source(8.0, 13.0, 3), Device(12.0, 0.35), Device(3.0, 0.35))
    vcas = characterize_branch(find_kit(), design, empty_folder("branch"), devices=(Device(2.0, 14.5),))
    report("VCAS in the branch as drawn: " + ", ".join(f"{name} {value:.5f} V"
                                                     for name, value in vcas[Device(2.0, 14.5)].items()))
    assert vcas[Device(2.0, 14.5)]["tt"] == pytest.approx(0.76309, abs=0.002)
    assert vcas[Device(2.0, 14.5)]["ss_cold"] == pytest.approx(0.77771, abs=0.002)


# Unit checks and confirmation

def unit_check(headroom_v=0.015, compliance_pct=0.1, current_ua=2.0):
    return UnitCheck(
        corner="ss", vcas_v=0.8, vbn_v=0.7,
        current_a={0.4: current_ua * 1e-6, 0.6: current_ua * 1e-6, 0.8: current_ua * 1e-6},
        headroom={("unit", "top segment"): (0.2 + headroom_v, 0.2), ("unit", "cascode"): (0.1, 0.05),
                  ("unit", "switch"): (0.01, 0.1)},
        compliance_pct=compliance_pct,
    )


def test_unit_checks_fail_just_past_each_limit():
    assert unit_failures([unit_check()]) == []
    assert "headroom" in unit_failures([unit_check(headroom_v=0.0099)])[0]
    assert "current change" in unit_failures([unit_check(compliance_pct=0.501)])[0]
    assert "unit current" in unit_failures([unit_check(current_ua=1.899)])[0]
    assert "unit current" in unit_failures([unit_check(current_ua=2.101)])[0]


def test_confirmation_target():
    assert confirmed(Confirmation(400, 2, 2e-6, 0.300, (0.28, 0.32)))
    assert not confirmed(Confirmation(400, 2, 2e-6, 0.301, (0.28, 0.32)))


def test_confirmation_refuses_fewer_than_200_instances():
    design = Design(Source(8.0, 13.0, 3), Device(12.0, 0.35), Device(3.0, 0.35), Device(2.0, 14.5))
    folder = empty_folder("confirm_refused")
    with pytest.raises(SelectionError, match="at least 200 units, 199"):
        confirm(find_kit(), design, folder, instances=199, seed=2)
    assert not any(folder.iterdir())


# Sizing file

def test_sizing_file_keeps_schema_and_grid():
    design = Design(Source(8.0, 13.0, 3), Device(12.0, 0.35), Device(3.0, 0.35), Device(2.0, 14.5))
    path = empty_folder("sizing_file") / "sizing.toml"
    write_sizing(path, design, {"monte_carlo_sigma_pct": 0.272})
    text = path.read_text()
    assert text.startswith("# Generated by `python -m elkar.sizing`; do not edit.")
    data = tomllib.loads(text)
    assert data["source"] == {"width_um": 8.0, "length_um": 13.0, "segments": 3, "fingers": 1}
    assert data["cascode"] == {"width_um": 12.0, "length_um": 0.35, "fingers": 1}
    assert data["switch"] == {"width_um": 3.0, "length_um": 0.35, "fingers": 1}
    assert data["cascode_bias"] == {"width_um": 2.0, "length_um": 14.5}

    # a width just off the 0.005 um grid
    off_grid = Design(Source(8.0025, 13.0, 3), design.cascode, design.switch, design.bias)
    with pytest.raises(SizingError, match="off the 0.005 um grid"):
        write_sizing(WORK / "sizing_file" / "off_grid.toml", off_grid, {})
    assert not (WORK / "sizing_file" / "off_grid.toml").exists()


# Missing and garbled inputs

def test_missing_pdk_fails_clearly(monkeypatch, capsys):
    empty = empty_folder("empty_pdk")
    monkeypatch.setenv("PDK_ROOT", str(empty))
    with pytest.raises(KitError, match="no PDK under PDK_ROOT"):
        find_kit()
    assert main(["--work", str(WORK / "empty_pdk_run"), "--output", str(WORK / "unused.toml")]) == 1
    assert "no PDK under PDK_ROOT" in capsys.readouterr().err


def test_unset_pdk_root_fails_clearly(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        find_kit()


def test_wrong_kit_name_fails_clearly(capsys):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the installed PDK"
    with pytest.raises(KitError, match="kit 'nokit' is not installed"):
        find_kit("nokit")
    assert main(["--kit", "nokit", "--work", str(WORK / "nokit_run"), "--output", str(WORK / "unused.toml")]) == 1
    assert "kit 'nokit' is not installed" in capsys.readouterr().err


def test_garbled_ngspice_line_fails_clearly():
    with pytest.raises(OutputError, match=r"line 14 is garbled"):
        read_raw(CASES / "sizing_garbled_op.raw.txt")


def test_cut_short_ngspice_output_fails_clearly():
    with pytest.raises(OutputError, match="cut short"):
        read_raw(CASES / "sizing_cut_short_op.raw.txt")


def test_missing_ngspice_output_fails_clearly():
    with pytest.raises(OutputError, match="is missing"):
        read_raw(WORK / "no_such_run.raw")


# gm/ID against a second simulation

def test_gmid_sweep_agrees_with_device_operating_point():
    from elkar.sizing.gmid import SWEEP_DRAIN_V, sweep_gmid
    from elkar.sizing.spice import Deck, device_vector, kit_nfet
    from elkar.sizing.targets import corner

    kit = find_kit()
    source = Source(8.0, 13.0, 1)
    gmid_per_v, vgs_v = sweep_gmid(kit, "tt", [source], empty_folder("gmid_sweep"))[source]

    # the same device at the swept VGS, gm and ID from the model's own operating point
    _, section, _, temperature = corner("tt")
    deck = Deck("ELKAR sizing test: gm/ID operating point", kit, section, temperature)
    deck.add(kit_nfet("Xcheck", "d", "g", "0", source.width_um, source.length_um),
             f"VG g 0 {vgs_v:.6f}", f"VD d 0 {SWEEP_DRAIN_V:g}")
    gm, current = device_vector("Xcheck", "gm"), device_vector("Xcheck", "id")
    deck.save(gm, current)
    raw = deck.run(empty_folder("gmid_point"), "gmid_point")
    point_gmid = raw.scalar(gm) / raw.scalar(current)
    report(f"gm/ID {gmid_per_v:.3f} /V from the sweep, {point_gmid:.3f} /V from the operating point, "
           f"VGS {vgs_v:.4f} V, ID {raw.scalar(current) * 1e6:.4f} uA")
    assert raw.scalar(current) == pytest.approx(2e-6, rel=0.01)
    assert gmid_per_v == pytest.approx(point_gmid, rel=0.03)


# headroom's vdsat against the square law

def test_vdsat_agrees_with_square_law():
    from elkar.sizing.spice import Deck, device_vector, kit_nfet
    from elkar.sizing.targets import corner

    # a long device well in strong inversion, where vdsat is close to VGS - VTH
    gate_v = 0.75
    _, section, _, temperature = corner("tt")
    deck = Deck("ELKAR sizing test: vdsat against the square law", kit=find_kit(), section=section,
                temperature_c=temperature)
    deck.add(kit_nfet("Xcheck", "d", "g", "0", 8.0, 13.0), f"VG g 0 {gate_v:g}", "VD d 0 0.8")
    threshold, vdsat = device_vector("Xcheck", "vth"), device_vector("Xcheck", "vdsat")
    deck.save(threshold, vdsat)
    raw = deck.run(empty_folder("vdsat_point"), "vdsat_point")
    overdrive = gate_v - raw.scalar(threshold)
    report(f"vdsat {raw.scalar(vdsat) * 1e3:.1f} mV against VGS - VTH {overdrive * 1e3:.1f} mV")
    assert raw.scalar(vdsat) == pytest.approx(overdrive, rel=0.3)
