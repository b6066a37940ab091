# Static bench arithmetic tests

import importlib.util
import math
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SAMPLE = CASES / "static_sample_levels.txt"
# the sample with the limit of code 4 raised to 0.03, so that its rows disagree
TWO_LIMITS = CASES / "static_two_limits.txt"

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


def complements_of(levels, total=8 * UNIT_A):
    return [total - level for level in levels]


def figures(levels, complements=None, limit=LIMIT_LSB):
    return static.figures(levels, complements_of(levels) if complements is None else complements, limit)


def write_levels(folder, levels, limit=LIMIT_LSB):
    lines = [" code level outn limit"]
    lines += [f" {code:.10e} {level!s} {complement!s} {limit:.10e}"
              for code, (level, complement) in enumerate(zip(levels, complements_of(levels)))]
    (folder / static.DATA_FILE).write_text("\n".join(lines) + "\n")


# One Monte Carlo sample
# Printed by tt sample 1 of the extracted dac8 in
#   signoff sim signoff/dac.toml static --corner tt --samples 2 -j 3 --out build/try/static
# whose static_levels.txt is tests/cases/static_sample_levels.txt. Its OUTP levels equal, digit for digit,
# those of tt sample 1 in make yield on commit 7c7d7b5, which wrote no OUTN column yet.
PRINTED = {"unit_ua": 1.98846932, "unit_dev": -0.00120736176, "max_inl_lsb": 0.00296180665, "inl_pass": 1,
           "complement_error_pct": 0.000838648225}

# element currents in uA, as that run printed them
SAMPLE_ELEMENTS_UA = (1.98622357, 1.98828255, 1.99187592, 1.98854794, 1.99330607, 1.98258479, 1.9866703, 1.99026339)


def test_sample_matches_printed_and_hand_figures():
    levels, complements, limit = static.read_levels(SAMPLE)
    result = static.figures(levels, complements, limit)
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


# Complementary output

def test_sample_complement_matches_hand_figure():
    levels, complements, limit = static.read_levels(SAMPLE)
    result = static.figures(levels, complements, limit)

    # hand value from the file's two columns: each code's sum against the mean of the nine sums
    sums = [1.4504618250e-11 + 1.5907799125e-05, 1.9862380772e-06 + 1.3921537438e-05,
            3.9745206321e-06 + 1.1933229194e-05, 5.9663965492e-06 + 9.9413451575e-06,
            7.9549444858e-06 + 7.9526435350e-06, 9.9482505515e-06 + 5.9593272912e-06,
            1.1930835344e-05 + 3.9767769700e-06, 1.3917505648e-05 + 1.9902532436e-06,
            1.5907769041e-05 + 1.4487490767e-11]
    mean = sum(sums) / 9
    hand = 100 * max(abs(total - mean) for total in sums) / (1.5907769041e-05 - 1.4504618250e-11)
    report(f"sample: complement error {result['complement_error_pct']:.9f} %, by hand {hand:.9f} %")
    assert result["complement_error_pct"] == pytest.approx(hand, rel=1e-6)
    assert result["outn_level0_ua"] == pytest.approx(15.907799125, rel=1e-9)


def departure_case(share_pct, code):
    """Levels whose OUTP + OUTN leaves a constant sum at one code by share_pct of full scale."""
    levels = levels_from([UNIT_A] * 8)
    complements = complements_of(levels)
    # the mean of the nine sums moves by 1/9 of the bump, so the bump is 9/8 of the departure
    complements[code] += share_pct / 100 * 8 * UNIT_A * 9 / 8
    return levels, complements


@pytest.mark.parametrize("share_pct, above", [(0.1001, True), (0.0999, False)])
def test_complement_error_at_the_limit(share_pct, above):
    levels, complements = departure_case(share_pct, 4)
    result = figures(levels, complements)
    report(f"departure {share_pct} %: complement_error_pct {result['complement_error_pct']:.6f}")
    assert result["complement_error_pct"] == pytest.approx(share_pct, rel=1e-9)
    assert (result["complement_error_pct"] > 0.1) == above


def test_complement_error_worst_code_in_both_orders():
    levels = levels_from([UNIT_A] * 8)
    for name, bumps in (("low code larger", {1: 0.05, 7: -0.02}), ("high code larger", {1: 0.02, 7: -0.05})):
        complements = complements_of(levels)
        for code, share_pct in bumps.items():
            complements[code] += share_pct / 100 * 8 * UNIT_A
        result = figures(levels, complements)
        # mean of the sums moves by the net bump over nine codes
        shift = sum(bumps.values()) / 9
        hand = max(abs(share_pct - shift) for share_pct in list(bumps.values()) + [0.0])
        report(f"{name}: complement_error_pct {result['complement_error_pct']:.6f}, by hand {hand:.6f}")
        assert result["complement_error_pct"] == pytest.approx(hand, rel=1e-9)
        assert result["complement_error_pct"] == pytest.approx(0.05 - 0.03 / 9, rel=1e-9)


# INL limit

@pytest.mark.parametrize("inl_lsb, passes", [(0.0201, 0), (0.0199, 1)])
def test_inl_limit_edge(inl_lsb, passes):
    step = inl_lsb * UNIT_A
    elements = [UNIT_A + step, UNIT_A - step] + [UNIT_A] * 6
    result = figures(levels_from(elements))
    report(f"INL {inl_lsb} LSB against {LIMIT_LSB}: max_inl_lsb {result['max_inl_lsb']:.6f}, "
           f"inl_pass {result['inl_pass']}")
    assert result["max_inl_lsb"] == pytest.approx(inl_lsb, rel=1e-9)
    assert result["inl_pass"] == passes


# Worst code in either order

def test_worst_inl_at_low_and_high_code():
    step = 0.003 * UNIT_A
    forward = [UNIT_A + 3 * step, UNIT_A - 3 * step, UNIT_A, UNIT_A, UNIT_A, UNIT_A, UNIT_A + step, UNIT_A - step]
    for name, elements, element1 in (("low code", forward, 3 * step), ("high code", forward[::-1], -step)):
        result = figures(levels_from(elements, offset=1e-12))
        report(f"worst at the {name}: max_inl_lsb {result['max_inl_lsb']:.6f}, unit_dev {result['unit_dev']:.6f}")
        assert result["max_inl_lsb"] == pytest.approx(0.009, rel=1e-9)
        assert result["unit_dev"] == pytest.approx(element1 / UNIT_A * math.sqrt(8 / 7), rel=1e-9)
        assert result["inl_pass"] == 1


# Ideal elements

def test_equal_elements_with_offset():
    result = figures(levels_from([2.0e-6] * 8, offset=1e-12))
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


def garble_outn(folder):
    path = folder / static.DATA_FILE
    path.write_text(path.read_text().replace("7.9526435350e-06", "7.95264353.0e-06"))


def drop_outn_column(folder):
    path = folder / static.DATA_FILE
    rows = [line.split() for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join(row[:2] + row[3:]) for row in rows) + "\n")


def make_outn_non_finite(folder):
    path = folder / static.DATA_FILE
    path.write_text(path.read_text().replace("1.5907799125e-05", "inf"))


def flatten(folder):
    write_levels(folder, [1e-12] * 9)


@pytest.mark.parametrize("name, spoil, limit, message", [
    ("missing file", lambda folder: (folder / static.DATA_FILE).unlink(), "0.02", "is missing"),
    ("eight levels", drop_last_level, "0.02", "holds 8 levels, not 9"),
    ("garbled number", garble, "0.02", "garbled number"),
    ("non-finite level", make_non_finite, "0.02", "not finite"),
    ("garbled OUTN level", garble_outn, "0.02", "garbled number"),
    ("no OUTN column", drop_outn_column, "0.02", "does not start with the header"),
    ("non-finite OUTN level", make_outn_non_finite, "0.02", "OUTN level at code 0 is not finite"),
    ("flat levels", flatten, "0.02", "full scale"),
    ("other limit", lambda folder: None, "0.03", "disagrees with SIGNOFF_INL_LIMIT_LSB"),
    # 0.03 - 0.02 = 0.01 apart, against an allowed 1e-6 * 0.02
    ("two limits", lambda folder: shutil.copy(TWO_LIMITS, folder / static.DATA_FILE), "0.02",
     "differing limits 0.02 and 0.03"),
])
def test_main_refuses_bad_input(tmp_path, capsys, name, spoil, limit, message):
    shutil.copy(SAMPLE, tmp_path / static.DATA_FILE)
    spoil(tmp_path)
    code = static.main({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_INL_LIMIT_LSB": limit})
    error = capsys.readouterr().err
    report(f"{name}: exit {code}, {error.strip()}")
    assert code != 0
    assert message in error
