# Start-up bench arithmetic tests

import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
specification = importlib.util.spec_from_file_location("startup_bench", ROOT / "benches" / "startup.py")
startup = importlib.util.module_from_spec(specification)
specification.loader.exec_module(startup)

FULL_SCALE_A = 16e-6
EDGE_S = 20e-9
RISE_S = 0.1e-9
STOP_S = 30e-6
TAU_S = 1e-6
HEADER = "time v(mark) outp_amps outn_amps"


def report(text):
    print(f"test_startup: {text}", flush=True)


def marker(moment, edges):
    level = 0.0
    for number, edge in enumerate(edges):
        if moment >= edge + RISE_S:
            level = 1.0 - number % 2
        elif moment >= edge:
            rising = number % 2 == 0
            fraction = (moment - edge) / RISE_S
            level = fraction if rising else 1.0 - fraction
            break
        else:
            break
    return level


def write_waves(folder, full_scale=FULL_SCALE_A, tau=TAU_S, edges=(EDGE_S,), stop=STOP_S, garble=False):
    """Waveforms of the deck: the marker, and OUTP rising with one time constant after the edge."""
    times = [0.0, EDGE_S - 1e-9, EDGE_S, EDGE_S + RISE_S]
    step = tau / 200
    moment = EDGE_S + RISE_S
    while moment < stop:
        moment = min(moment + step, stop)
        times.append(moment)
    start = EDGE_S + RISE_S / 2
    lines = [HEADER]
    for moment in times:
        outp = full_scale * (1 - math.exp(-(moment - start) / tau)) if moment > start else 0.0
        lines.append(f"{moment:.12e} {marker(moment, edges):.6f} {outp:.12e} 1e-12")
    if garble:
        lines[5] = lines[5].replace("e", "x", 1)
    path = Path(folder) / startup.DATA_FILE
    path.write_text("\n".join(lines) + "\n")
    return path


def run(folder, capsys):
    status = startup.main({"SIGNOFF_DIR": str(folder)})
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_start_up_against_hand_value(tmp_path, capsys):
    # from the 50 % point of the marker, tau ln(16 uA / 80 nA)
    write_waves(tmp_path)
    status, out, err = run(tmp_path, capsys)
    assert status == 0, err
    assert "reference on at 20.05 ns" in out
    value = float(out.split("startup_ns = ")[1].split()[0])
    expected = TAU_S * math.log(FULL_SCALE_A / (0.005 * FULL_SCALE_A)) * 1e9
    report(f"startup_ns {value:.1f} against {expected:.1f} by hand")
    assert value == pytest.approx(expected, abs=5)


def test_slower_reference_takes_longer(tmp_path, capsys):
    write_waves(tmp_path, tau=2 * TAU_S)
    status, out, _ = run(tmp_path, capsys)
    assert status == 0
    assert float(out.split("startup_ns = ")[1].split()[0]) == pytest.approx(2 * TAU_S * math.log(200) * 1e9, abs=10)


def test_full_scale_short_of_ideal_fails(tmp_path, capsys):
    write_waves(tmp_path, full_scale=0.89 * FULL_SCALE_A)
    status, _, err = run(tmp_path, capsys)
    assert status == 1
    assert "against an ideal 16.0000 uA" in err


def test_full_scale_just_inside_passes(tmp_path, capsys):
    write_waves(tmp_path, full_scale=0.91 * FULL_SCALE_A)
    assert run(tmp_path, capsys)[0] == 0


def test_never_settled_fails(tmp_path, capsys):
    write_waves(tmp_path, tau=8e-6)
    status, _, err = run(tmp_path, capsys)
    assert status == 1
    assert "never stays within" in err or "against an ideal" in err


@pytest.mark.parametrize("edges", [(), (EDGE_S, 5e-6)])
def test_marker_must_cross_once(tmp_path, capsys, edges):
    write_waves(tmp_path, edges=edges)
    status, _, err = run(tmp_path, capsys)
    assert status == 1
    assert "not once" in err


def test_missing_file_fails(tmp_path, capsys):
    status, _, err = run(tmp_path, capsys)
    assert status == 1
    assert "is missing" in err


def test_garbled_file_fails(tmp_path, capsys):
    write_waves(tmp_path, garble=True)
    status, _, err = run(tmp_path, capsys)
    assert status == 1
    assert "garbled" in err


def test_missing_folder_variable_fails(capsys):
    assert startup.main({}) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
