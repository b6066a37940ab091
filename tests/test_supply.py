# Supply bench arithmetic and stimulus tests

import importlib.util
import re
from pathlib import Path

import pytest

from elkar.dem import supply_stimulus
from elkar.dem.models import dwa

ROOT = Path(__file__).resolve().parents[1]
STIMULUS = ROOT / "benches" / "supply_inputs.inc"

specification = importlib.util.spec_from_file_location("supply_bench", ROOT / "benches" / "supply.py")
supply = importlib.util.module_from_spec(specification)
specification.loader.exec_module(supply)

PERIOD_S = 1 / 8.192e6


def report(text):
    print(f"test_supply: {text}", flush=True)


def square(periods, high_a, low_a, duty, edge_s=1e-15):
    """A current that is high for the first duty of every clock period, with 1 fs edges."""
    times = []
    values = []
    for cycle in range(periods):
        start = cycle * PERIOD_S
        fall = start + duty * PERIOD_S
        times += [start, fall - edge_s, fall, start + PERIOD_S - edge_s]
        values += [high_a, high_a, low_a, low_a]
    times.append(periods * PERIOD_S)
    values.append(high_a)
    return times, values


def write_waves(folder, times, values, period=PERIOD_S, settle_periods=2):
    lines = [" ".join(supply.COLUMNS)]
    lines += [f"{moment:.12e} {value:.12e} {period:.12e} {settle_periods:.12e}" for moment, value in zip(times, values)]
    (folder / supply.DATA_FILE).write_text("\n".join(lines) + "\n")


# Whole periods of a square current

def test_square_current_against_hand_value():
    times, values = square(6, 30e-6, 20e-6, 0.3)
    mean = supply.average(times, values, 2 * PERIOD_S, 6 * PERIOD_S, PERIOD_S)
    hand = 0.3 * 30e-6 + 0.7 * 20e-6
    report(f"square 30 uA for 30 %, 20 uA after: mean {mean * 1e6:.6f} uA, by hand {hand * 1e6:.6f} uA")
    assert mean == pytest.approx(hand, rel=1e-6)


@pytest.mark.parametrize("start_periods, stop_periods", [(2, 5.5), (1.25, 4), (2, 2)])
def test_window_of_part_periods_is_refused(start_periods, stop_periods):
    times, values = square(6, 30e-6, 20e-6, 0.3)
    with pytest.raises(supply.InputError, match="not a whole number"):
        supply.average(times, values, start_periods * PERIOD_S, stop_periods * PERIOD_S, PERIOD_S)
    report(f"window of {stop_periods - start_periods} periods refused")


@pytest.mark.parametrize("miss, accepted", [(0.99e-6, True), (-0.99e-6, True), (1.01e-6, False), (-1.01e-6, False)])
def test_window_near_whole_periods(miss, accepted):
    times, values = square(8, 30e-6, 20e-6, 0.3)
    start = 2 * PERIOD_S
    stop = (6 + miss) * PERIOD_S
    if not accepted:
        with pytest.raises(supply.InputError, match="not a whole number"):
            supply.average(times, values, start, stop, PERIOD_S)
        report(f"window missing 4 periods by {miss:+.2e} of a period refused")
        return

    # 0.3 * 30 + 0.7 * 20 = 23 uA; the sliver of a millionth of a period moves it by under 1e-7 of that
    mean = supply.average(times, values, start, stop, PERIOD_S)
    hand = 0.3 * 30e-6 + 0.7 * 20e-6
    report(f"window missing 4 periods by {miss:+.2e} of a period: mean {mean * 1e6:.6f} uA, by hand {hand * 1e6:.6f} uA")
    assert mean == pytest.approx(hand, rel=1e-6)


def test_window_past_the_waveform_is_refused():
    times, values = square(4, 30e-6, 20e-6, 0.3)
    with pytest.raises(supply.InputError, match="outside the waveform"):
        supply.average(times, values, 2 * PERIOD_S, 6 * PERIOD_S, PERIOD_S)


# Post script input

def test_main_prints_figures(tmp_path, capsys):
    write_waves(tmp_path, *square(18, 40e-6, 20e-6, 0.5))
    assert supply.main({"SIGNOFF_DIR": str(tmp_path)}) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    report(f"main printed {printed}")
    assert float(printed["supply_ua"]) == pytest.approx(30.0, rel=1e-6)
    assert printed["supply_periods"] == "16"


def test_main_leaves_out_the_start_up(tmp_path, capsys):
    times, values = square(18, 40e-6, 20e-6, 0.5)
    values = [100e-6 if moment < 2 * PERIOD_S else value for moment, value in zip(times, values)]
    write_waves(tmp_path, times, values, settle_periods=2)
    assert supply.main({"SIGNOFF_DIR": str(tmp_path)}) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)

    # 16 periods after the 100 uA start-up at 0.5 * 40 + 0.5 * 20 = 30 uA; with the start-up it would be 37.8 uA
    hand = 0.5 * 40 + 0.5 * 20
    report(f"100 uA start-up: main printed supply_ua {printed['supply_ua']}, by hand {hand}")
    assert float(printed["supply_ua"]) == pytest.approx(hand, rel=1e-6)
    assert printed["supply_periods"] == "16"


def rewrite(folder, edit):
    path = folder / supply.DATA_FILE
    path.write_text(edit(path.read_text()))


@pytest.mark.parametrize("name, spoil, message", [
    ("missing file", lambda folder: (folder / supply.DATA_FILE).unlink(), "is missing"),
    ("garbled number", lambda folder: rewrite(folder, lambda text: text.replace("e-05", "e-o5", 1)), "garbled number"),
    ("empty file", lambda folder: rewrite(folder, lambda text: ""), "does not start with the header"),
    ("cut row", lambda folder: rewrite(folder, lambda text: text.rstrip().rsplit(" ", 1)[0] + "\n"), "columns, not 4"),
    ("run cut mid-period", lambda folder: rewrite(folder, lambda text: "\n".join(text.splitlines()[:-2]) + "\n"),
     "not a whole number"),
    ("other clock", lambda folder: write_waves(folder, *square(18, 40e-6, 20e-6, 0.5), period=1e-7),
     "is not that of 8.192 MHz"),
    ("non-finite current", lambda folder: rewrite(folder, lambda text: text.replace("4.000000000000e-05", "inf", 1)),
     "non-finite"),
])
def test_main_refuses_bad_input(tmp_path, capsys, name, spoil, message):
    write_waves(tmp_path, *square(18, 40e-6, 20e-6, 0.5))
    spoil(tmp_path)
    code = supply.main({"SIGNOFF_DIR": str(tmp_path)})
    error = capsys.readouterr().err
    report(f"{name}: exit {code}, {error.strip()}")
    assert code != 0
    assert message in error


# Stimulus file

def test_committed_stimulus_is_the_generators():
    counts = supply_stimulus.count_sequence()
    assert STIMULUS.read_text() == supply_stimulus.stimulus(counts)
    assert STIMULUS.read_text().startswith("* generated by elkar/dem/supply_stimulus.py")


def input_levels_at(text, element, moment):
    """Level of one input of the stimulus at a moment, read back from its PWL corner points."""
    body = re.search(rf"^Vd{element} d{element} 0 pwl\((.*?)\)", text, re.S | re.M).group(1)
    fields = body.replace("+", " ").split()
    points = [(float(fields[k].rstrip("n")) * 1e-9, fields[k + 1] != "0") for k in range(0, len(fields), 2)]
    level = points[0][1]
    for time, high in points:
        if time <= moment:
            level = high
    return level


def test_stimulus_holds_the_dwa_selections():
    counts = supply_stimulus.count_sequence()
    text = STIMULUS.read_text()
    selections = dwa(counts)
    for cycle, selection in enumerate(selections):
        moment = (cycle + 0.5) * PERIOD_S
        high = {element for element in range(8) if input_levels_at(text, element, moment)}
        assert high == set(selection), f"clock {cycle}: inputs {sorted(high)}, DWA {selection}"
    report(f"{len(selections)} clocks of the stimulus equal the DWA model's selections")
    assert 0 in counts[supply_stimulus.SETTLE_PERIODS:] and 8 in counts[supply_stimulus.SETTLE_PERIODS:]


def test_seed_without_the_full_code_is_refused():
    with pytest.raises(supply_stimulus.StimulusError, match="no count of 0 or 8"):
        supply_stimulus.count_sequence(seed=4096)
