# Static bench arithmetic tests

import importlib.util
import math
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SAMPLE = CASES / "static_sample_levels.txt"

LIMIT_LSB = 0.02
UNIT_A = 2e-6

specification = importlib.util.spec_from_file_location("static_bench", ROOT / "benches" / "static.py")
static = importlib.util.module_from_spec(specification)
specification.loader.exec_module(static)


def report(text):
    print(f"test_static: {text}", flush=True)


def levels_from(elements, offset=0.0):
    levels = [offset]
    for current in elements:
        levels.append(levels[-1] + current)
    return levels


def write_levels(folder, levels, limit=LIMIT_LSB):
    lines = [" code level limit"]
    lines += [f" {code:.10e} {level!s} {limit:.10e}" for code, level in enumerate(levels)]
    (folder / static.DATA_FILE).write_text("\n".join(lines) + "\n")


# One Monte Carlo sample
# Printed by tt sample 1 of the extracted dac8 in
#   make yield (signoff sim signoff/dac.toml static --corner tt,ss,ff --samples 500 -j 6 --out build/yield)
# whose static_levels.txt is tests/cases/static_sample_levels.txt.
PRINTED = {"unit_ua": 1.98846932, "unit_dev": -0.00120736176, "max_inl_lsb": 0.00296180665, "inl_pass": 1}

# element currents in uA, as that run printed them
SAMPLE_ELEMENTS_UA = (1.98622357, 1.98828255, 1.99187592, 1.98854794, 1.99330607, 1.98258479, 1.9866703, 1.99026339)


def test_sample_matches_printed_and_hand_figures():
    levels, limit = static.read_levels(SAMPLE)
    result = static.figures(levels, limit)
    report(f"sample: unit {result['unit_ua']:.8f} uA, unit_dev {result['unit_dev']:.9f}, "
           f"max INL {result['max_inl_lsb']:.9f} LSB")
    for name, value in PRINTED.items():
        assert result[name] == pytest.approx(value, rel=1e-8)

    # hand values from the eight printed element currents: running sums against k times their mean
    mean = sum(SAMPLE_ELEMENTS_UA) / 8
    unit_dev = (SAMPLE_ELEMENTS_UA[0] - mean) / mean * math.sqrt(8 / 7)
    inl = []
    total = 0.0
    for k, current in enumerate(SAMPLE_ELEMENTS_UA, start=1):
        total += current
        inl.append((total - k * mean) / mean)
    worst = max(range(8), key=lambda index: abs(inl[index]))
    report(f"hand: mean {mean:.8f} uA, unit_dev {unit_dev:.9f}, INL {' '.join(f'{value:+.5f}' for value in inl)} LSB, "
           f"worst at code {worst + 1}")
    assert result["unit_ua"] == pytest.approx(mean, rel=1e-7)
    assert result["unit_dev"] == pytest.approx(unit_dev, rel=1e-5)
    assert result["max_inl_lsb"] == pytest.approx(abs(inl[worst]), rel=1e-5)


# INL limit

@pytest.mark.parametrize("inl_lsb, passes", [(0.0201, 0), (0.0199, 1)])
def test_inl_limit_edge(inl_lsb, passes):
    step = inl_lsb * UNIT_A
    elements = [UNIT_A + step, UNIT_A - step] + [UNIT_A] * 6
    result = static.figures(levels_from(elements), LIMIT_LSB)
    report(f"INL {inl_lsb} LSB against {LIMIT_LSB}: max_inl_lsb {result['max_inl_lsb']:.6f}, "
           f"inl_pass {result['inl_pass']}")
    assert result["max_inl_lsb"] == pytest.approx(inl_lsb, rel=1e-9)
    assert result["inl_pass"] == passes


# Worst code in either order

def test_worst_inl_at_low_and_high_code():
    step = 0.003 * UNIT_A
    forward = [UNIT_A + 3 * step, UNIT_A - 3 * step, UNIT_A, UNIT_A, UNIT_A, UNIT_A, UNIT_A + step, UNIT_A - step]
    for name, elements, element1 in (("low code", forward, 3 * step), ("high code", forward[::-1], -step)):
        result = static.figures(levels_from(elements, offset=1e-12), LIMIT_LSB)
        report(f"worst at the {name}: max_inl_lsb {result['max_inl_lsb']:.6f}, unit_dev {result['unit_dev']:.6f}")
        assert result["max_inl_lsb"] == pytest.approx(0.009, rel=1e-9)
        assert result["unit_dev"] == pytest.approx(element1 / UNIT_A * math.sqrt(8 / 7), rel=1e-9)
        assert result["inl_pass"] == 1


# Ideal elements

def test_equal_elements_with_offset():
    result = static.figures(levels_from([2.0e-6] * 8, offset=1e-12), LIMIT_LSB)
    report(f"eight 2.0 uA elements over 1 pA: unit {result['unit_ua']!r} uA, level0 {result['level0_ua']!r} uA")
    assert result["unit_ua"] == pytest.approx(2.0, rel=1e-12)
    assert result["level0_ua"] == pytest.approx(1e-6, rel=1e-9)
    assert result["level8_ua"] == pytest.approx(16.000001, rel=1e-12)
    for k in range(1, 9):
        assert result[f"element{k}_ua"] == pytest.approx(2.0, rel=1e-9)
        assert abs(result[f"element{k}_dev"]) < 1e-9
    assert abs(result["max_inl_lsb"]) < 1e-9
    assert result["inl_pass"] == 1


# Post script input

def test_main_prints_figures(tmp_path, capsys):
    shutil.copy(SAMPLE, tmp_path / static.DATA_FILE)
    assert static.main({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_INL_LIMIT_LSB": "0.02"}) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    report(f"main printed {len(printed)} figures")
    assert float(printed["max_inl_lsb"]) == pytest.approx(PRINTED["max_inl_lsb"], rel=1e-8)
    assert printed["inl_pass"] == "1"


def garble(folder):
    path = folder / static.DATA_FILE
    path.write_text(path.read_text().replace("3.9745206321e-06", "3.97452x6321e-06"))


def drop_last_level(folder):
    path = folder / static.DATA_FILE
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")


def make_non_finite(folder):
    path = folder / static.DATA_FILE
    path.write_text(path.read_text().replace("1.5907769041e-05", "nan"))


def flatten(folder):
    write_levels(folder, [1e-12] * 9)


@pytest.mark.parametrize("name, spoil, limit, message", [
    ("missing file", lambda folder: (folder / static.DATA_FILE).unlink(), "0.02", "is missing"),
    ("eight levels", drop_last_level, "0.02", "holds 8 levels, not 9"),
    ("garbled number", garble, "0.02", "garbled number"),
    ("non-finite level", make_non_finite, "0.02", "not finite"),
    ("flat levels", flatten, "0.02", "full scale"),
    ("other limit", lambda folder: None, "0.03", "disagrees with SIGNOFF_INL_LIMIT_LSB"),
])
def test_main_refuses_bad_input(tmp_path, capsys, name, spoil, limit, message):
    shutil.copy(SAMPLE, tmp_path / static.DATA_FILE)
    spoil(tmp_path)
    code = static.main({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_INL_LIMIT_LSB": limit})
    error = capsys.readouterr().err
    report(f"{name}: exit {code}, {error.strip()}")
    assert code != 0
    assert message in error
