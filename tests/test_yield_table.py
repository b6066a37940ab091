# Yield table tests

import math
from pathlib import Path

import pytest

from elkar import yield_table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
HEADER = "row,where,value,unit,netlist"
SIGMAS = (0.001, 0.002, 0.003, 0.004, 0.005, 0.006, 0.007, 0.008)


def report(text):
    print(f"test_yield_table: {text}", flush=True)


def corner_rows(corner, sigmas, samples=40):
    rows = [f'element{k}_sigma,"{corner}, sigma of {samples} samples",{sigma},1,schematic'
            for k, sigma in enumerate(sigmas, start=1)]
    rows.append(f'unit_sigma,"{corner}, sigma of {samples} samples",{sigmas[0]},1,schematic')
    rows.append(f'inl_yield,"{corner}, mean of {samples} samples",0.975,1,schematic')
    rows.append(f"unit_current,{corner},1.9999,uA,schematic")
    rows += [f"worst_inl,{corner} sample {n},{0.001 * n},LSB,schematic" for n in range(1, samples + 1)]
    return rows


def write_table(path, rows):
    path.write_text("\n".join([HEADER, *rows]) + "\n")
    return path


def run(path, capsys):
    code = yield_table.main([str(path)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def table_line(output, corner):
    return next(line.split() for line in output.splitlines() if line.split()[:1] == [corner])


# Pooled sigma

def test_unequal_sigmas_pool_in_either_order(tmp_path, capsys):
    hand = math.sqrt((1 + 4 + 9 + 16 + 25 + 36 + 49 + 64) / 8) * 1e-3
    rows = corner_rows("tt", SIGMAS)
    pooled = {}
    for name, order in (("forward", rows), ("reversed", rows[::-1])):
        path = write_table(tmp_path / f"{name}.csv", order)
        (corner,) = yield_table.read_table(path)
        code, output, _ = run(path, capsys)
        pooled[name] = corner.pooled_sigma
        assert corner.pooled_sigma == pytest.approx(hand, rel=1e-12)
        assert code == 0
        assert table_line(output, "tt")[:8] == ["tt", "40", f"{hand:.6f}", "0.001000", "0.9750", "0.040000", "40",
                                                "1.99990"]
    report(f"pooled {pooled['forward']:.9f} forward, {pooled['reversed']:.9f} reversed, hand {hand:.9f}")


def test_two_corners_both_reported(tmp_path, capsys):
    path = write_table(tmp_path / "two.csv", corner_rows("tt", SIGMAS) + corner_rows("ss", SIGMAS[::-1], samples=20))
    code, output, _ = run(path, capsys)
    report(f"two corners: exit {code}\n{output}")
    assert code == 0
    assert table_line(output, "tt")[1] == "40"
    assert table_line(output, "ss")[1] == "20"
    assert table_line(output, "ss")[3] == "0.008000"


def test_real_table():
    corners = {corner.name: corner for corner in yield_table.read_table(CASES / "yield_corners8_values.csv")}
    report("real table: " + ", ".join(f"{name} pooled {corner.pooled_sigma:.6f} worst INL {corner.worst_inl} "
                                       f"at sample {corner.worst_sample}" for name, corner in corners.items()))
    assert list(corners) == ["tt", "ss", "ff"]
    assert corners["tt"].element_samples == {8}
    assert corners["tt"].inl_samples == 8
    assert corners["tt"].worst_inl == 0.00496210625
    assert corners["tt"].worst_sample == 6
    assert corners["ff"].unit_sigma == corners["ff"].element_sigmas["element1_sigma"]


# Refusals

def test_missing_table(tmp_path, capsys):
    code, _, error = run(tmp_path / "values.csv", capsys)
    report(f"missing table: exit {code}, {error.strip()}")
    assert code == 1
    assert "is missing" in error


@pytest.mark.parametrize("name, spoil, message", [
    ("missing element row", lambda rows: [row for row in rows if not row.startswith("element5_sigma,\"ss")],
     "corner ss lacks element5_sigma"),
    ("garbled value", lambda rows: [row.replace(",0.003,", ",0.00x3,") for row in rows], "garbled value '0.00x3'"),
    ("duplicated row", lambda rows: rows + rows[2:3], "appears twice"),
    ("missing yield row", lambda rows: [row for row in rows if not row.startswith("inl_yield,\"tt")],
     "corner tt lacks inl_yield"),
    ("missing worst samples", lambda rows: [row for row in rows if not row.startswith("worst_inl,ss")],
     "corner ss lacks worst_inl"),
])
def test_bad_table_refused(tmp_path, capsys, name, spoil, message):
    path = write_table(tmp_path / "values.csv", spoil(corner_rows("tt", SIGMAS) + corner_rows("ss", SIGMAS)))
    code, _, error = run(path, capsys)
    report(f"{name}: exit {code}, {error.strip()}")
    assert code == 1
    assert message in error
