# Start-up bench figures

import os
import sys
from pathlib import Path

# the post scripts run on their own, so take the shared readers from beside them
sys.path.insert(0, str(Path(__file__).resolve().parent))
from settle import FULL_SCALE_A, crossings, settle_time
from tables import InputError, check_rising, read_columns

DATA_FILE = "startup_waves.txt"
COLUMNS = ("time", "v(mark)", "outp_amps", "outn_amps")
MARK_HALF_V = 0.5


def report(text):
    print(f"startup: {text}", flush=True)


def read_waves(path):
    columns = read_columns(path, COLUMNS, "its waveforms")
    check_rising(path, columns["time"])
    return columns


def figures(columns):
    times = columns["time"]

    # find the one edge of the reference
    edges = crossings(times, columns["v(mark)"], [MARK_HALF_V] * len(times))
    if len(edges) != 1:
        raise InputError(f"the reference marker crosses {MARK_HALF_V} V {len(edges)} times, not once")
    edge = edges[0]
    report(f"reference on at {edge * 1e9:.2f} ns")

    # time the full scale on OUTP from nothing
    duration = settle_time(times, columns["outp_amps"], edge, times[-1], FULL_SCALE_A)
    return {"startup_ns": duration * 1e9}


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
        print(f"startup: error: {error}", file=sys.stderr, flush=True)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
