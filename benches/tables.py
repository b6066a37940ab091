# Bench data tables

import math
from pathlib import Path


class InputError(Exception):
    pass


def read_columns(path, columns, written_by):
    """Columns of a table written by an ngspice deck, refusing anything short, garbled or non-finite."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing; the deck did not write {written_by}")

    # check the header
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0]) != tuple(columns):
        raise InputError(f"{path} does not start with the header {' '.join(columns)}")

    # read each row into columns
    table = {name: [] for name in columns}
    for number, row in enumerate(lines[1:], start=1):
        if len(row) != len(columns):
            raise InputError(f"{path} row {number} has {len(row)} columns, not {len(columns)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise InputError(f"{path} row {number} holds a garbled number: {' '.join(row)}") from None
        if not all(math.isfinite(value) for value in values):
            raise InputError(f"{path} row {number} holds a non-finite value")
        for name, value in zip(columns, values):
            table[name].append(value)
    return table


def check_rising(path, times):
    if len(times) < 2:
        raise InputError(f"{path} holds fewer than two time points")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise InputError(f"{path} holds a time column that does not rise")


def time_average(times, values, start, stop):
    """Mean of a sampled waveform from start to stop, by the trapezoid rule on the samples."""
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
