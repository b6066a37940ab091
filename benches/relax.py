# Relaxation oscillator clock figures

import os
import sys
from pathlib import Path

# the post scripts run on their own, so take the shared readers from beside them
sys.path.insert(0, str(Path(__file__).resolve().parent))
from clock import (enable_edges, hold_low, idle_toggles, measure, read_waves, stop_check, supply_current,
                   supply_volts)
from tables import InputError

DATA_FILE = "relax_waves.txt"


def report(text):
    print(f"relax: {text}", flush=True)


def figures(columns):
    times = columns["time"]
    vdd = supply_volts(columns)
    rise, fall = enable_edges(columns, vdd, expected=2)
    report(f"VDD {vdd:.4f} V, EN rises at {rise * 1e9:.3f} ns and falls at {fall * 1e9:.3f} ns")

    # A latch left in its power-up state lets CLK stand high before EN and rise at its edge,
    # which would pass for a start, so CLK must stay below 10 % until EN rises.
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


def main(environment=None):
    environment = os.environ if environment is None else environment
    try:
        folder = environment.get("SIGNOFF_DIR")
        if not folder:
            raise InputError("SIGNOFF_DIR is not set")
        path = Path(folder) / DATA_FILE
        report(f"reading {path}")
        result = figures(read_waves(path, "the clock waveforms"))
    except InputError as error:
        print(f"relax: error: {error}", file=sys.stderr, flush=True)
        return 1

    for name, value in result.items():
        print(f"{name} = {value}" if name == "idle_toggles" else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
