# Loop bench tests

import importlib.util
import math
from pathlib import Path

import pytest

from elkar.dem import loop

ROOT = Path(__file__).resolve().parents[1]
specification = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)


def levels_of(values):
    return {f"level{code}_ua": value for code, value in enumerate(values)}


def test_element_currents_against_hand_values():
    # the steps between the nine OUTP levels, in A
    levels = levels_of([0.0, 2.0, 4.1, 6.0, 8.0, 10.0, 12.0, 13.9, 16.0])
    currents = bench.element_currents(levels)
    print(f"loop bench test: currents {currents}")
    assert currents == pytest.approx([2.0e-6, 2.1e-6, 1.9e-6, 2.0e-6, 2.0e-6, 2.0e-6, 1.9e-6, 2.1e-6])


def test_currents_survive_the_file(tmp_path):
    currents = [2.0e-6 + k * 1.234567e-10 for k in range(8)]
    path = tmp_path / bench.CURRENTS_FILE
    bench.write_currents(path, currents)
    assert loop.read_currents(path) == pytest.approx(currents, rel=1e-9)


def test_non_finite_current_fails(tmp_path):
    levels = levels_of([0.0, 2.0, math.nan, 6.0, 8.0, 10.0, 12.0, 14.0, 16.0])
    path = tmp_path / bench.CURRENTS_FILE
    bench.write_currents(path, bench.element_currents(levels))
    with pytest.raises(loop.LoopError):
        loop.read_currents(path)


def test_a_missing_level_fails():
    with pytest.raises(bench.ModelError, match="level8_ua"):
        bench.element_currents(levels_of([0.0, 2.0, 4.0, 6.0, 8.0, 10.0, 12.0, 14.0]))


def test_command_needs_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    assert "not set" in capsys.readouterr().err
