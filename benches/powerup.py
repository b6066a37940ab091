# Oscillator power-up figures with EN low

import sys
from pathlib import Path

# the post scripts run on their own, so take the shared readers from beside them
sys.path.insert(0, str(Path(__file__).resolve().parent))
from clock import HALF_FRACTION, LOW_FRACTION, crossings, post_main
from tables import InputError, check_rising, read_columns

COLUMNS = ("time", "v(clk)", "v(vdd)")
RAMP_END_S = 100e-9


def figures(columns, name):
    """Highest CLK over the final supply, its rising crossings of half that supply, and when it last left 10 %."""
    times, clock, supply = columns["time"], columns["v(clk)"], columns["v(vdd)"]
    if times[-1] <= RAMP_END_S:
        raise InputError(f"the run ends at {times[-1] * 1e9:.3f} ns, before the supply ramp ends")
    vdd = supply[-1]
    if not vdd > 0:
        raise InputError(f"the supply ends at {vdd} V, not a positive level")

    # count the crossings of half the final supply and find the last moment above 10 % of it
    rising = [moment for moment, up in crossings(times, clock, HALF_FRACTION * vdd) if up]
    above = [moment for moment, level in zip(times, clock) if level >= LOW_FRACTION * vdd]
    if clock[-1] >= LOW_FRACTION * vdd:
        raise InputError(f"CLK ends at {clock[-1] / vdd * 100:.2f} % of VDD, not below {LOW_FRACTION * 100:g} %")
    settled = max(above) if above else times[0]
    peak = max(clock)
    print(f"{name}: final supply {vdd:.4f} V, CLK peaks at {peak:.4f} V, {len(rising)} rising crossings of VDD / 2, "
          f"last above 10 % of VDD at {settled * 1e9:.3f} ns", flush=True)
    return {"peak_pct": 100 * peak / vdd, "toggles": len(rising), "low_from_ns": settled * 1e9}


def read(folder, name):
    path = Path(folder) / f"{name}.txt"
    print(f"{name}: reading {path}", flush=True)
    columns = read_columns(path, COLUMNS, "the power-up waveforms")
    check_rising(path, columns["time"])
    return columns


def main(name, environment=None):
    return post_main(name, lambda folder: figures(read(folder, name), name), environment)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: powerup.py BENCH")
    sys.exit(main(sys.argv[1]))
