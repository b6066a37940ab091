# Relaxation oscillator bench arithmetic tests

import importlib.util
import re
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    specification = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


relax = load("relax")
relax_supply = load("relax_supply")
clock = load("clock")

VDD_V = 1.08
PERIOD_S = 1 / 8.192e6
EDGE_S = 0.4e-9
ENABLE_RISE_S = 200e-9
ENABLE_EDGE_S = 0.1e-9
ENABLE_CROSSING_S = ENABLE_RISE_S + ENABLE_EDGE_S / 2
ENABLE_FALL_S = 3320e-9
RUN_STOP_S = 3720.1e-9
SUPPLY_STOP_S = 3320e-9
START_S = 60e-9
BASE_A = 5e-6
SWING_A = 8e-6


def report(text):
    print(f"test_relax_bench: {text}", flush=True)


# Synthetic clock tables

def pulses(start_s=START_S, period_s=PERIOD_S, duty=0.5, until_s=ENABLE_FALL_S):
    """Rising and falling crossings of a steady clock that starts start_s after the enable's crossing."""
    found = []
    rise = ENABLE_CROSSING_S + start_s
    while rise < until_s:
        found.append((rise, rise + duty * period_s))
        rise += period_s
    return found


def clock_points(edges, vdd, idle=()):
    """Corners of CLK: full-swing pulses with ramps of EDGE_S, and idle bumps as (start, stop, level over VDD)."""
    points = [(0.0, 0.0)]
    for start, stop, level in idle:
        points += [(start - EDGE_S, 0.0), (start, level * vdd), (stop, level * vdd), (stop + EDGE_S, 0.0)]
    for rise, fall in edges:
        points += [(rise - EDGE_S / 2, 0.0), (rise + EDGE_S / 2, vdd), (fall - EDGE_S / 2, vdd),
                   (fall + EDGE_S / 2, 0.0)]
    return sorted(points)


def table(edges, vdd=VDD_V, fall_s=ENABLE_FALL_S, stop_s=RUN_STOP_S, idle=(), initial=None):
    """Columns of the deck's table, with every corner sampled so that linear interpolation is exact."""
    clk = clock_points(edges, vdd, idle)
    if initial is not None:
        clk[0] = (0.0, initial * vdd)
    enable = [(0.0, 0.0), (ENABLE_RISE_S, 0.0), (ENABLE_RISE_S + ENABLE_EDGE_S, vdd)]
    if fall_s is not None:
        enable += [(fall_s, vdd), (fall_s + ENABLE_EDGE_S, 0.0)]
    corners = numpy.array(sorted({moment for moment, _ in clk + enable if 0 <= moment < stop_s} | {stop_s}))

    # fill the gaps with a coarse grid that keeps 1 ps clear of every corner
    grid = numpy.linspace(0, stop_s, 4001)[1:-1]
    nearest = numpy.abs(grid[:, None] - corners[None, :]).min(axis=1)
    times = numpy.sort(numpy.concatenate((corners, grid[nearest > 1e-12])))
    levels = numpy.interp(times, *zip(*clk))
    return {"time": times, "v(clk)": levels, "v(en)": numpy.interp(times, *zip(*enable)),
            "v(vdd)": numpy.full(len(times), vdd), "supply_amps": BASE_A + SWING_A * levels / vdd}


def write(path, columns):
    lines = [" ".join(clock.COLUMNS)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(*(columns[name] for name in clock.COLUMNS))]
    Path(path).write_text("\n".join(lines) + "\n")


def run_relax(folder, columns, capsys):
    write(Path(folder) / relax.DATA_FILE, columns)
    code = relax.main({"SIGNOFF_DIR": str(folder)})
    captured = capsys.readouterr()
    printed = dict(line.split(" = ") for line in captured.out.splitlines() if " = " in line)
    return code, printed, captured.out, captured.err.strip()


def accepted(folder, columns, capsys):
    code, printed, _, error = run_relax(folder, columns, capsys)
    assert code == 0, error
    return {name: float(value) for name, value in printed.items()}


def refused(folder, columns, capsys, message):
    code, printed, _, error = run_relax(folder, columns, capsys)
    assert code != 0
    assert not printed
    assert message in error
    return error


# Second calculation

def second_calculation(columns):
    """Frequency, duty and supply current by numpy, over the ten periods after the first three while EN is high."""
    times, clk = columns["time"], columns["v(clk)"]
    vdd = columns["v(vdd)"][0]
    above = clk >= vdd / 2
    steps = numpy.flatnonzero(above[1:] != above[:-1])
    moments = times[steps] + (vdd / 2 - clk[steps]) / (clk[steps + 1] - clk[steps]) * (times[steps + 1] - times[steps])
    rising = above[steps + 1]
    enable = times[numpy.flatnonzero(numpy.diff(columns["v(en)"] >= vdd / 2))[0]]
    inside = moments > enable
    rises = moments[inside & rising][3:14]
    falls = moments[inside & ~rising]
    falls = numpy.array([falls[falls > rise][0] for rise in rises[:-1]])
    period = numpy.mean(numpy.diff(rises))
    inner = times[(times > rises[0]) & (times < rises[-1])]
    moments = numpy.concatenate(([rises[0]], inner, [rises[-1]]))
    amps = numpy.trapezoid(numpy.interp(moments, times, columns["supply_amps"]), moments) / (rises[-1] - rises[0])
    return 1e-6 / period, 100 * numpy.mean(falls - rises[:-1]) / period, amps * 1e6


@pytest.mark.parametrize("freq_mhz, duty", [(8.192, 0.5), (6.3, 0.47), (9.9, 0.53), (7.1, 0.449), (7.1, 0.551)])
def test_frequency_duty_and_supply_against_a_second_calculation(tmp_path, capsys, freq_mhz, duty):
    columns = table(pulses(period_s=1e-6 / freq_mhz, duty=duty))
    figures = accepted(tmp_path, columns, capsys)
    freq, duty_pct, supply = second_calculation(columns)
    report(f"{freq_mhz} MHz at {duty * 100:g} %: script {figures['freq_mhz']} MHz, {figures['duty_pct']} %, "
           f"{figures['supply_ua']} uA; second {freq:.6g} MHz, {duty_pct:.6g} %, {supply:.6g} uA")
    assert figures["freq_mhz"] == pytest.approx(freq_mhz, rel=1e-3)
    assert figures["duty_pct"] == pytest.approx(100 * duty, rel=1e-3)
    assert figures["freq_mhz"] == pytest.approx(freq, rel=1e-5)
    assert figures["duty_pct"] == pytest.approx(duty_pct, rel=1e-5)
    assert figures["supply_ua"] == pytest.approx(supply, rel=1e-4)
    assert figures["supply_ua"] == pytest.approx((BASE_A + duty * SWING_A) * 1e6, rel=2e-3)


@pytest.mark.parametrize("duty, printed", [(0.449, "44.9"), (0.551, "55.1")])
def test_duty_past_either_row_bound_is_reported_as_it_is(tmp_path, capsys, duty, printed):
    # the script reports the duty and leaves the 45 to 55 % row to the specification
    code, figures, _, error = run_relax(tmp_path, table(pulses(duty=duty)), capsys)
    report(f"duty {duty * 100:g} %: printed {figures.get('duty_pct')}")
    assert code == 0, error
    assert figures["duty_pct"] == printed


def test_start_time_against_hand_value(tmp_path, capsys):
    figures = accepted(tmp_path, table(pulses(start_s=412.5e-9)), capsys)
    report(f"start {figures['start_ns']} ns, by hand 412.5 ns")
    assert figures["start_ns"] == pytest.approx(412.5, rel=1e-6)


def test_figures_are_printed_as_name_and_value(tmp_path, capsys):
    code, printed, _, _ = run_relax(tmp_path, table(pulses()), capsys)
    assert code == 0
    assert set(printed) == {"freq_mhz", "duty_pct", "start_ns", "idle_toggles", "supply_ua"}
    assert printed["idle_toggles"] == "0"


# The first EN-low interval

def test_clock_that_rises_at_the_enable_edge_from_a_high_idle_level_fails(tmp_path, capsys):
    # CLK stands at 60 % of VDD from the operating point and goes full high as EN rises, as a latch left in
    # its power-up state would, so the first crossing reads as a start 0.1 ns after EN
    edges = [(ENABLE_CROSSING_S + 0.1e-9, ENABLE_CROSSING_S + 0.5 * PERIOD_S)] + pulses(start_s=PERIOD_S)
    columns = table(edges, idle=[(0.0, ENABLE_CROSSING_S, 0.6)], initial=0.6)
    error = refused(tmp_path, columns, capsys, "of VDD before the start")
    report(f"high idle level: {error}")
    assert "CLK reaches 60.00 % of VDD" in error


@pytest.mark.parametrize("level, passes", [(0.099, True), (0.101, False), (0.55, False)])
def test_level_before_the_start(tmp_path, capsys, level, passes):
    columns = table(pulses(), idle=[(50e-9, 120e-9, level)])
    if passes:
        accepted(tmp_path, columns, capsys)
        report(f"a bump to {level * 100:g} % of VDD before EN accepted")
    else:
        error = refused(tmp_path, columns, capsys, "not below 10 % throughout")
        report(f"a bump to {level * 100:g} % of VDD before EN: {error}")


@pytest.mark.parametrize("first, second", [(0.04, 0.12), (0.12, 0.04)])
def test_the_highest_of_two_bumps_before_the_start_fails_in_either_order(tmp_path, capsys, first, second):
    columns = table(pulses(), idle=[(40e-9, 60e-9, first), (120e-9, 140e-9, second)])
    error = refused(tmp_path, columns, capsys, "CLK reaches 12.00 % of VDD before the start")
    report(f"bumps of {first * 100:g} % and {second * 100:g} %: {error}")


@pytest.mark.parametrize("first, second", [(0.03, 0.09), (0.09, 0.03)])
def test_the_highest_of_two_low_bumps_is_reported(tmp_path, capsys, first, second):
    columns = table(pulses(), idle=[(40e-9, 60e-9, first), (120e-9, 140e-9, second)])
    code, _, out, error = run_relax(tmp_path, columns, capsys)
    assert code == 0, error
    assert "CLK stays below 9.00 % of VDD until EN rises" in out


def test_toggles_before_the_start_fail_where_the_ring_counts_them(tmp_path, capsys):
    columns = table(pulses(), idle=[(50e-9, 80e-9, 1.0)])
    error = refused(tmp_path, columns, capsys, "CLK reaches 100.00 % of VDD before the start")
    report(f"a full pulse before EN: {error}")


def test_toggles_after_the_stop_are_still_counted(tmp_path, capsys):
    quiet_s = ENABLE_FALL_S + 2 * PERIOD_S + 20e-9
    columns = table(pulses(), idle=[(quiet_s, quiet_s + 30e-9, 1.0)])
    figures = accepted(tmp_path, columns, capsys)
    report(f"a pulse after the stop: {figures['idle_toggles']} toggles")
    assert figures["idle_toggles"] == 2


# Run failures shared with the ring

def test_no_clock_after_enable_fails(tmp_path, capsys):
    refused(tmp_path, table([]), capsys, "CLK does not toggle after EN rises")


def test_twelve_periods_fail(tmp_path, capsys):
    edges = pulses()
    fall_s = edges[12][0] + 5e-9
    columns = table(edges[:13], fall_s=fall_s, stop_s=fall_s + 400e-9)
    refused(tmp_path, columns, capsys, "CLK completes 12 periods while EN is high, fewer than the 13")


def test_clock_that_keeps_running_after_enable_falls_counts_idle_toggles(tmp_path, capsys):
    # a clock low at the EN edge counts as stopped, and the pulses from two periods on are toggles
    figures = accepted(tmp_path, table(pulses(until_s=RUN_STOP_S - 5e-9)), capsys)
    late = [rise for rise, _ in pulses(until_s=RUN_STOP_S - 5e-9) if rise > ENABLE_FALL_S + 2 * PERIOD_S]
    report(f"a clock running on after EN falls: {figures['idle_toggles']} toggles")
    assert figures["idle_toggles"] == 2 * len(late) > 0


# Missing and garbled tables

@pytest.mark.parametrize("name, edit, message", [
    ("garbled number", lambda text: text.replace("e-06", "e-o6", 1), "garbled number"),
    ("empty file", lambda text: "", "does not start with the header"),
    ("cut row", lambda text: text.rstrip().rsplit(" ", 1)[0] + "\n", "columns, not 5"),
    ("non-finite level", lambda text: text.replace("1.080000000000e+00", "nan", 2), "non-finite"),
])
def test_garbled_table_fails(tmp_path, capsys, name, edit, message):
    path = tmp_path / relax.DATA_FILE
    write(path, table(pulses()))
    path.write_text(edit(path.read_text()))
    code = relax.main({"SIGNOFF_DIR": str(tmp_path)})
    captured = capsys.readouterr()
    report(f"{name}: exit {code}, {captured.err.strip()}")
    assert code != 0
    assert message in captured.err
    assert " = " not in captured.out


def test_missing_table_fails(tmp_path, capsys):
    code = relax.main({"SIGNOFF_DIR": str(tmp_path)})
    error = capsys.readouterr().err
    assert code != 0
    assert f"{relax.DATA_FILE} is missing" in error


def test_missing_folder_variable_fails(capsys):
    assert relax.main({}) != 0
    assert relax.main({"SIGNOFF_DIR": ""}) != 0
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# Supply sensitivity

SUPPLIES_V = {"low": VDD_V - 0.05, "nominal": VDD_V, "high": VDD_V + 0.05}


def write_supply_tables(folder, frequencies_mhz, supplies_v=SUPPLIES_V):
    for side in relax_supply.SIDES:
        edges = pulses(period_s=1e-6 / frequencies_mhz[side], until_s=SUPPLY_STOP_S)
        columns = table(edges, vdd=supplies_v[side], fall_s=None, stop_s=SUPPLY_STOP_S)
        write(Path(folder) / relax_supply.DATA_FILES[side], columns)


def run_supply(folder, capsys):
    code = relax_supply.main({"SIGNOFF_DIR": str(folder)})
    captured = capsys.readouterr()
    printed = dict(line.split(" = ") for line in captured.out.splitlines() if " = " in line)
    return code, printed, captured.err.strip()


@pytest.mark.parametrize("low_mhz, high_mhz", [(8.0, 8.2), (8.2, 8.0)])
def test_sensitivity_from_eight_and_eight_point_two_megahertz_in_both_orders(tmp_path, capsys, low_mhz, high_mhz):
    write_supply_tables(tmp_path, {"low": low_mhz, "nominal": 8.1, "high": high_mhz})
    code, printed, error = run_supply(tmp_path, capsys)
    assert code == 0, error

    # abs(8.2 - 8.0) / 8.1 / 0.1 V, whichever side is faster
    hand = 100 * 0.2 / 8.1 / 0.1
    value = float(printed["sensitivity_pct_per_v"])
    report(f"{low_mhz} MHz below and {high_mhz} MHz above: {value} %/V, by hand {hand:.6g} %/V")
    assert value == pytest.approx(hand, rel=1e-4)
    assert float(printed["freq_low_mhz"]) == pytest.approx(low_mhz, rel=1e-5)
    assert float(printed["freq_high_mhz"]) == pytest.approx(high_mhz, rel=1e-5)


@pytest.mark.parametrize("shift_v, passes", [(0.9e-3, True), (1.1e-3, False), (-1.1e-3, False)])
def test_supply_steps_of_fifty_millivolts(tmp_path, capsys, shift_v, passes):
    supplies = dict(SUPPLIES_V)
    supplies["high"] += shift_v
    write_supply_tables(tmp_path, {"low": 8.0, "nominal": 8.1, "high": 8.2}, supplies_v=supplies)
    code, printed, error = run_supply(tmp_path, capsys)
    report(f"high supply {shift_v * 1e3:+g} mV off: exit {code} {error}")
    assert (code == 0) == passes
    if not passes:
        assert "differ by" in error
        assert not printed


@pytest.mark.parametrize("side", ["low", "nominal", "high"])
def test_missing_or_garbled_supply_table_fails(tmp_path, capsys, side):
    write_supply_tables(tmp_path, {"low": 8.0, "nominal": 8.1, "high": 8.2})
    path = tmp_path / relax_supply.DATA_FILES[side]
    path.write_text(path.read_text().replace("e-06", "e-o6", 1))
    code, printed, error = run_supply(tmp_path, capsys)
    assert code != 0 and not printed and "garbled number" in error
    path.unlink()
    code, printed, error = run_supply(tmp_path, capsys)
    assert code != 0 and not printed and f"{relax_supply.DATA_FILES[side]} is missing" in error


# Decks against the scripts

def test_decks_write_the_tables_that_the_scripts_read():
    vectors = " ".join(clock.COLUMNS[1:])
    deck = (ROOT / "benches" / "relax.sp").read_text()
    supply_deck = (ROOT / "benches" / "relax_supply.sp").read_text()
    assert re.findall(r"^wrdata (\S+) (.*)$", deck, re.M) == [(relax.DATA_FILE, vectors)]
    written = re.findall(r"^wrdata (\S+) (.*)$", supply_deck, re.M)
    assert written == [(relax_supply.DATA_FILES[side], vectors) for side in relax_supply.SIDES]
    assert re.findall(r"^alterparam offset=(\S+)", supply_deck, re.M) == ["-0.05", "0", "0.05"]
    assert "Xrelax vdd vss iref en clk relax_osc" in deck and "Xrelax vdd vss iref en clk relax_osc" in supply_deck
