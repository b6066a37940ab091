# Settling bench figures

import math
import os
import sys
from pathlib import Path

# the post scripts run on their own, so take the shared reader from beside them
sys.path.insert(0, str(Path(__file__).resolve().parent))
from tables import InputError, check_rising, read_columns, time_average

DATA_FILE = "settle_waves.txt"
INPUTS = tuple(f"v(d{k})" for k in range(8))
COLUMNS = ("time", "v(vdd)") + INPUTS + ("outp_amps", "outn_amps")
OUTPUTS = ("outp", "outn")

UNIT_A = 2e-6
FULL_SCALE_A = 8 * UNIT_A
BAND_A = 0.005 * FULL_SCALE_A
STEP_TOLERANCE = 0.10
LEVEL_WINDOW_S = 10e-9
EDGE_GROUP_S = 1e-9
EDGE_GUARD_S = 1e-9
STEPS = ((0, 8), (8, 0), (3, 5))


def report(text):
    print(f"settle: {text}", flush=True)


def read_waves(path):
    columns = read_columns(path, COLUMNS, "its waveforms")
    check_rising(path, columns["time"])
    return columns


def crossings(times, values, thresholds):
    found = []
    for index in range(len(times) - 1):
        first = values[index] - thresholds[index]
        second = values[index + 1] - thresholds[index + 1]
        if (first < 0) != (second < 0):
            fraction = first / (first - second)
            found.append(times[index] + fraction * (times[index + 1] - times[index]))
    return found


def code_at(columns, index):
    half = columns["v(vdd)"][index] / 2
    return sum(columns[name][index] > half for name in INPUTS)


def code_changes(columns):
    """Input edges as (time, code before, code after), from the inputs' mid-supply crossings."""
    times = columns["time"]
    halves = [supply / 2 for supply in columns["v(vdd)"]]
    edges = sorted(edge for name in INPUTS for edge in crossings(times, columns[name], halves))

    # group the inputs that switch together into one code change
    groups = []
    for edge in edges:
        if groups and edge - groups[-1][-1] <= EDGE_GROUP_S:
            groups[-1].append(edge)
        else:
            groups.append([edge])

    changes = []
    for group in groups:
        start = sum(group) / len(group)
        before = code_at(columns, index_before(times, group[0]))
        after = code_at(columns, index_after(times, group[-1]))
        changes.append((start, before, after))
    return changes


def index_before(times, moment):
    index = 0
    while index + 1 < len(times) and times[index + 1] < moment:
        index += 1
    return index


def index_after(times, moment):
    index = len(times) - 1
    while index > 0 and times[index - 1] > moment:
        index -= 1
    return index


def mean_over(times, values, start, stop):
    if not times[0] <= start < stop <= times[-1]:
        raise InputError(f"the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the waveform")
    return time_average(times, values, start, stop)


def settle_time(times, values, edge, stop, ideal_step):
    """Time from the edge until the current stays within the band of its final value."""
    # keep clear of the input edges, which feed through before their mid-supply crossing
    stop -= EDGE_GUARD_S
    before = mean_over(times, values, edge - EDGE_GUARD_S - LEVEL_WINDOW_S, edge - EDGE_GUARD_S)
    final = mean_over(times, values, stop - LEVEL_WINDOW_S, stop)
    step = final - before
    if abs(step - ideal_step) > STEP_TOLERANCE * abs(ideal_step):
        raise InputError(f"a step of {step * 1e6:.4f} uA against an ideal {ideal_step * 1e6:.4f} uA")

    # the last stretch must hold still, or the current never settled in the window
    inside = [index for index, moment in enumerate(times) if edge <= moment < stop]
    tail = [index for index in inside if times[index] >= stop - LEVEL_WINDOW_S]
    if not tail or any(abs(values[index] - final) > BAND_A for index in tail):
        raise InputError(f"the current never stays within {BAND_A * 1e9:.0f} nA of its final value "
                         f"before {stop * 1e9:.1f} ns")

    # find where the error last leaves the band and interpolate its return
    outside = [index for index in inside if abs(values[index] - final) > BAND_A]
    if not outside:
        return 0.0
    last = outside[-1]
    error = values[last] - final
    after = values[last + 1] - final
    bound = math.copysign(BAND_A, error)
    fraction = (error - bound) / (error - after)
    moment = times[last] + fraction * (times[last + 1] - times[last])
    return max(moment - edge, 0.0)


def figures(columns):
    times = columns["time"]
    changes = code_changes(columns)
    report("code changes " + ", ".join(f"{before} to {after} at {start * 1e9:.2f} ns"
                                       for start, before, after in changes))

    result = {}
    for wanted in STEPS:
        found = [number for number, change in enumerate(changes) if change[1:] == wanted]
        if len(found) != 1:
            raise InputError(f"the inputs hold {len(found)} steps from code {wanted[0]} to {wanted[1]}, not one")
        number = found[0]
        edge = changes[number][0]
        stop = changes[number + 1][0] if number + 1 < len(changes) else times[-1]
        ideal = (wanted[1] - wanted[0]) * UNIT_A

        # judge both outputs, OUTN moving against OUTP
        worst = None
        for output, sign in zip(OUTPUTS, (1, -1)):
            try:
                duration = settle_time(times, columns[f"{output}_amps"], edge, stop, sign * ideal)
            except InputError as error:
                raise InputError(f"{output.upper()}, code {wanted[0]} to {wanted[1]}: {error}") from None
            result[f"{output}_settle_{wanted[0]}_{wanted[1]}_ns"] = duration * 1e9
            worst = duration if worst is None else max(worst, duration)
        result[f"settle_{wanted[0]}_{wanted[1]}_ns"] = worst * 1e9

    result["settle_ns"] = max(result[f"settle_{before}_{after}_ns"] for before, after in STEPS)
    return result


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
        print(f"settle: error: {error}", file=sys.stderr, flush=True)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
