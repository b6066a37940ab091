# Oscillator clock arithmetic

import bisect
import os
import sys
from dataclasses import dataclass
from pathlib import Path

# loaded by path from the post scripts and the tests, so take the shared reader from beside it
sys.path.insert(0, str(Path(__file__).resolve().parent))
from tables import InputError, check_rising, read_columns, time_average

COLUMNS = ("time", "v(clk)", "v(en)", "v(vdd)", "supply_amps")
LOW_FRACTION = 0.10
HALF_FRACTION = 0.50
HIGH_FRACTION = 0.90
SKIPPED_PERIODS = 3
MEASURED_PERIODS = 10
SPREAD = 0.05
STOP_PERIODS = 2
SUPPLY_STEADY_V = 1e-3
SIDES = ("low", "nominal", "high")
STEP_V = 0.1
STEP_TOLERANCE_V = 1e-3


@dataclass
class Clock:
    start_s: float
    period_s: float
    high_s: float
    first_s: float
    last_s: float

    @property
    def freq_mhz(self):
        return 1e-6 / self.period_s

    @property
    def duty_pct(self):
        return 100 * self.high_s / self.period_s


def read_waves(path, written_by):
    columns = read_columns(path, COLUMNS, written_by)
    check_rising(path, columns["time"])
    return columns


def supply_volts(columns):
    supply = columns["v(vdd)"]
    vdd = supply[0]
    if not vdd > 0:
        raise InputError(f"the supply v(vdd) starts at {vdd} V, not a positive level")
    worst = max(abs(value - vdd) for value in supply)
    if worst > SUPPLY_STEADY_V:
        raise InputError(f"the supply v(vdd) moves {worst * 1e3:.3f} mV from {vdd:.4f} V, "
                         f"more than {SUPPLY_STEADY_V * 1e3:g} mV")
    return vdd


def crossings(times, values, level):
    """Interpolated times at which a waveform crosses a level, each with True for a rising crossing."""
    found = []
    for index in range(len(times) - 1):
        first = values[index] - level
        second = values[index + 1] - level
        if (first < 0) != (second < 0):
            fraction = first / (first - second)
            found.append((times[index] + fraction * (times[index + 1] - times[index]), second >= 0))
    return found


def level_at(times, values, moment):
    index = min(max(bisect.bisect_right(times, moment) - 1, 0), len(times) - 2)
    fraction = (moment - times[index]) / (times[index + 1] - times[index])
    return values[index] + fraction * (values[index + 1] - values[index])


def span(times, values, start, stop):
    """Lowest and highest level from start to stop, with the levels at both ends interpolated."""
    first = bisect.bisect_right(times, start)
    last = bisect.bisect_left(times, stop)
    levels = values[first:last] + [level_at(times, values, start), level_at(times, values, stop)]
    return min(levels), max(levels)


def enable_edges(columns, vdd, expected):
    edges = crossings(columns["time"], columns["v(en)"], HALF_FRACTION * vdd)
    if len(edges) != expected or not edges[0][1]:
        directions = ", ".join("rising" if rising else "falling" for _, rising in edges) or "none"
        raise InputError(f"EN crosses VDD / 2 {len(edges)} times ({directions}), not {expected} times "
                         f"from a rising crossing on")
    return [moment for moment, _ in edges]


def check_spread(name, values):
    mean = sum(values) / len(values)
    for number, value in enumerate(values, start=1):
        if abs(value - mean) > SPREAD * mean:
            raise InputError(f"measured {name} {number} of {value * 1e9:.3f} ns lies "
                             f"{(value / mean - 1) * 100:+.2f} % from the mean of {mean * 1e9:.3f} ns, "
                             f"past {SPREAD * 100:g} % (a runt pulse or a skipped edge)")


def measure(columns, vdd, enable_rise, enable_fall=None):
    """The start and the mean period and high time of the ten periods after the first three while EN is high."""
    times = columns["time"]
    clock = columns["v(clk)"]
    stop = times[-1] if enable_fall is None else enable_fall

    # find the clock edges while EN is high
    edges = [edge for edge in crossings(times, clock, HALF_FRACTION * vdd) if enable_rise < edge[0] < stop]
    rising = [index for index, (_, up) in enumerate(edges) if up]
    if not rising:
        raise InputError(f"CLK does not toggle after EN rises at {enable_rise * 1e9:.3f} ns")
    needed = SKIPPED_PERIODS + MEASURED_PERIODS
    if len(rising) - 1 < needed:
        raise InputError(f"CLK completes {len(rising) - 1} periods while EN is high, fewer than the {needed} "
                         f"needed ({SKIPPED_PERIODS} skipped and {MEASURED_PERIODS} measured)")

    # take the ten periods after the first three and the fall inside each
    chosen = rising[SKIPPED_PERIODS:needed + 1]
    starts = [edges[index][0] for index in chosen]
    falls = [edges[index + 1][0] for index in chosen[:-1]]
    periods = [later - earlier for earlier, later in zip(starts, starts[1:])]
    highs = [fall - start for start, fall in zip(starts, falls)]

    # check the swing of each measured period
    for number, (start, end) in enumerate(zip(starts, starts[1:]), start=1):
        low, high = span(times, clock, start, end)
        if not (low < LOW_FRACTION * vdd and high > HIGH_FRACTION * vdd):
            raise InputError(f"measured period {number} ({start * 1e9:.3f} to {end * 1e9:.3f} ns) swings from "
                             f"{low / vdd * 100:.2f} % to {high / vdd * 100:.2f} % of VDD, not below "
                             f"{LOW_FRACTION * 100:g} % and above {HIGH_FRACTION * 100:g} %")

    check_spread("period", periods)
    check_spread("high time", highs)
    return Clock(start_s=edges[rising[0]][0] - enable_rise, period_s=sum(periods) / len(periods),
                 high_s=sum(highs) / len(highs), first_s=starts[0], last_s=starts[-1])


def stop_check(columns, vdd, enable_fall, period):
    """When CLK first stands below 10 % of VDD after EN falls, and the end of the two periods allowed for it."""
    times = columns["time"]
    clock = columns["v(clk)"]
    deadline = enable_fall + STOP_PERIODS * period
    if times[-1] <= deadline:
        raise InputError(f"the table ends at {times[-1] * 1e9:.3f} ns, before {STOP_PERIODS} periods have passed "
                         f"after EN falls at {enable_fall * 1e9:.3f} ns")

    # find the first moment below 10 % from the fall of EN on
    low = LOW_FRACTION * vdd
    if level_at(times, clock, enable_fall) < low:
        fallen = enable_fall
    else:
        fallen = next((moment for moment, up in crossings(times, clock, low) if not up and moment > enable_fall),
                      None)
    if fallen is None or fallen > deadline:
        raise InputError(f"CLK does not fall below {LOW_FRACTION * 100:g} % of VDD within {STOP_PERIODS} periods "
                         f"({STOP_PERIODS * period * 1e9:.3f} ns) of EN falling at {enable_fall * 1e9:.3f} ns")
    return fallen, deadline


def idle_toggles(columns, vdd, start, stop, name):
    """Crossings of VDD / 2 while EN is low, refusing a clock that stands high there without toggling."""
    times = columns["time"]
    clock = columns["v(clk)"]
    count = sum(1 for moment, _ in crossings(times, clock, HALF_FRACTION * vdd) if start <= moment <= stop)
    if count == 0:
        _, high = span(times, clock, start, stop)
        if high > LOW_FRACTION * vdd:
            raise InputError(f"CLK stands at up to {high / vdd * 100:.2f} % of VDD {name} "
                             f"({start * 1e9:.3f} to {stop * 1e9:.3f} ns) without crossing VDD / 2, "
                             f"above {LOW_FRACTION * 100:g} %")
    return count


def hold_low(columns, vdd, start, stop, name):
    """Refuse a clock that reaches 10 % of VDD anywhere from start to stop, toggling or not."""
    _, high = span(columns["time"], columns["v(clk)"], start, stop)
    if high >= LOW_FRACTION * vdd:
        raise InputError(f"CLK reaches {high / vdd * 100:.2f} % of VDD {name} ({start * 1e9:.3f} to "
                         f"{stop * 1e9:.3f} ns), not below {LOW_FRACTION * 100:g} % throughout")
    return high


def supply_current(columns, clock):
    return time_average(columns["time"], columns["supply_amps"], clock.first_s, clock.last_s)


# Figures of the clock bench

def clock_figures(columns, name, hold_before_start=False):
    """Frequency, duty, start, idle toggles and supply current of one run, with its checks."""
    def report(text):
        print(f"{name}: {text}", flush=True)

    times = columns["time"]
    vdd = supply_volts(columns)
    rise, fall = enable_edges(columns, vdd, expected=2)
    report(f"VDD {vdd:.4f} V, EN rises at {rise * 1e9:.3f} ns and falls at {fall * 1e9:.3f} ns")

    # refuse a clock standing high before EN, which a latch left in its power-up state would pass for a start
    if hold_before_start:
        highest = hold_low(columns, vdd, times[0], rise, "before the start")
        report(f"CLK stays below {highest / vdd * 100:.2f} % of VDD until EN rises")

    # measure the running clock
    clock = measure(columns, vdd, rise, fall)
    report(f"first rising CLK {clock.start_s * 1e9:.3f} ns after EN, 10 periods measured from "
           f"{clock.first_s * 1e9:.3f} to {clock.last_s * 1e9:.3f} ns")

    # check the stop and both idle intervals
    fallen, deadline = stop_check(columns, vdd, fall, clock.period_s)
    before = idle_toggles(columns, vdd, times[0], rise, "before the start")
    after = idle_toggles(columns, vdd, deadline, times[-1], "after the stop")
    report(f"CLK below 10 % of VDD {(fallen - fall) * 1e9:.3f} ns after EN falls, {before} crossings before "
           f"the start and {after} from {deadline * 1e9:.3f} ns on")

    return {
        "freq_mhz": clock.freq_mhz,
        "duty_pct": clock.duty_pct,
        "start_ns": clock.start_s * 1e9,
        "idle_toggles": before + after,
        "supply_ua": supply_current(columns, clock) * 1e6,
    }


# Figures of the supply bench

def supply_files(bench):
    return {side: f"{bench}_{side}.txt" for side in SIDES}


def side_frequency(side, columns, name):
    try:
        vdd = supply_volts(columns)
        (rise,) = enable_edges(columns, vdd, expected=1)
        clock = measure(columns, vdd, rise)
    except InputError as error:
        raise InputError(f"{side} supply run: {error}") from None
    print(f"{name}: {side} supply {vdd:.4f} V: {clock.freq_mhz:.6f} MHz from {clock.first_s * 1e9:.3f} "
          f"to {clock.last_s * 1e9:.3f} ns", flush=True)
    return vdd, clock.freq_mhz


def sensitivity(supplies, frequencies):
    """abs(f(VDD + 50 mV) - f(VDD - 50 mV)) / f(VDD) / 0.1 V in %/V, after checking the supplies' steps."""
    # check the step between the outer supplies and the nominal one between them
    step = supplies["high"] - supplies["low"]
    if abs(step - STEP_V) > STEP_TOLERANCE_V:
        raise InputError(f"the high and low supplies differ by {step * 1e3:.3f} mV, not {STEP_V * 1e3:g} mV "
                         f"within {STEP_TOLERANCE_V * 1e3:g} mV")
    offset = supplies["nominal"] - (supplies["high"] + supplies["low"]) / 2
    if abs(offset) > STEP_TOLERANCE_V:
        raise InputError(f"the nominal supply {supplies['nominal']:.4f} V lies {offset * 1e3:+.3f} mV from the middle "
                         f"of the others, past {STEP_TOLERANCE_V * 1e3:g} mV")

    change = abs(frequencies["high"] - frequencies["low"])
    return 100 * change / frequencies["nominal"] / STEP_V


def supply_figures(folder, bench):
    supplies = {}
    frequencies = {}
    for side, name in supply_files(bench).items():
        path = Path(folder) / name
        print(f"{bench}: reading {path}", flush=True)
        supplies[side], frequencies[side] = side_frequency(side, read_waves(path, f"the {side} supply run"), bench)
    return {
        "freq_low_mhz": frequencies["low"],
        "freq_nominal_mhz": frequencies["nominal"],
        "freq_high_mhz": frequencies["high"],
        "sensitivity_pct_per_v": sensitivity(supplies, frequencies),
    }


# Post script entry

def post_main(name, compute, environment=None):
    """Print the figures that compute gives for the run folder as name = value, or the error, and exit 0 or 1."""
    environment = os.environ if environment is None else environment
    try:
        folder = environment.get("SIGNOFF_DIR")
        if not folder:
            raise InputError("SIGNOFF_DIR is not set")
        result = compute(Path(folder))
    except InputError as error:
        print(f"{name}: error: {error}", file=sys.stderr, flush=True)
        return 1

    for key, value in result.items():
        print(f"{key} = {value}" if key == "idle_toggles" else f"{key} = {value:.6g}")
    return 0
