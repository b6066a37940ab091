# Supply bench figures

import math
import os
import sys
from pathlib import Path

# the post scripts run on their own, so take the shared reader from beside them
sys.path.insert(0, str(Path(__file__).resolve().parent))
from tables import InputError, check_rising, read_columns, time_average

DATA_FILE = "supply_waves.txt"
COLUMNS = ("time", "vss_amps", "v(period)", "v(settle)")
CLOCK_HZ = 8.192e6
PERIOD_TOLERANCE = 1e-6
WHOLE_TOLERANCE = 1e-6


def report(text):
    print(f"supply: {text}", flush=True)


def read_waves(path):
    columns = read_columns(path, COLUMNS, "the supply current")
    check_rising(path, columns["time"])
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
    return time_average(times, values, max(start, times[0]), min(stop, times[-1]))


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
