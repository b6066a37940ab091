# DAC yield table

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ELEMENTS = 8
ELEMENT_ROWS = tuple(f"element{k}_sigma" for k in range(1, ELEMENTS + 1))
STATISTIC_ROWS = {**{row: "sigma" for row in ELEMENT_ROWS}, "unit_sigma": "sigma", "inl_yield": "mean"}
SAMPLE_ROWS = ("worst_inl",)
NOMINAL_ROWS = ("unit_current",)
COLUMNS = ("row", "where", "value", "unit", "netlist")

WHERE_STATISTIC = re.compile(r"(?P<corner>[^\s,]+), (?P<statistic>\S+) of (?P<samples>\d+) samples")
WHERE_SAMPLE = re.compile(r"(?P<corner>[^\s,]+) sample (?P<sample>\d+)")
WHERE_NOMINAL = re.compile(r"(?P<corner>[^\s,]+)")


class TableError(Exception):
    pass


@dataclass
class Corner:
    name: str
    element_sigmas: dict = field(default_factory=dict)
    element_samples: set = field(default_factory=set)
    unit_sigma: float = None
    inl_yield: float = None
    unit_current: float = None
    worst_inl: float = None
    worst_sample: int = None
    inl_samples: int = 0
    netlists: set = field(default_factory=set)

    @property
    def pooled_sigma(self):
        return math.sqrt(sum(sigma ** 2 for sigma in self.element_sigmas.values()) / ELEMENTS)


def report(text):
    print(f"yield_table: {text}", flush=True)


def parse_value(text, line):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"line {line}: garbled value {text!r}") from None
    if not math.isfinite(value):
        raise TableError(f"line {line}: value {text!r} is not finite")
    return value


def parse_where(row, where, line):
    if row in STATISTIC_ROWS:
        match = WHERE_STATISTIC.fullmatch(where)
        if not match or match["statistic"] != STATISTIC_ROWS[row]:
            raise TableError(f"line {line}: {row} where {where!r} is not 'CORNER, {STATISTIC_ROWS[row]} of N samples'")
        return match["corner"], int(match["samples"])
    if row in SAMPLE_ROWS:
        match = WHERE_SAMPLE.fullmatch(where)
        if not match:
            raise TableError(f"line {line}: {row} where {where!r} is not 'CORNER sample N'")
        return match["corner"], int(match["sample"])
    match = WHERE_NOMINAL.fullmatch(where)
    if not match:
        raise TableError(f"line {line}: {row} where {where!r} is not a bare corner name")
    return match["corner"], None


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing; run signoff sim for the static bench first")

    with path.open(newline="") as handle:
        records = list(csv.reader(handle))
    if not records or tuple(records[0]) != COLUMNS:
        raise TableError(f"{path} does not start with the header {','.join(COLUMNS)}")

    # collect the static rows by corner
    corners = {}
    seen = set()
    for line, record in enumerate(records[1:], start=2):
        if not record:
            continue
        if len(record) != len(COLUMNS):
            raise TableError(f"line {line}: {len(record)} fields, not {len(COLUMNS)}")
        row, where, text, _, netlist = record
        if row not in STATISTIC_ROWS and row not in SAMPLE_ROWS and row not in NOMINAL_ROWS:
            continue
        if (row, where) in seen:
            raise TableError(f"line {line}: {row} at {where!r} appears twice")
        seen.add((row, where))

        value = parse_value(text, line)
        name, number = parse_where(row, where, line)
        corner = corners.setdefault(name, Corner(name))
        corner.netlists.add(netlist)

        if row in ELEMENT_ROWS:
            corner.element_sigmas[row] = value
            corner.element_samples.add(number)
        elif row == "unit_sigma":
            corner.unit_sigma = value
        elif row == "inl_yield":
            corner.inl_yield = value
        elif row == "unit_current":
            corner.unit_current = value
        else:
            corner.inl_samples += 1
            if corner.worst_inl is None or value > corner.worst_inl:
                corner.worst_inl = value
                corner.worst_sample = number

    # check each corner's element rows
    if not corners:
        raise TableError(f"{path} holds no rows of the static bench")
    for corner in corners.values():
        missing = [row for row in ELEMENT_ROWS if row not in corner.element_sigmas]
        if missing:
            raise TableError(f"corner {corner.name} lacks {', '.join(missing)}")
        absent = [name for name, value in (("unit_sigma", corner.unit_sigma), ("inl_yield", corner.inl_yield),
                                           ("worst_inl", corner.worst_inl), ("unit_current", corner.unit_current))
                  if value is None]
        if absent:
            raise TableError(f"corner {corner.name} lacks {', '.join(absent)}")
        if len(corner.element_samples) != 1:
            counts = ", ".join(str(count) for count in sorted(corner.element_samples))
            raise TableError(f"corner {corner.name} mixes sample counts {counts} in its element rows")
    return list(corners.values())


def cell(value, form):
    return "-" if value is None else format(value, form)


def print_table(corners):
    header = ("corner", "samples", "pooled_sigma", "unit_sigma", "inl_yield", "worst_inl_lsb", "worst_sample",
              "unit_current_ua", "netlist")
    lines = [header]
    for corner in corners:
        (samples,) = corner.element_samples
        lines.append((
            corner.name,
            str(samples),
            format(corner.pooled_sigma, ".6f"),
            cell(corner.unit_sigma, ".6f"),
            cell(corner.inl_yield, ".4f"),
            cell(corner.worst_inl, ".6f"),
            cell(corner.worst_sample, "d"),
            cell(corner.unit_current, ".5f"),
            ",".join(sorted(corner.netlists)),
        ))
    widths = [max(len(line[i]) for line in lines) for i in range(len(header))]
    for line in lines:
        print("  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip(), flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elkar.yield_table",
                                     description="Per-corner matching and INL yield from signoff's values.csv")
    parser.add_argument("values", help="spec/values.csv written by signoff sim")
    arguments = parser.parse_args(argv)

    report(f"reading {arguments.values}")
    try:
        corners = read_table(arguments.values)
    except TableError as error:
        print(f"yield_table: error: {error}", file=sys.stderr, flush=True)
        return 1

    report(f"{len(corners)} corner{'s' if len(corners) != 1 else ''}; "
           "pooled_sigma is sqrt(mean of the eight element sigma^2)")
    print_table(corners)
    return 0


if __name__ == "__main__":
    sys.exit(main())
