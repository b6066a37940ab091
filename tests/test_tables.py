# Bench data table tests

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

specification = importlib.util.spec_from_file_location("tables_bench", ROOT / "benches" / "tables.py")
tables = importlib.util.module_from_spec(specification)
specification.loader.exec_module(tables)

COLUMNS = ("time", "amps")


def report(text):
    print(f"test_tables: {text}", flush=True)


def write_table(path, rows):
    lines = [" ".join(COLUMNS)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# Time average of a ramp

@pytest.mark.parametrize("start_ns, stop_ns", [(0.5, 5.25), (1.25, 2.5)])
def test_ramp_average_against_hand_value(start_ns, stop_ns):
    # uneven samples, window edges between them
    times = [moment * 1e-9 for moment in (0.0, 1.0, 3.0, 4.0, 6.0)]
    values = [1e-6 + 0.5e-6 * moment / 1e-9 for moment in times]
    mean = tables.time_average(times, values, start_ns * 1e-9, stop_ns * 1e-9)

    # a ramp averages to its value at the window's middle: 1 uA + 0.5 uA/ns * (start + stop) / 2
    hand = 1e-6 + 0.5e-6 * (start_ns + stop_ns) / 2
    report(f"ramp from {start_ns} to {stop_ns} ns: mean {mean * 1e6:.6f} uA, by hand {hand * 1e6:.6f} uA")
    assert mean == pytest.approx(hand, rel=1e-12)


# Shortest table

def test_table_of_two_rows_is_read(tmp_path):
    path = tmp_path / "two_rows.txt"
    write_table(path, [(0.0, 20e-6), (1e-9, 40e-6)])
    columns = tables.read_columns(path, COLUMNS, "its test table")
    tables.check_rising(path, columns["time"])

    # the one interval is a ramp from 20 to 40 uA, whose mean is (20 + 40) / 2 = 30 uA
    mean = tables.time_average(columns["time"], columns["amps"], 0.0, 1e-9)
    report(f"two rows read, mean {mean * 1e6:.6f} uA")
    assert mean == pytest.approx(30e-6, rel=1e-12)


def test_table_of_one_row_is_refused(tmp_path):
    path = tmp_path / "one_row.txt"
    write_table(path, [(0.0, 20e-6)])
    columns = tables.read_columns(path, COLUMNS, "its test table")
    with pytest.raises(tables.InputError, match="fewer than two time points"):
        tables.check_rising(path, columns["time"])
    report("one row refused")
