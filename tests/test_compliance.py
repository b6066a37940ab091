# Compliance bench arithmetic tests

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

specification = importlib.util.spec_from_file_location("compliance_bench", ROOT / "benches" / "compliance.py")
compliance = importlib.util.module_from_spec(specification)
specification.loader.exec_module(compliance)

VOLTS = [0.4, 0.5, 0.6, 0.7, 0.8]
FULL_SCALE_A = 16e-6


def report(text):
    print(f"test_compliance: {text}", flush=True)


def write_sweep(folder, output, volts, amps):
    lines = [f" v-sweep {output}_amps"] + [f" {voltage:.10e} {current!r}" for voltage, current in zip(volts, amps)]
    (folder / compliance.data_file(output)).write_text("\n".join(lines) + "\n")


def flat_sweep():
    return list(VOLTS), [FULL_SCALE_A] * len(VOLTS)


def sweep_with_change(change_pct):
    """A sweep whose spread is change_pct of the current at 0.6 V."""
    spread = change_pct / 100 * FULL_SCALE_A
    return list(VOLTS), [FULL_SCALE_A - spread / 2, FULL_SCALE_A - spread / 4, FULL_SCALE_A,
                         FULL_SCALE_A + spread / 4, FULL_SCALE_A + spread / 2]


# Hand calculation

def test_five_point_sweep_against_hand_value():
    amps = [15.980e-6, 15.991e-6, 15.996e-6, 15.999e-6, 16.002e-6]
    change, current = compliance.change_pct(VOLTS, amps)
    hand = 100 * (16.002 - 15.980) / 15.996
    report(f"five points: {change:.6f} %, by hand {hand:.6f} %")
    assert change == pytest.approx(hand, rel=1e-9)
    assert current == 15.996e-6


def test_extreme_inside_the_sweep():
    amps = [16.000e-6, 16.010e-6, 16.005e-6, 15.990e-6, 16.001e-6]
    change, _ = compliance.change_pct(VOLTS, amps)
    hand = 100 * (16.010 - 15.990) / 16.005
    report(f"extremes at 0.5 V and 0.7 V: {change:.6f} %, by hand {hand:.6f} %")
    assert change == pytest.approx(hand, rel=1e-9)


def test_tiny_currents_give_a_figure():
    # a cut cascode gate leaves pA currents, which must still give a figure and fail the row by it
    amps = [1.0e-12, 1.2e-12, 1.5e-12, 1.9e-12, 2.4e-12]
    change, _ = compliance.change_pct(VOLTS, amps)
    report(f"pA sweep: {change:.3f} %")
    assert change == pytest.approx(100 * 1.4 / 1.5, rel=1e-9)


# Limit

@pytest.mark.parametrize("change_pct, above", [(1.001, True), (0.999, False)])
def test_change_at_the_limit(change_pct, above):
    result = compliance.figures({"outp": sweep_with_change(change_pct), "outn": flat_sweep()})
    report(f"{change_pct} % on OUTP: unit_change_pct {result['unit_change_pct']:.6f}")
    assert result["unit_change_pct"] == pytest.approx(change_pct, rel=1e-9)
    assert (result["unit_change_pct"] > 1.0) == above


# Rising sweep

def test_sweep_with_a_repeated_voltage_is_refused():
    volts = [0.4, 0.5, 0.5, 0.6, 0.7, 0.8]
    with pytest.raises(compliance.InputError, match="do not rise"):
        compliance.change_pct(volts, [FULL_SCALE_A] * len(volts))
    report("repeated 0.5 V refused")


def test_sweep_rising_by_a_nanovolt_is_accepted():
    volts = [0.4, 0.5, 0.5 + 1e-9, 0.6, 0.7, 0.8]
    amps = [16.00e-6, 16.00e-6, 16.08e-6, 16.00e-6, 16.00e-6, 16.00e-6]
    change, _ = compliance.change_pct(volts, amps)

    # 100 * (16.08 - 16.00) / 16.00 = 0.5 %
    hand = 100 * 0.08 / 16.00
    report(f"0.5 V and 1 nV above: {change:.6f} %, by hand {hand:.6f} %")
    assert change == pytest.approx(hand, rel=1e-9)


# Worse output in both orders

@pytest.mark.parametrize("worse", ["outp", "outn"])
def test_worse_output_is_reported(worse):
    better = "outn" if worse == "outp" else "outp"
    result = compliance.figures({worse: sweep_with_change(0.4), better: sweep_with_change(0.1)})
    report(f"worse {worse}: unit_change_pct {result['unit_change_pct']:.6f}, {better} {result[f'{better}_change_pct']:.6f}")
    assert result["unit_change_pct"] == pytest.approx(0.4, rel=1e-9)
    assert result[f"{worse}_change_pct"] == pytest.approx(0.4, rel=1e-9)
    assert result[f"{better}_change_pct"] == pytest.approx(0.1, rel=1e-9)
    assert result["worst_output"] == worse


# Post script input

def test_main_prints_figures(tmp_path, capsys):
    write_sweep(tmp_path, "outp", *sweep_with_change(0.3))
    write_sweep(tmp_path, "outn", *sweep_with_change(0.2))
    assert compliance.main({"SIGNOFF_DIR": str(tmp_path)}) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    report(f"main printed {printed}")
    assert float(printed["unit_change_pct"]) == pytest.approx(0.3, rel=1e-6)
    assert float(printed["outn_change_pct"]) == pytest.approx(0.2, rel=1e-6)


def rewrite(folder, output, edit):
    path = folder / compliance.data_file(output)
    path.write_text(edit(path.read_text()))


@pytest.mark.parametrize("name, spoil, message", [
    ("missing OUTP sweep", lambda folder: (folder / compliance.data_file("outp")).unlink(), "is missing"),
    ("missing OUTN sweep", lambda folder: (folder / compliance.data_file("outn")).unlink(), "is missing"),
    ("garbled current", lambda folder: rewrite(folder, "outn", lambda text: text.replace("e-05", "e-0x5", 1)),
     "garbled number"),
    ("short row", lambda folder: rewrite(folder, "outp", lambda text: text.rstrip().rsplit(" ", 1)[0] + "\n"),
     "columns, not 2"),
    ("wrong header", lambda folder: rewrite(folder, "outp", lambda text: text.replace("outp_amps", "amps")),
     "does not start with the header"),
    ("empty file", lambda folder: rewrite(folder, "outp", lambda text: ""), "does not start with the header"),
    ("no point at 0.6 V", lambda folder: write_sweep(folder, "outp", [0.4, 0.5, 0.65, 0.7, 0.8], [1e-5] * 5),
     "no single point at 0.6 V"),
    ("short range", lambda folder: write_sweep(folder, "outp", [0.4, 0.5, 0.6, 0.7, 0.75], [1e-5] * 5),
     "not 0.4 V to 0.8 V"),
    ("non-finite current", lambda folder: write_sweep(folder, "outp", VOLTS, [1e-5, 1e-5, 1e-5, float("nan"), 1e-5]),
     "non-finite"),
    ("zero at 0.6 V", lambda folder: write_sweep(folder, "outp", VOLTS, [1e-5, 1e-5, 0.0, 1e-5, 1e-5]), "is zero"),
])
def test_main_refuses_bad_input(tmp_path, capsys, name, spoil, message):
    write_sweep(tmp_path, "outp", *sweep_with_change(0.3))
    write_sweep(tmp_path, "outn", *sweep_with_change(0.2))
    spoil(tmp_path)
    code = compliance.main({"SIGNOFF_DIR": str(tmp_path)})
    error = capsys.readouterr().err
    report(f"{name}: exit {code}, {error.strip()}")
    assert code != 0
    assert message in error
