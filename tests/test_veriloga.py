# Verilog-A model comparison tests

import shutil
import subprocess
from pathlib import Path

import pytest

from elkar.views import veriloga

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
EXTRACTED_STATIC = CASES / "veriloga_extracted_static_tt.txt"
SWAP_PATCH = ROOT / "tests" / "faults" / "veriloga_swapped_outputs.patch"


def figures_of(bench, value):
    return {name: value for name in veriloga.COMPARED[bench]["figures"]}


def compile_model(source, folder):
    osdi = folder / "dac8.osdi"
    result = subprocess.run(["openvaf", str(source), "-o", str(osdi)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return osdi


def model_static(osdi, folder):
    header = folder / "header.spice"
    header.write_text(".param vdd=1.08\n.param inl_limit_lsb=0.02\n")
    return veriloga.run_side("static", folder / "model", header, None, osdi=osdi)


# tolerances, each just inside and just past
@pytest.mark.parametrize("bench, base, inside, past", [
    ("static", 2.0, 2.0 + 0.0199, 2.0 + 0.0201),
    ("static", 2.0, 2.0 - 0.0199, 2.0 - 0.0201),
    ("compliance", 0.08, 0.08 * 1.149, 0.08 * 1.151),
    ("compliance", 0.08, 0.08 * 0.851, 0.08 * 0.849),
    ("settle", 30.0, 30.0 * 1.149, 30.0 * 1.151),
    ("settle", 30.0, 30.0 * 0.851, 30.0 * 0.849),
    ("supply", 23.0, 23.0 * 1.049, 23.0 * 1.051),
    ("supply", 23.0, 23.0 * 0.951, 23.0 * 0.949),
])
def test_tolerance_edges(bench, base, inside, past):
    print(f"veriloga test: {bench} around {base}")
    extracted = figures_of(bench, base)
    assert veriloga.deviation_ratio(bench, extracted, figures_of(bench, inside))[0] < 1
    assert veriloga.deviation_ratio(bench, extracted, figures_of(bench, past))[0] > 1


def test_hand_ratio():
    # 30 ns against 36 ns is 20 % off, 4/3 of the 15 % tolerance
    extracted = {"outp_settle_0_8_ns": 30.0, "outn_settle_0_8_ns": 30.0}
    model = {"outp_settle_0_8_ns": 36.0, "outn_settle_0_8_ns": 30.0}
    ratio, name = veriloga.deviation_ratio("settle", extracted, model)
    assert ratio == pytest.approx(4 / 3)
    assert name == "outp_settle_0_8_ns"


@pytest.mark.parametrize("order", [0, 1])
def test_worst_figure_either_order(order):
    names = ["outp_change_pct", "outn_change_pct"]
    if order:
        names.reverse()
    extracted = {names[0]: 0.10, names[1]: 0.10}
    model = {names[0]: 0.11, names[1]: 0.13}
    ratio, name = veriloga.deviation_ratio("compliance", extracted, model)
    assert name == names[1]
    assert ratio == pytest.approx(2.0)


@pytest.mark.parametrize("side", ["extracted", "model"])
def test_missing_figure_fails(side):
    extracted = figures_of("supply", 23.0)
    model = figures_of("supply", 23.0)
    {"extracted": extracted, "model": model}[side].clear()
    with pytest.raises(veriloga.ModelError, match=f"the {side} run of supply printed no supply_ua"):
        veriloga.deviation_ratio("supply", extracted, model)


def test_zero_reference_fails():
    with pytest.raises(veriloga.ModelError, match="is 0"):
        veriloga.deviation_ratio("supply", {"supply_ua": 0.0}, {"supply_ua": 23.0})


def test_unknown_bench_fails():
    with pytest.raises(veriloga.ModelError, match="no comparison"):
        veriloga.deviation_ratio("glitch", {}, {})


@pytest.mark.parametrize("line", ["supply_ua = abc", "supply_ua = nan", "supply_ua = inf"])
def test_garbled_figure_fails(line):
    with pytest.raises(veriloga.ModelError):
        veriloga.parse_figures(f"supply: averaged 16 clock periods\n{line}\n", "a test")


def test_progress_lines_are_not_figures():
    figures = veriloga.parse_figures("static: code 3\nunit_ua = 2.0\n", "a test")
    assert figures == {"unit_ua": 2.0}


def test_missing_osdi_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.08\n")
    with pytest.raises(veriloga.ModelError, match="dac8.osdi is missing"):
        veriloga.compare("static", header, header, tmp_path / "dac8.osdi", tmp_path)


def test_missing_osdi_fails_the_command(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.08\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert veriloga.main(["static", "--osdi", str(tmp_path / "none.osdi")]) == 1
    assert "FAIL" in capsys.readouterr().err


def test_command_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert veriloga.main(["static"]) == 1


def test_failed_simulation_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.08\n.param inl_limit_lsb=0.02\n")
    with pytest.raises(veriloga.ModelError, match="ngspice failed"):
        veriloga.run_side("static", tmp_path / "run", header, tmp_path / "no_such_netlist.spice")


def test_model_deck(tmp_path):
    deck = veriloga.bench_deck("static", tmp_path / "header.spice", tmp_path / "dut.spice", osdi=tmp_path / "m.osdi")
    lines = deck.splitlines()
    assert lines[0] == "thermometer DAC static linearity bench"
    assert "xdac." not in deck.lower()
    assert lines[lines.index(".control") + 1] == f"pre_osdi {tmp_path / 'm.osdi'}"
    assert lines[-1] == ".end"


def test_extracted_deck_keeps_start_values(tmp_path):
    deck = veriloga.bench_deck("static", tmp_path / "header.spice", tmp_path / "dut.spice")
    assert "v(xdac.vcas)=0.77" in deck
    assert "pre_osdi" not in deck


def test_includes_are_resolved(tmp_path):
    deck = veriloga.bench_deck("supply", tmp_path / "header.spice", tmp_path / "dut.spice")
    assert f".include {ROOT / 'benches' / 'supply_inputs.inc'}" in deck


# the model against the extracted levels at tt, as it stands and with its outputs swapped
@pytest.fixture(scope="module")
def extracted_static():
    return veriloga.parse_figures(EXTRACTED_STATIC.read_text(), str(EXTRACTED_STATIC))


def test_model_meets_the_extracted_levels(tmp_path, extracted_static):
    osdi = compile_model(ROOT / "views" / "dac8.va", tmp_path)
    model = model_static(osdi, tmp_path)
    ratio, name = veriloga.deviation_ratio("static", extracted_static, model)
    print(f"veriloga test: model as committed, ratio {ratio:.3g} at {name}")
    assert ratio <= 1


def test_swapped_outputs_fail(tmp_path, extracted_static):
    copy = tmp_path / "copy"
    (copy / "views").mkdir(parents=True)
    shutil.copy(ROOT / "views" / "dac8.va", copy / "views" / "dac8.va")
    result = subprocess.run(["patch", "-p1", "-i", str(SWAP_PATCH)], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    osdi = compile_model(copy / "views" / "dac8.va", tmp_path)
    model = model_static(osdi, tmp_path)
    ratio, name = veriloga.deviation_ratio("static", extracted_static, model)
    print(f"veriloga test: swapped outputs, ratio {ratio:.3g} at {name}")
    assert ratio > 1
    assert model["level8_ua"] < 0.001
    assert model["outn_level8_ua"] > 15.9


def test_static_levels_missing_fails(tmp_path):
    with pytest.raises(veriloga.ModelError, match="is missing"):
        veriloga.static_levels(tmp_path)


def test_static_levels_garbled_fails(tmp_path):
    rows = ["code level outn limit"] + [f"{code} {code * 2e-6} {16e-6 - code * 2e-6} 0.02" for code in range(9)]
    rows[4] = "3 6e-6 abc 0.02"
    (tmp_path / "static_levels.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(veriloga.ModelError, match="garbled"):
        veriloga.static_levels(tmp_path)


def test_static_levels_in_microamps(tmp_path):
    rows = ["code level outn limit"] + [f"{code} {code * 2e-6} {16e-6 - code * 2e-6} 0.02" for code in range(9)]
    (tmp_path / "static_levels.txt").write_text("\n".join(rows) + "\n")
    figures = veriloga.static_levels(tmp_path)
    assert figures["level3_ua"] == pytest.approx(6.0)
    assert figures["outn_level3_ua"] == pytest.approx(10.0)
