# Supply bench figures

import math
import os
import sys
from pathlib import Path

DATA_FILE = "supply_waves.txt"
COLUMNS = ("time", "vss_amps", "v(period)", "v(settle)")
CLOCK_HZ = 8.192e6
PERIOD_TOLERANCE = 1e-6
WHOLE_TOLERANCE = 1e-6


class InputError(Exception):
    pass


def report(text):
    print(f"supply: {text}", flush=True)


def read_waves(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing; the deck did not write the supply current")

    # check the header
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0]) != COLUMNS:
        raise InputError(f"{path} does not start with the header {' '.join(COLUMNS)}")

    # read each row into columns
    columns = {name: [] for name in COLUMNS}
    for number, row in enumerate(lines[1:], start=1):
        if len(row) != len(COLUMNS):
            raise InputError(f"{path} row {number} has {len(row)} columns, not {len(COLUMNS)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise InputError(f"{path} row {number} holds a garbled number: {' '.join(row)}") from None
        if not all(math.isfinite(value) for value in values):
            raise InputError(f"{path} row {number} holds a non-finite value")
        for name, value in zip(COLUMNS, values):
            columns[name].append(value)
    times = columns["time"]
    if len(times) < 2:
        raise InputError(f"{path} holds fewer than two time points")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise InputError(f"{path} holds a time column that does not rise")
    return columns


def whole_periods(start, stop, period):
    if not (math.isfinite(period) and period > 0):
        raise InputError(f"the clock period {period} s is not a positive number")
    count = (stop - start) / period
    periods = round(count)
    if periods < 1 or abs(count - periods) > WHOLE_TOLERANCE:
        raise InputError(f"the window {start * 1e9:.4f} to {stop * 1e9:.4f} ns holds {count:.6f} clock periods, "
                         f"not a whole number")
    return periods


def average(times, values, start, stop, period):
    """Mean of a sampled current over a window of whole clock periods, by the trapezoid rule."""
    whole_periods(start, stop, period)
    span = times[-1] - times[0]
    slack = WHOLE_TOLERANCE * period
    if start < times[0] - slack or stop > times[-1] + slack:
        raise InputError(f"the window {start * 1e9:.4f} to {stop * 1e9:.4f} ns lies outside the waveform "
                         f"of {span * 1e9:.4f} ns")
    start = max(start, times[0])
    stop = min(stop, times[-1])

    area = 0.0
    for index in range(len(times) - 1):
        left = max(times[index], start)
        right = min(times[index + 1], stop)
        if right <= left:
            continue
        slope = (values[index + 1] - values[index]) / (times[index + 1] - times[index])
        at_left = values[index] + slope * (left - times[index])
        at_right = values[index] + slope * (right - times[index])
        area += (at_left + at_right) / 2 * (right - left)
    return area / (stop - start)


def figures(columns):
    times = columns["time"]

    # check the clock written by the deck
    period = columns["v(period)"][0]
    settle = columns["v(settle)"][0]
    if abs(period * CLOCK_HZ - 1) > PERIOD_TOLERANCE:
        raise InputError(f"the clock period {period * 1e9:.6f} ns is not that of {CLOCK_HZ / 1e6:g} MHz")
    if settle != round(settle) or settle < 0:
        raise InputError(f"the start-up of {settle} periods is not a whole number")

    # average from the end of start-up to the end of the run
    start = times[0] + settle * period
    stop = times[-1]
    periods = whole_periods(start, stop, period)
    mean = average(times, columns["vss_amps"], start, stop, period)
    report(f"averaged {periods} clock periods from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    return {"supply_ua": mean * 1e6, "periods": periods}


def main(environment=None):
    environment = os.environ if environment is None else environment
    try:
        folder = environment.get("SIGNOFF_DIR")
        if not folder:
            raise InputError("SIGNOFF_DIR is not set")
        path = Path(folder) / DATA_FILE
        report(f"reading {path}")
        result = figures(read_waves(path))
    except InputError as error:
        print(f"supply: error: {error}", file=sys.stderr, flush=True)
        return 1

    print(f"supply_ua = {result['supply_ua']:.6g}")
    print(f"supply_periods = {result['periods']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
