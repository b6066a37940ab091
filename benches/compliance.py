# Compliance bench figures

import math
import os
import sys
from pathlib import Path

# the post scripts run on their own, so take the shared reader from beside them
sys.path.insert(0, str(Path(__file__).resolve().parent))
from tables import InputError, read_columns

OUTPUTS = ("outp", "outn")
SWEEP_START_V = 0.4
SWEEP_STOP_V = 0.8
HOLD_V = 0.6
VOLTAGE_TOLERANCE = 1e-6
MIN_POINTS = 5


def report(text):
    print(f"compliance: {text}", flush=True)


def data_file(output):
    return f"compliance_{output}.txt"


def read_sweep(path, output):
    table = read_columns(path, ("v-sweep", f"{output}_amps"), f"the {output.upper()} sweep")
    return table["v-sweep"], table[f"{output}_amps"]


def change_pct(volts, amps):
    if len(volts) != len(amps):
        raise InputError(f"{len(volts)} voltages against {len(amps)} currents")
    if len(volts) < MIN_POINTS:
        raise InputError(f"the sweep holds {len(volts)} points, fewer than {MIN_POINTS}")
    for voltage, current in zip(volts, amps):
        if not (math.isfinite(voltage) and math.isfinite(current)):
            raise InputError(f"a non-finite point in the sweep: {voltage} V, {current} A")
    if any(later <= earlier for earlier, later in zip(volts, volts[1:])):
        raise InputError("the sweep voltages do not rise")

    # check the range of the sweep
    if abs(volts[0] - SWEEP_START_V) > VOLTAGE_TOLERANCE or abs(volts[-1] - SWEEP_STOP_V) > VOLTAGE_TOLERANCE:
        raise InputError(f"the sweep runs from {volts[0]} V to {volts[-1]} V, not {SWEEP_START_V} V to {SWEEP_STOP_V} V")
    held = [index for index, voltage in enumerate(volts) if abs(voltage - HOLD_V) <= VOLTAGE_TOLERANCE]
    if len(held) != 1:
        raise InputError(f"the sweep holds no single point at {HOLD_V} V")

    # relate the spread to the current at the hold voltage
    reference = abs(amps[held[0]])
    if reference == 0:
        raise InputError(f"the current at {HOLD_V} V is zero")
    return 100 * (max(amps) - min(amps)) / reference, amps[held[0]]


def figures(sweeps):
    result = {}
    for output in OUTPUTS:
        if output not in sweeps:
            raise InputError(f"no sweep of {output.upper()}")
        change, current = change_pct(*sweeps[output])
        result[f"{output}_change_pct"] = change
        result[f"{output}_ua"] = current * 1e6
    worst = max(OUTPUTS, key=lambda output: result[f"{output}_change_pct"])
    result["unit_change_pct"] = result[f"{worst}_change_pct"]
    result["worst_output"] = worst
    return result


def main(environment=None):
    environment = os.environ if environment is None else environment
    try:
        folder = environment.get("SIGNOFF_DIR")
        if not folder:
            raise InputError("SIGNOFF_DIR is not set")
        sweeps = {}
        for output in OUTPUTS:
            path = Path(folder) / data_file(output)
            report(f"reading {path}")
            sweeps[output] = read_sweep(path, output)
        result = figures(sweeps)
    except InputError as error:
        print(f"compliance: error: {error}", file=sys.stderr, flush=True)
        return 1

    report(f"worse output {result.pop('worst_output').upper()}")
    for name, value in result.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
