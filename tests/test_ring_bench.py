# Ring oscillator bench arithmetic tests

import importlib.util
import re
import tomllib
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    specification = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


ring = load("ring")
ring_supply = load("ring_supply")
clock = load("clock")

VDD_V = 1.08
PERIOD_S = 1 / 8.192e6
EDGE_S = 0.5e-9
ENABLE_EDGE_S = 0.1e-9
ENABLE_RISE_S = 200e-9
ENABLE_FALL_S = 3320e-9
ENABLE_CROSSING_S = ENABLE_RISE_S + ENABLE_EDGE_S / 2
RING_STOP_S = 3720.1e-9
SUPPLY_STOP_S = 3320e-9
START_S = 400e-9
BASE_A = 4e-6
SWING_A = 6e-6


def report(text):
    print(f"test_ring_bench: {text}", flush=True)


# Synthetic clock tables

def running_pulses(start_s=START_S, period_s=PERIOD_S, duty=0.5, until_s=ENABLE_FALL_S):
    """Pulses of a steady clock as [rise, fall, top, bottom], crossings in seconds and levels over VDD."""
    pulses = []
    rise = ENABLE_CROSSING_S + start_s
    while rise < until_s:
        pulses.append([rise, rise + duty * period_s, 1.0, 0.0])
        rise += period_s
    return pulses


def stretch_period(pulses, index, factor, period_s=PERIOD_S):
    """Lengthen the period that starts at pulse index by a factor, moving every later pulse."""
    delay = (factor - 1) * period_s
    for pulse in pulses[index + 1:]:
        pulse[0] += delay
        pulse[1] += delay


def stretch_high(pulses, index, factor):
    rise, fall = pulses[index][:2]
    pulses[index][1] = rise + (fall - rise) * factor


def clock_corners(pulses, vdd, idle_level):
    points = [(0.0, idle_level * vdd)]
    level = idle_level * vdd
    for rise, fall, top, bottom in pulses:
        points += [(rise - EDGE_S / 2, level), (rise + EDGE_S / 2, top * vdd),
                   (fall - EDGE_S / 2, top * vdd), (fall + EDGE_S / 2, bottom * vdd)]
        level = bottom * vdd
    return points


def enable_corners(vdd, fall_s):
    points = [(0.0, 0.0), (ENABLE_RISE_S, 0.0), (ENABLE_RISE_S + ENABLE_EDGE_S, vdd)]
    if fall_s is not None:
        points += [(fall_s, vdd), (fall_s + ENABLE_EDGE_S, 0.0)]
    return points


def outside_corners(first_s, last_s, amps):
    """A current outside the measured periods, which the supply figure must leave out."""
    return [(0.0, amps), (first_s - 2e-9, amps), (first_s - 1e-9, 0.0), (last_s + 1e-9, 0.0),
            (last_s + 2e-9, amps)]


def clock_table(pulses, vdd=VDD_V, fall_s=ENABLE_FALL_S, stop_s=RING_STOP_S, idle_level=0.0, outside_a=0.0,
                supply_step_v=0.0):
    """Columns of the deck's table: the supply current is BASE_A plus SWING_A in proportion to CLK."""
    clock_points = clock_corners(pulses, vdd, idle_level)
    enable_points = enable_corners(vdd, fall_s)
    outside_points = outside_corners(pulses[3][0], pulses[13][0], outside_a) if outside_a else [(0.0, 0.0)]

    # sample every corner of the three waveforms, so that linear interpolation is exact
    corners = {moment for moment, _ in clock_points + enable_points + outside_points if 0 <= moment < stop_s}
    times = numpy.array(sorted(corners | {stop_s}))
    clk = numpy.interp(times, *zip(*clock_points))
    enable = numpy.interp(times, *zip(*enable_points))
    supply = numpy.full(len(times), vdd)
    supply[len(times) // 2:] += supply_step_v
    amps = BASE_A + SWING_A * clk / vdd + numpy.interp(times, *zip(*outside_points))
    return {"time": times, "v(clk)": clk, "v(en)": enable, "v(vdd)": supply, "supply_amps": amps}


def write_table(path, columns):
    lines = [" ".join(clock.COLUMNS)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(*(columns[name] for name in clock.COLUMNS))]
    Path(path).write_text("\n".join(lines) + "\n")


def run_ring(folder, columns, capsys):
    write_table(Path(folder) / ring.DATA_FILE, columns)
    code = ring.main({"SIGNOFF_DIR": str(folder)})
    captured = capsys.readouterr()
    printed = dict(line.split(" = ") for line in captured.out.splitlines() if " = " in line)
    return code, printed, captured.err.strip()


def accepted(folder, columns, capsys):
    code, printed, error = run_ring(folder, columns, capsys)
    assert code == 0, error
    return {name: float(value) for name, value in printed.items()}


def refused(folder, columns, capsys, message):
    code, printed, error = run_ring(folder, columns, capsys)
    assert code != 0
    assert not printed
    assert message in error
    return error


# Frequency, duty, start and supply current

@pytest.mark.parametrize("freq_mhz, duty", [(8.192, 0.43), (6.5, 0.55), (10.0, 0.5)])
def test_square_wave_frequency_and_duty(tmp_path, capsys, freq_mhz, duty):
    period_s = 1e-6 / freq_mhz
    figures = accepted(tmp_path, clock_table(running_pulses(period_s=period_s, duty=duty)), capsys)
    report(f"{freq_mhz} MHz at {duty * 100:g} %: {figures['freq_mhz']} MHz, {figures['duty_pct']} %")
    assert figures["freq_mhz"] == pytest.approx(freq_mhz, rel=1e-3)
    assert figures["duty_pct"] == pytest.approx(100 * duty, rel=1e-3)
    assert figures["idle_toggles"] == 0


def test_frequency_and_duty_from_the_ten_periods_after_the_first_three(tmp_path, capsys):
    # the first three periods at 3 % longer and 40 % high, the ten measured at 8 MHz and 50 %, the rest 4 % longer
    pulses = running_pulses(period_s=125e-9, duty=0.5)
    for index in range(3):
        pulses[index][1] = pulses[index][0] + 0.4 * 125e-9
        stretch_period(pulses, index, 1.03, period_s=125e-9)
    for index in range(13, len(pulses) - 1):
        stretch_period(pulses, index, 1.04, period_s=125e-9)
    pulses = [pulse for pulse in pulses if pulse[0] < ENABLE_FALL_S]
    figures = accepted(tmp_path, clock_table(pulses), capsys)
    report(f"measured periods at 8 MHz, 50 %: {figures['freq_mhz']} MHz, {figures['duty_pct']} %")
    assert figures["freq_mhz"] == pytest.approx(8.0, rel=1e-9)
    assert figures["duty_pct"] == pytest.approx(50.0, rel=1e-9)


def test_start_time_against_hand_value(tmp_path, capsys):
    figures = accepted(tmp_path, clock_table(running_pulses(start_s=437.5e-9)), capsys)

    # the first rising crossing at 200.05 + 437.5 ns, timed from the enable's crossing at 200.05 ns
    report(f"start {figures['start_ns']} ns, by hand 437.5 ns")
    assert figures["start_ns"] == pytest.approx(437.5, rel=1e-6)


def test_supply_current_against_hand_value(tmp_path, capsys):
    columns = clock_table(running_pulses(duty=0.45), outside_a=40e-6)
    figures = accepted(tmp_path, columns, capsys)

    # 4 uA plus 6 uA for 45 % of each measured period, the 40 uA outside them left out
    hand = (BASE_A + 0.45 * SWING_A) * 1e6
    report(f"supply {figures['supply_ua']} uA, by hand {hand} uA")
    assert figures["supply_ua"] == pytest.approx(hand, rel=1e-6)


def test_figures_are_printed_as_name_and_value(tmp_path, capsys):
    code, printed, _ = run_ring(tmp_path, clock_table(running_pulses()), capsys)
    report(f"printed {printed}")
    assert code == 0
    assert set(printed) == {"freq_mhz", "duty_pct", "start_ns", "idle_toggles", "supply_ua"}
    assert printed["idle_toggles"] == "0"


# No clock and too few periods

def test_no_edge_after_enable_is_refused(tmp_path, capsys):
    error = refused(tmp_path, clock_table([]), capsys, "CLK does not toggle after EN rises")
    report(f"no edge: {error}")


def test_one_edge_after_enable_is_not_taken_for_none(tmp_path, capsys):
    pulses = running_pulses()[:1]
    error = refused(tmp_path, clock_table(pulses), capsys, "CLK completes 0 periods while EN is high")
    report(f"one edge: {error}")


def test_pulses_before_enable_only_are_refused(tmp_path, capsys):
    pulses = [[50e-9, 80e-9, 1.0, 0.0], [120e-9, 150e-9, 1.0, 0.0]]
    refused(tmp_path, clock_table(pulses), capsys, "CLK does not toggle after EN rises")


@pytest.mark.parametrize("rising_edges, passes", [(14, True), (13, False)])
def test_thirteen_periods_before_enable_falls(tmp_path, capsys, rising_edges, passes):
    pulses = running_pulses()
    fall_s = pulses[rising_edges - 1][0] + 5e-9
    columns = clock_table([pulse for pulse in pulses if pulse[0] < fall_s], fall_s=fall_s, stop_s=fall_s + 400e-9)
    if passes:
        figures = accepted(tmp_path, columns, capsys)
        report(f"{rising_edges - 1} periods before EN falls: {figures['freq_mhz']} MHz")
        assert figures["freq_mhz"] == pytest.approx(8.192, rel=1e-6)
    else:
        error = refused(tmp_path, columns, capsys, "CLK completes 12 periods while EN is high, fewer than the 13")
        report(f"{rising_edges - 1} periods before EN falls: {error}")


def test_periods_after_enable_falls_are_not_counted(tmp_path, capsys):
    # 12 periods before EN falls and the clock running on for one more period after it
    pulses = running_pulses()
    fall_s = pulses[12][0] + 5e-9
    columns = clock_table(pulses[:14], fall_s=fall_s, stop_s=fall_s + 400e-9)
    error = refused(tmp_path, columns, capsys, "CLK completes 12 periods while EN is high")
    report(f"a period after EN falls: {error}")


# Swing of each measured period

@pytest.mark.parametrize("pulse, level, side, passes", [
    (7, 0.901, "top", True), (7, 0.899, "top", False),
    (9, 0.099, "bottom", True), (9, 0.101, "bottom", False),
    (3, 0.899, "top", False), (12, 0.101, "bottom", False),
    (1, 0.6, "top", True), (13, 0.3, "bottom", True),
])
def test_swing_of_a_measured_period(tmp_path, capsys, pulse, level, side, passes):
    # pulses 3 to 12 and the lows after them make the measured periods, and pulses 1 and 13 lie outside
    pulses = running_pulses()
    pulses[pulse][2 if side == "top" else 3] = level
    columns = clock_table(pulses)
    if passes:
        accepted(tmp_path, columns, capsys)
        report(f"pulse {pulse} {side} at {level * 100:g} % of VDD accepted")
    else:
        error = refused(tmp_path, columns, capsys, "of VDD, not below 10 % and above 90 %")
        report(f"pulse {pulse} {side} at {level * 100:g} % of VDD: {error}")


def test_swing_to_eighty_percent_is_refused(tmp_path, capsys):
    pulses = [[rise, fall, 0.8, 0.0] for rise, fall, _, _ in running_pulses()]
    error = refused(tmp_path, clock_table(pulses), capsys, "swings from 0.00 % to 80.00 % of VDD")
    report(f"swing to 80 %: {error}")


# Spread of the periods and high times

def stretch_from_mean(spread):
    """The stretch of one of ten values that puts it the given fraction from the ten's mean."""
    return 1 + spread / (0.9 - spread / 10)


@pytest.mark.parametrize("spread, passes", [(0.049, True), (0.051, False), (-0.049, True), (-0.051, False)])
def test_one_period_from_the_mean(tmp_path, capsys, spread, passes):
    pulses = running_pulses()
    stretch_period(pulses, 8, stretch_from_mean(spread))
    columns = clock_table([pulse for pulse in pulses if pulse[0] < ENABLE_FALL_S])
    if passes:
        figures = accepted(tmp_path, columns, capsys)

        # nine periods of T and one of T times the stretch
        hand = 1e-6 / (PERIOD_S * (9 + stretch_from_mean(spread)) / 10)
        report(f"one period {spread * 100:+g} % from the mean: {figures['freq_mhz']} MHz, by hand {hand} MHz")
        assert figures["freq_mhz"] == pytest.approx(hand, rel=1e-6)
    else:
        error = refused(tmp_path, columns, capsys, "measured period 6 of")
        report(f"one period {spread * 100:+g} % from the mean: {error}")
        assert f"{spread * 100:+.2f} % from the mean" in error


@pytest.mark.parametrize("spread, passes", [(0.049, True), (0.051, False), (-0.049, True), (-0.051, False)])
def test_one_high_time_from_the_mean(tmp_path, capsys, spread, passes):
    pulses = running_pulses()
    stretch_high(pulses, 10, stretch_from_mean(spread))
    columns = clock_table(pulses)
    if passes:
        figures = accepted(tmp_path, columns, capsys)
        hand = 100 * 0.5 * (9 + stretch_from_mean(spread)) / 10
        report(f"one high time {spread * 100:+g} % from the mean: {figures['duty_pct']} %, by hand {hand} %")
        assert figures["duty_pct"] == pytest.approx(hand, rel=1e-6)
    else:
        error = refused(tmp_path, columns, capsys, "measured high time 8 of")
        report(f"one high time {spread * 100:+g} % from the mean: {error}")


def test_runt_pulse_among_ten_periods_is_refused(tmp_path, capsys):
    # a full-swing 10 ns pulse in the middle of the low half of the sixth measured period
    pulses = running_pulses()
    low_middle = pulses[8][1] + 0.25 * PERIOD_S
    pulses.insert(9, [low_middle - 5e-9, low_middle + 5e-9, 1.0, 0.0])
    error = refused(tmp_path, clock_table(pulses), capsys, "a runt pulse or a skipped edge")
    report(f"runt pulse: {error}")


def test_skipped_edge_is_refused(tmp_path, capsys):
    # pulse 9 merged into pulse 8, so that one period and one high time are doubled
    pulses = running_pulses()
    pulses[8][1] = pulses[9][1]
    del pulses[9]
    refused(tmp_path, clock_table(pulses), capsys, "a runt pulse or a skipped edge")


# Stop after EN falls

def hold_after_stop(low_after_s):
    """Pulses whose last one is high when EN falls and reaches 10 % of VDD the given time after."""
    pulses = running_pulses()

    # the falling edge reaches 10 % of VDD 0.4 of its length after its middle
    pulses[-1][1] = ENABLE_FALL_S + ENABLE_EDGE_S / 2 + low_after_s - 0.4 * EDGE_S
    return pulses


@pytest.mark.parametrize("periods, passes", [(1.98, True), (2.02, False), (None, False)])
def test_clock_held_high_after_enable_falls(tmp_path, capsys, periods, passes):
    pulses = hold_after_stop(periods * PERIOD_S if periods else 1e-6)
    if periods is None:
        pulses[-1][1] = RING_STOP_S + 1e-9
    columns = clock_table(pulses)
    if passes:
        figures = accepted(tmp_path, columns, capsys)
        report(f"CLK below 10 % {periods} periods after EN falls accepted, {figures['idle_toggles']} idle toggles")
        assert figures["idle_toggles"] == 0
    else:
        error = refused(tmp_path, columns, capsys, "CLK does not fall below 10 % of VDD within 2 periods")
        report(f"CLK below 10 % {periods} periods after EN falls: {error}")


@pytest.mark.parametrize("periods, passes", [(2.05, True), (1.95, False)])
def test_table_that_ends_near_two_periods_after_enable_falls(tmp_path, capsys, periods, passes):
    stop_s = ENABLE_FALL_S + ENABLE_EDGE_S / 2 + periods * PERIOD_S
    columns = clock_table(running_pulses(), stop_s=stop_s)
    if passes:
        accepted(tmp_path, columns, capsys)
    else:
        error = refused(tmp_path, columns, capsys, "before 2 periods have passed after EN falls")
        report(f"table ending {periods} periods after EN falls: {error}")


# Toggles and levels while EN is low

@pytest.mark.parametrize("before, after", [(2, 0), (0, 1), (1, 2)])
def test_toggles_while_enable_is_low_are_counted(tmp_path, capsys, before, after):
    early = [[40e-9 * (1 + 2 * index), 40e-9 * (2 + 2 * index), 1.0, 0.0] for index in range(before)]
    pulses = running_pulses()
    quiet_s = ENABLE_FALL_S + 2 * PERIOD_S + 10e-9
    late = [[quiet_s + 20e-9 * (1 + 2 * index), quiet_s + 20e-9 * (2 + 2 * index), 1.0, 0.0] for index in range(after)]
    figures = accepted(tmp_path, clock_table(early + pulses + late), capsys)

    # each pulse crosses VDD / 2 twice
    report(f"{before} pulses before the start and {after} after the stop: {figures['idle_toggles']} toggles")
    assert figures["idle_toggles"] == 2 * (before + after)
    assert figures["freq_mhz"] == pytest.approx(8.192, rel=1e-6)


@pytest.mark.parametrize("level, passes", [(0.099, True), (0.101, False), (0.45, False), (1.0, False)])
def test_level_before_the_start(tmp_path, capsys, level, passes):
    # CLK stands at the level from the start of the run to the first pulse, which a high level runs into
    columns = clock_table(running_pulses(), idle_level=level)
    if passes:
        accepted(tmp_path, columns, capsys)
        report(f"CLK at {level * 100:g} % of VDD before EN accepted")
    else:
        error = refused(tmp_path, columns, capsys, "of VDD before the start")
        report(f"CLK at {level * 100:g} % of VDD before EN: {error}")
        assert "without crossing VDD / 2, above 10 %" in error


@pytest.mark.parametrize("level, passes", [(0.099, True), (0.101, False), (0.45, False)])
def test_level_after_the_stop(tmp_path, capsys, level, passes):
    # a bump to the level from 2.5 periods after EN falls to the end of the run
    pulses = running_pulses()
    bump_s = ENABLE_FALL_S + 2.5 * PERIOD_S
    pulses.append([bump_s, RING_STOP_S + 10e-9, level, 0.0])
    columns = clock_table(pulses)
    if passes:
        figures = accepted(tmp_path, columns, capsys)
        assert figures["idle_toggles"] == 0
        report(f"CLK at {level * 100:g} % of VDD after the stop accepted")
    else:
        error = refused(tmp_path, columns, capsys, "of VDD after the stop")
        report(f"CLK at {level * 100:g} % of VDD after the stop: {error}")
        assert "without crossing VDD / 2, above 10 %" in error


# Supply column

@pytest.mark.parametrize("step_v, passes", [(0.9e-3, True), (-0.9e-3, True), (1.1e-3, False), (-1.1e-3, False)])
def test_supply_column_must_hold_still(tmp_path, capsys, step_v, passes):
    columns = clock_table(running_pulses(), supply_step_v=step_v)
    if passes:
        accepted(tmp_path, columns, capsys)
    else:
        refused(tmp_path, columns, capsys, "more than 1 mV")


def test_thresholds_follow_the_supply_column(tmp_path, capsys):
    # a clock that swings to 1.08 V read against a 1.25 V supply reaches 86.4 % of it
    columns = clock_table(running_pulses(), vdd=VDD_V)
    columns["v(vdd)"] = numpy.full(len(columns["time"]), 1.25)
    refused(tmp_path, columns, capsys, "to 86.40 % of VDD")


def test_enable_without_a_fall_is_refused(tmp_path, capsys):
    refused(tmp_path, clock_table(running_pulses(), fall_s=None), capsys, "EN crosses VDD / 2 1 times (rising)")


# Missing and garbled tables

def rewrite(path, edit):
    path.write_text(edit(path.read_text()))


def cut_last_field(text):
    return text.rstrip().rsplit(" ", 1)[0] + "\n"


def swap_two_rows(text):
    lines = text.splitlines()
    lines[5], lines[6] = lines[6], lines[5]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("name, edit, message", [
    ("garbled number", lambda text: text.replace("e-06", "e-o6", 1), "garbled number"),
    ("empty file", lambda text: "", "does not start with the header"),
    ("other header", lambda text: text.replace("supply_amps", "vdd_amps", 1), "does not start with the header"),
    ("cut row", cut_last_field, "columns, not 5"),
    ("non-finite level", lambda text: text.replace("1.080000000000e+00", "nan", 3), "non-finite"),
    ("time out of order", swap_two_rows, "does not rise"),
    ("header only", lambda text: text.splitlines()[0] + "\n", "fewer than two time points"),
    ("cut short", lambda text: "\n".join(text.splitlines()[:40]) + "\n", "EN crosses VDD / 2 1 times (rising)"),
])
def test_garbled_table_is_refused(tmp_path, capsys, name, edit, message):
    path = tmp_path / ring.DATA_FILE
    write_table(path, clock_table(running_pulses()))
    rewrite(path, edit)
    code = ring.main({"SIGNOFF_DIR": str(tmp_path)})
    captured = capsys.readouterr()
    report(f"{name}: exit {code}, {captured.err.strip()}")
    assert code != 0
    assert message in captured.err
    assert " = " not in captured.out


def test_missing_table_is_refused(tmp_path, capsys):
    code = ring.main({"SIGNOFF_DIR": str(tmp_path)})
    error = capsys.readouterr().err
    report(f"missing table: exit {code}, {error.strip()}")
    assert code != 0
    assert "is missing" in error


def test_missing_folder_variable_is_refused(capsys):
    assert ring.main({}) != 0
    assert ring.main({"SIGNOFF_DIR": ""}) != 0
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# Supply sensitivity

SIDE_SUPPLIES_V = {"low": VDD_V - 0.05, "nominal": VDD_V, "high": VDD_V + 0.05}


def write_supply_tables(folder, frequencies_mhz, supplies_v=SIDE_SUPPLIES_V, pulses=None):
    pulses = pulses or {}
    for side in ring_supply.SIDES:
        period_s = 1e-6 / frequencies_mhz[side]
        side_pulses = pulses.get(side, running_pulses(period_s=period_s, until_s=SUPPLY_STOP_S))
        columns = clock_table(side_pulses, vdd=supplies_v[side], fall_s=None, stop_s=SUPPLY_STOP_S)
        write_table(Path(folder) / ring_supply.DATA_FILES[side], columns)


def run_supply(folder, capsys):
    code = ring_supply.main({"SIGNOFF_DIR": str(folder)})
    captured = capsys.readouterr()
    printed = dict(line.split(" = ") for line in captured.out.splitlines() if " = " in line)
    return code, printed, captured.err.strip()


@pytest.mark.parametrize("low_mhz, high_mhz", [(8.0, 8.2), (8.2, 8.0)])
def test_sensitivity_against_hand_value_in_both_orders(tmp_path, capsys, low_mhz, high_mhz):
    write_supply_tables(tmp_path, {"low": low_mhz, "nominal": 8.1, "high": high_mhz})
    code, printed, error = run_supply(tmp_path, capsys)
    assert code == 0, error

    # abs(8.2 - 8.0) / 8.1 / 0.1 V = 24.69 %/V, whichever side is faster
    hand = 100 * 0.2 / 8.1 / 0.1
    value = float(printed["sensitivity_pct_per_v"])
    report(f"{low_mhz} MHz below and {high_mhz} MHz above: {value} %/V, by hand {hand:.6g} %/V")
    assert value == pytest.approx(hand, rel=1e-4)
    assert value > 0
    assert float(printed["freq_low_mhz"]) == pytest.approx(low_mhz, rel=1e-6)
    assert float(printed["freq_high_mhz"]) == pytest.approx(high_mhz, rel=1e-6)


def test_sensitivity_divides_by_the_nominal_frequency(tmp_path, capsys):
    write_supply_tables(tmp_path, {"low": 8.0, "nominal": 7.5, "high": 8.2})
    code, printed, _ = run_supply(tmp_path, capsys)
    assert code == 0
    assert float(printed["sensitivity_pct_per_v"]) == pytest.approx(100 * 0.2 / 7.5 / 0.1, rel=1e-4)


@pytest.mark.parametrize("low_shift_v, high_shift_v, passes, message", [
    (0.0, 0.9e-3, True, None),
    (0.0, 1.1e-3, False, "differ by 101.100 mV"),
    (0.0, -0.9e-3, True, None),
    (0.0, -1.1e-3, False, "differ by 98.900 mV"),
    (0.9e-3, 0.0, True, None),
    (-1.1e-3, 0.0, False, "differ by 101.100 mV"),
    (0.9e-3, 0.9e-3, True, None),
    (1.1e-3, 1.1e-3, False, "from the middle of the others"),
    (-1.1e-3, -1.1e-3, False, "from the middle of the others"),
])
def test_supply_steps(tmp_path, capsys, low_shift_v, high_shift_v, passes, message):
    supplies = dict(SIDE_SUPPLIES_V)
    supplies["low"] += low_shift_v
    supplies["high"] += high_shift_v
    write_supply_tables(tmp_path, {"low": 8.0, "nominal": 8.1, "high": 8.2}, supplies_v=supplies)
    code, printed, error = run_supply(tmp_path, capsys)
    report(f"low {low_shift_v * 1e3:+g} mV, high {high_shift_v * 1e3:+g} mV: exit {code} {error}")
    if passes:
        assert code == 0, error
    else:
        assert code != 0
        assert message in error
        assert not printed


def test_supply_tables_in_the_wrong_order_are_refused(tmp_path, capsys):
    swapped = {"low": SIDE_SUPPLIES_V["high"], "nominal": VDD_V, "high": SIDE_SUPPLIES_V["low"]}
    write_supply_tables(tmp_path, {"low": 8.0, "nominal": 8.1, "high": 8.2}, supplies_v=swapped)
    code, _, error = run_supply(tmp_path, capsys)
    assert code != 0
    assert "differ by -100.000 mV" in error


def supply_pulses_with_runt():
    pulses = running_pulses(until_s=SUPPLY_STOP_S)
    low_middle = pulses[8][1] + 0.25 * PERIOD_S
    pulses.insert(9, [low_middle - 5e-9, low_middle + 5e-9, 1.0, 0.0])
    return pulses


@pytest.mark.parametrize("side", ["low", "nominal", "high"])
@pytest.mark.parametrize("fault, message", [
    (lambda: supply_pulses_with_runt(), "a runt pulse or a skipped edge"),
    (lambda: running_pulses(until_s=SUPPLY_STOP_S)[:13], "CLK completes 12 periods"),
    (lambda: [], "CLK does not toggle"),
    (lambda: [[rise, fall, 0.8, 0.0] for rise, fall, _, _ in running_pulses(until_s=SUPPLY_STOP_S)],
     "not below 10 % and above 90 %"),
])
def test_each_supply_run_passes_the_period_checks(tmp_path, capsys, side, fault, message):
    frequencies = {"low": 8.192, "nominal": 8.192, "high": 8.192}
    write_supply_tables(tmp_path, frequencies, pulses={side: fault()})
    code, printed, error = run_supply(tmp_path, capsys)
    report(f"{side} run: exit {code}, {error}")
    assert code != 0
    assert f"{side} supply run: " in error
    assert message in error
    assert not printed


@pytest.mark.parametrize("side", ["low", "nominal", "high"])
def test_missing_supply_table_is_refused(tmp_path, capsys, side):
    write_supply_tables(tmp_path, {"low": 8.0, "nominal": 8.1, "high": 8.2})
    (tmp_path / ring_supply.DATA_FILES[side]).unlink()
    code, _, error = run_supply(tmp_path, capsys)
    assert code != 0
    assert f"{ring_supply.DATA_FILES[side]} is missing" in error


def test_garbled_supply_table_is_refused(tmp_path, capsys):
    write_supply_tables(tmp_path, {"low": 8.0, "nominal": 8.1, "high": 8.2})
    rewrite(tmp_path / ring_supply.DATA_FILES["high"], lambda text: text.replace("e-06", "e-o6", 1))
    code, _, error = run_supply(tmp_path, capsys)
    assert code != 0
    assert "garbled number" in error


def test_supply_enable_that_falls_is_refused(tmp_path, capsys):
    write_supply_tables(tmp_path, {"low": 8.0, "nominal": 8.1, "high": 8.2})
    columns = clock_table(running_pulses(), vdd=VDD_V, fall_s=ENABLE_FALL_S, stop_s=SUPPLY_STOP_S + 100e-9)
    write_table(tmp_path / ring_supply.DATA_FILES["nominal"], columns)
    code, _, error = run_supply(tmp_path, capsys)
    assert code != 0
    assert "EN crosses VDD / 2 2 times" in error


# Deck timing against the rows

def limit(row, bound):
    rows = tomllib.loads((ROOT / "signoff" / "ring.limits.toml").read_text())["spec"]
    return next(spec[bound] for spec in rows if spec["name"] == row)


def seconds(field):
    scale = {"n": 1e-9, "u": 1e-6, "p": 1e-12}
    return float(field[:-1]) * scale[field[-1]] if field[-1] in scale else float(field)


def enable_crossings(text):
    # take each level in braces as one field
    body = re.search(r"^Ven en 0 pwl\((.*)\)", text, re.M).group(1)
    fields = re.sub(r"\{[^}]*\}", "level", body).split()
    corners = [seconds(field) for field in fields[0::2]]
    return [(earlier + later) / 2 for earlier, later in zip(corners[1::2], corners[2::2])]


def transients(text):
    return [[seconds(field) for field in line.split()[1:]] for line in re.findall(r"^tran .*$", text, re.M)]


def latest_last_edge_s(rise_s):
    """The 13th period's end at the lowest frequency after the latest start."""
    return rise_s + limit("start_time", "max") * 1e-9 + 13 / (limit("frequency", "min") * 1e6)


def test_ring_deck_holds_enable_for_the_latest_start_and_thirteen_periods():
    text = (ROOT / "benches" / "ring.sp").read_text()
    rise_s, fall_s = enable_crossings(text)
    (step_s, stop_s, _, max_step_s), = transients(text)
    report(f"ring.sp: EN falls at {fall_s * 1e9:.2f} ns, {(fall_s - latest_last_edge_s(rise_s)) * 1e9:.2f} ns "
           f"after the latest 13th period, and the run ends {(stop_s - fall_s) * 1e9:.2f} ns later")
    assert rise_s == pytest.approx(200.05e-9)
    assert fall_s > latest_last_edge_s(rise_s)
    assert stop_s - fall_s >= 400e-9
    assert max_step_s <= 0.15e-9
    assert ".option reltol=1e-4" in text


def test_supply_deck_runs_each_supply_for_the_latest_start_and_thirteen_periods():
    text = (ROOT / "benches" / "ring_supply.sp").read_text()
    (rise_s,) = enable_crossings(text)
    runs = transients(text)
    stops = ", ".join(f"{stop_s * 1e9:.1f}" for _, stop_s, _, _ in runs)
    report(f"ring_supply.sp: {len(runs)} runs ending at {stops} ns")
    assert len(runs) == 3
    assert all(stop_s > latest_last_edge_s(rise_s) for _, stop_s, _, _ in runs)
    assert all(max_step_s <= 0.15e-9 for _, _, _, max_step_s in runs)
    assert ".option reltol=1e-4" in text
    assert re.findall(r"^alterparam offset=(\S+)", text, re.M) == ["-0.05", "0", "0.05"]


def test_decks_write_the_tables_that_the_scripts_read():
    vectors = " ".join(clock.COLUMNS[1:])
    ring_deck = (ROOT / "benches" / "ring.sp").read_text()
    supply_deck = (ROOT / "benches" / "ring_supply.sp").read_text()
    assert re.findall(r"^wrdata (\S+) (.*)$", ring_deck, re.M) == [(ring.DATA_FILE, vectors)]
    written = re.findall(r"^wrdata (\S+) (.*)$", supply_deck, re.M)
    assert written == [(ring_supply.DATA_FILES[side], vectors) for side in ring_supply.SIDES]
    assert "let supply_amps = -i(vdd)" in ring_deck
    assert supply_deck.count("let supply_amps = -i(vdd)") == 3
