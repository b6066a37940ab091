# DWA selector comparison tests

import shutil
import subprocess
from pathlib import Path

import pytest

from elkar.dem import compare
from elkar.dem.sequences import PAPER_COUNTS

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"


def report(text):
    print(f"test_rtl: {text}", flush=True)


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    work = tmp_path_factory.mktemp("rtl")
    counts = work / "counts.txt"
    counts.write_text("".join(f"{count}\n" for count in PAPER_COUNTS))

    # compile and run the testbench on Table 3's inputs
    program = work / "dwa_selector_tb.vvp"
    subprocess.run(["iverilog", "-g2005", "-Wall", "-o", str(program), str(RTL / "dwa_selector.v"),
                    str(RTL / "dwa_selector_tb.v")], check=True)
    selections = work / "selections.txt"
    subprocess.run(["vvp", "-n", str(program), f"+counts={counts}", f"+selections={selections}"], check=True)
    return counts, selections.read_text().splitlines()


def run(tmp_path, counts, lines, capsys, *options):
    selections = tmp_path / "selections.txt"
    selections.write_text("".join(f"{line}\n" for line in lines))
    code = compare.main([str(counts), str(selections), *options])
    captured = capsys.readouterr()
    return code, captured.err


def test_simulated_paper_sequence_agrees(simulated, tmp_path, capsys):
    counts, lines = simulated
    report(f"the simulated selector on Table 3's inputs: {' '.join(lines)}")
    code, error = run(tmp_path, counts, lines, capsys)
    assert (code, error) == (0, "")


def test_one_cycle_late_fails(simulated, tmp_path, capsys):
    counts, lines = simulated
    code, error = run(tmp_path, counts, ["00000000", *lines[:-1]], capsys)
    report(f"one cycle late: {error.strip()}")
    assert code == 1
    assert ("cycle 1: count 1: the RTL selects no element (00000000) "
            "where the DWA reference selects element 1 (00000001)") in error


def test_one_cycle_early_fails(simulated, tmp_path, capsys):
    counts, lines = simulated
    code, error = run(tmp_path, counts, [*lines[1:], "00011000"], capsys)
    report(f"one cycle early: {error.strip()}")
    assert code == 1
    assert ("cycle 1: count 1: the RTL selects elements 2 3 4 (00001110) "
            "where the DWA reference selects element 1 (00000001)") in error


def test_late_after_agreeing_cycles_names_the_first_mismatch(simulated, tmp_path, capsys):
    counts, lines = simulated
    code, error = run(tmp_path, counts, [*lines[:4], *lines[3:7]], capsys)
    report(f"late from cycle 5: {error.strip()}")
    assert code == 1
    assert "cycle 5: count 3: the RTL selects elements 1 2 3 7 8 (11000111)" in error


def test_missing_line_fails(simulated, tmp_path, capsys):
    counts, lines = simulated
    code, error = run(tmp_path, counts, lines[:-1], capsys)
    report(f"missing last line: {error.strip()}")
    assert code == 1
    assert "cycle 8: the RTL output is missing, it ends after 7 lines of 8" in error


def test_extra_line_fails(simulated, tmp_path, capsys):
    counts, lines = simulated
    code, error = run(tmp_path, counts, [*lines, "00000000"], capsys)
    report(f"extra line: {error.strip()}")
    assert code == 1
    assert "cycle 9: the RTL output has an extra line '00000000' after the 8 counts" in error


def test_missing_file_fails(simulated, tmp_path, capsys):
    counts, _ = simulated
    code = compare.main([str(counts), str(tmp_path / "absent.txt")])
    error = capsys.readouterr().err
    report(f"no output file: {error.strip()}")
    assert code == 1
    assert "absent.txt: the file does not exist" in error


@pytest.mark.parametrize("value", ("x", "z", "X", "Z"))
def test_unknown_bit_fails(simulated, tmp_path, capsys, value):
    counts, lines = simulated
    broken = list(lines)
    broken[2] = broken[2][:3] + value + broken[2][4:]
    code, error = run(tmp_path, counts, broken, capsys)
    report(f"{value} in cycle 3: {error.strip()}")
    assert code == 1
    assert f"cycle 3: the RTL line {broken[2]!r} holds x or z" in error


def test_short_line_fails(simulated, tmp_path, capsys):
    counts, lines = simulated
    code, error = run(tmp_path, counts, [*lines[:5], "0100000", *lines[6:]], capsys)
    report(f"seven bits in cycle 6: {error.strip()}")
    assert code == 1
    assert "cycle 6: the RTL line '0100000' is not 8 bits" in error


def test_count_above_8_needs_clamp(tmp_path, capsys):
    counts = tmp_path / "counts.txt"
    counts.write_text("3\n12\n2\n")
    lines = ["00000111", "11111111", "00011000"]
    code, error = run(tmp_path, counts, lines, capsys)
    report(f"count 12 without --clamp: {error.strip()}")
    assert code == 1
    assert "cycle 2: count 12 is outside 0 to 8" in error
    assert run(tmp_path, counts, lines, capsys, "--clamp") == (0, "")


def test_empty_count_file_fails(tmp_path, capsys):
    counts = tmp_path / "counts.txt"
    counts.write_text("")
    code, error = run(tmp_path, counts, [], capsys)
    report(f"empty count file: {error.strip()}")
    assert code == 1
    assert "holds no counts" in error
