# Oscillator power-up bench tests

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("powerup_bench", ROOT / "benches" / "powerup.py")
powerup = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(powerup)

VDD_V = 1.08
NAME = "ring_powerup"


def report(text):
    print(f"test_powerup: {text}", flush=True)


def write(folder, points, vdd=VDD_V, header="time v(clk) v(vdd)"):
    """A table of CLK through the given (time, level over VDD) corners, on a supply ramped over 100 ns."""
    lines = [header]
    for moment, level in points:
        supply = vdd * min(moment / 100e-9, 1.0)
        lines.append(f"{moment:.6e} {level * vdd:.6e} {supply:.6e}")
    (Path(folder) / f"{NAME}.txt").write_text("\n".join(lines) + "\n")


def run(folder, capsys):
    code = powerup.main(NAME, {"SIGNOFF_DIR": str(folder)})
    captured = capsys.readouterr()
    printed = dict(line.split(" = ") for line in captured.out.splitlines() if " = " in line)
    return code, printed, captured.err


QUIET = [(0.0, 0.0), (1000e-9, 0.0)]


def test_quiet_clock(tmp_path, capsys):
    write(tmp_path, QUIET)
    code, printed, _ = run(tmp_path, capsys)
    report(f"quiet clock: {printed}")
    assert code == 0
    assert printed == {"peak_pct": "0", "toggles": "0", "low_from_ns": "0"}


def test_pulse_against_hand_values(tmp_path, capsys):
    # a pulse to 80 % of VDD from 300 to 340 ns: one rising crossing, above 10 % until 340.5 ns
    points = [(0.0, 0.0), (299e-9, 0.0), (300e-9, 0.8), (340e-9, 0.8), (341e-9, 0.0), (1000e-9, 0.0)]
    write(tmp_path, points)
    code, printed, _ = run(tmp_path, capsys)
    report(f"pulse: {printed}, by hand 80 %, 1 toggle, last sample above 10 % at 340 ns")
    assert code == 0
    assert float(printed["peak_pct"]) == pytest.approx(80.0, abs=1e-3)
    assert printed["toggles"] == "1"
    assert float(printed["low_from_ns"]) == pytest.approx(340.0, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.4, 0.45), (0.45, 0.4)])
def test_higher_of_two_bumps_is_the_peak(tmp_path, capsys, first, second):
    points = [(0.0, 0.0), (50e-9, first), (60e-9, 0.0), (200e-9, 0.0), (210e-9, second), (220e-9, 0.0),
              (1000e-9, 0.0)]
    write(tmp_path, points)
    code, printed, _ = run(tmp_path, capsys)
    report(f"bumps of {first} and {second} of VDD: {printed}")
    assert code == 0
    assert float(printed["peak_pct"]) == pytest.approx(45.0, abs=1e-3)
    assert printed["toggles"] == "0"
    assert float(printed["low_from_ns"]) == pytest.approx(210.0, abs=1e-3)


@pytest.mark.parametrize("level, passes", [(0.099, True), (0.101, False)])
def test_clock_must_end_below_ten_percent(tmp_path, capsys, level, passes):
    write(tmp_path, [(0.0, 0.0), (500e-9, level), (1000e-9, level)])
    code, printed, error = run(tmp_path, capsys)
    report(f"end level {level} of VDD: exit {code} {error.strip()}")
    assert (code == 0) == passes
    if not passes:
        assert "CLK ends at 10.10 % of VDD" in error


def test_half_supply_crossings_are_counted_rising_only(tmp_path, capsys):
    points = [(0.0, 0.0)]
    for index in range(3):
        start = 200e-9 + index * 100e-9
        points += [(start, 0.0), (start + 1e-9, 1.0), (start + 40e-9, 1.0), (start + 41e-9, 0.0)]
    points.append((1000e-9, 0.0))
    write(tmp_path, points)
    code, printed, _ = run(tmp_path, capsys)
    report(f"three pulses: {printed}")
    assert code == 0
    assert printed["toggles"] == "3"


def test_run_ending_inside_the_ramp_fails(tmp_path, capsys):
    write(tmp_path, [(0.0, 0.0), (99e-9, 0.0)])
    code, _, error = run(tmp_path, capsys)
    assert code != 0 and "before the supply ramp ends" in error


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("time v(clk) v(vdd)", "time v(clk)"), "does not start with the header"),
    (lambda text: text.replace("e-06", "e-o6", 1), "garbled number"),
    (lambda text: "", "does not start with the header"),
])
def test_garbled_table_fails(tmp_path, capsys, edit, message):
    write(tmp_path, QUIET + [(1001e-9, 0.0)])
    path = tmp_path / f"{NAME}.txt"
    path.write_text(edit(path.read_text()))
    code, _, error = run(tmp_path, capsys)
    report(f"garbled table: {error.strip()}")
    assert code != 0 and message in error


def test_missing_table_or_folder_fails(tmp_path, capsys):
    code, _, error = run(tmp_path, capsys)
    assert code != 0 and "is missing" in error
    assert powerup.main(NAME, {}) != 0


def test_decks_write_the_table_that_the_script_reads():
    for name in ("ring_powerup", "relax_powerup"):
        deck = (ROOT / "benches" / f"{name}.sp").read_text()
        report(f"{name}.sp writes {name}.txt")
        assert f"wrdata {name}.txt v(clk) v(vdd)" in deck
        assert "Ven en 0 0" in deck


def test_falling_crossings_are_not_counted(tmp_path, capsys):
    # CLK stands at 60 % of the final supply from the start and falls at 50 ns: no rising crossing
    write(tmp_path, [(0.0, 0.6), (50e-9, 0.6), (51e-9, 0.0), (1000e-9, 0.0)])
    code, printed, _ = run(tmp_path, capsys)
    report(f"one falling crossing only: {printed}")
    assert code == 0 and printed["toggles"] == "0"


@pytest.mark.parametrize("stop_s, passes", [(100e-9, False), (100.2e-9, True)])
def test_run_must_outlast_the_ramp(tmp_path, capsys, stop_s, passes):
    write(tmp_path, [(0.0, 0.0), (stop_s, 0.0)])
    code, _, error = run(tmp_path, capsys)
    report(f"run ending at {stop_s * 1e9:.1f} ns: exit {code}")
    assert (code == 0) == passes


def test_figures_are_taken_against_the_final_supply(tmp_path, capsys):
    # the supply overshoots to 1.2 V and settles at 1.08 V; a bump to 0.54 V is 50 % of the final supply
    lines = ["time v(clk) v(vdd)", "0 0 0", "1e-07 0 1.2", "2e-07 0.54 1.08", "3e-07 0 1.08", "1e-06 0 1.08"]
    (tmp_path / f"{NAME}.txt").write_text("\n".join(lines) + "\n")
    code, printed, _ = run(tmp_path, capsys)
    report(f"overshooting supply: {printed}")
    assert code == 0 and float(printed["peak_pct"]) == pytest.approx(50.0)
