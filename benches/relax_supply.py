# Relaxation oscillator supply sensitivity

import os
import sys
from pathlib import Path

# the post scripts run on their own, so take the shared readers from beside them
sys.path.insert(0, str(Path(__file__).resolve().parent))
from clock import enable_edges, measure, read_waves, supply_volts
from tables import InputError

SIDES = ("low", "nominal", "high")
DATA_FILES = {side: f"relax_supply_{side}.txt" for side in SIDES}
STEP_V = 0.1
STEP_TOLERANCE_V = 1e-3


def report(text):
    print(f"relax_supply: {text}", flush=True)


def side_frequency(side, columns):
    try:
        vdd = supply_volts(columns)
        (rise,) = enable_edges(columns, vdd, expected=1)
        clock = measure(columns, vdd, rise)
    except InputError as error:
        raise InputError(f"{side} supply run: {error}") from None
    report(f"{side} supply {vdd:.4f} V: {clock.freq_mhz:.6f} MHz from {clock.first_s * 1e9:.3f} "
           f"to {clock.last_s * 1e9:.3f} ns")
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


def figures(folder):
    supplies = {}
    frequencies = {}
    for side in SIDES:
        path = Path(folder) / DATA_FILES[side]
        report(f"reading {path}")
        supplies[side], frequencies[side] = side_frequency(side, read_waves(path, f"the {side} supply run"))
    return {
        "freq_low_mhz": frequencies["low"],
        "freq_nominal_mhz": frequencies["nominal"],
        "freq_high_mhz": frequencies["high"],
        "sensitivity_pct_per_v": sensitivity(supplies, frequencies),
    }


def main(environment=None):
    environment = os.environ if environment is None else environment
    try:
        folder = environment.get("SIGNOFF_DIR")
        if not folder:
            raise InputError("SIGNOFF_DIR is not set")
        result = figures(folder)
    except InputError as error:
        print(f"relax_supply: error: {error}", file=sys.stderr, flush=True)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
