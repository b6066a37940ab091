# Static bench figures

import math
import os
import sys
from pathlib import Path

DATA_FILE = "static_levels.txt"
CODES = 9
ELEMENTS = CODES - 1
COLUMNS = ("code", "level", "outn", "limit")
LIMIT_TOLERANCE = 1e-6


class InputError(Exception):
    pass


def report(text):
    print(f"static: {text}", flush=True)


def read_levels(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing; the deck did not write its levels")

    # check the header
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0]) != COLUMNS:
        raise InputError(f"{path} does not start with the header {' '.join(COLUMNS)}")
    rows = lines[1:]
    if len(rows) != CODES:
        raise InputError(f"{path} holds {len(rows)} levels, not {CODES}")

    # read each row
    levels = []
    complements = []
    limits = []
    for number, row in enumerate(rows):
        if len(row) != len(COLUMNS):
            raise InputError(f"{path} row {number + 1} has {len(row)} columns, not {len(COLUMNS)}")
        try:
            code, level, complement, limit = (float(field) for field in row)
        except ValueError:
            raise InputError(f"{path} row {number + 1} holds a garbled number: {' '.join(row)}") from None
        if code != number:
            raise InputError(f"{path} row {number + 1} is code {row[0]}, not {number}")
        levels.append(level)
        complements.append(complement)
        limits.append(limit)

    # check the limit column
    if not all(math.isfinite(limit) for limit in limits):
        raise InputError(f"{path} holds a non-finite limit")
    if max(limits) - min(limits) > LIMIT_TOLERANCE * abs(limits[0]):
        raise InputError(f"{path} holds differing limits {min(limits)} and {max(limits)}")
    return levels, complements, limits[0]


def figures(levels, complements, limit):
    for name, values in (("OUTP", levels), ("OUTN", complements)):
        if len(values) != CODES:
            raise InputError(f"{len(values)} {name} levels, not {CODES}")
        for code, level in enumerate(values):
            if not math.isfinite(level):
                raise InputError(f"the {name} level at code {code} is not finite: {level}")
    if not (math.isfinite(limit) and limit > 0):
        raise InputError(f"the INL limit {limit} is not a positive number")

    # find the mean unit and element currents
    unit = (levels[-1] - levels[0]) / ELEMENTS
    if not unit > 0:
        raise InputError(f"the full scale {levels[-1] - levels[0]} A is not positive")
    elements = [levels[k] - levels[k - 1] for k in range(1, CODES)]
    scale = math.sqrt(ELEMENTS / (ELEMENTS - 1))
    deviations = [(current - unit) / unit * scale for current in elements]

    # fit the endpoints over codes 0 to 8
    max_inl = max(abs(levels[k] - levels[0] - k * unit) / unit for k in range(CODES))

    result = {"unit_ua": unit * 1e6, "unit_dev": deviations[0]}
    for k in range(ELEMENTS):
        result[f"element{k + 1}_ua"] = elements[k] * 1e6
        result[f"element{k + 1}_dev"] = deviations[k]
    for k in range(CODES):
        result[f"level{k}_ua"] = levels[k] * 1e6
    result["max_inl_lsb"] = max_inl
    result["inl_pass"] = 1 if max_inl <= limit else 0

    # the sum of both outputs against its mean, as a share of the OUTP full scale
    for k in range(CODES):
        result[f"outn_level{k}_ua"] = complements[k] * 1e6
    sums = [levels[k] + complements[k] for k in range(CODES)]
    mean_sum = sum(sums) / CODES
    result["complement_error_pct"] = 100 * max(abs(total - mean_sum) for total in sums) / (levels[-1] - levels[0])
    return result


def expected_limit(environment):
    text = environment.get("SIGNOFF_INL_LIMIT_LSB")
    if text is None:
        return None
    try:
        return float(text)
    except ValueError:
        raise InputError(f"SIGNOFF_INL_LIMIT_LSB is not a number: {text}") from None


def main(environment=None):
    environment = os.environ if environment is None else environment
    try:
        folder = environment.get("SIGNOFF_DIR")
        if not folder:
            raise InputError("SIGNOFF_DIR is not set")
        path = Path(folder) / DATA_FILE
        report(f"reading {path}")
        levels, complements, limit = read_levels(path)

        # check the limit against the corner's
        wanted = expected_limit(environment)
        if wanted is not None and abs(limit - wanted) > LIMIT_TOLERANCE * abs(wanted):
            raise InputError(f"the deck's limit {limit} disagrees with SIGNOFF_INL_LIMIT_LSB {wanted}")

        result = figures(levels, complements, limit)
    except InputError as error:
        print(f"static: error: {error}", file=sys.stderr, flush=True)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.9g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
