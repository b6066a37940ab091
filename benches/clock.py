# Ring oscillator clock arithmetic

import bisect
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
