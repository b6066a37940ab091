# Settling bench arithmetic tests

import importlib.util
import math
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "settle.sp"

specification = importlib.util.spec_from_file_location("settle_bench", ROOT / "benches" / "settle.py")
settle = importlib.util.module_from_spec(specification)
specification.loader.exec_module(settle)

VDD = 1.08
UNIT_A = 2e-6
STEP_S = 0.05e-9
STOP_S = 420e-9
EDGE_S = 0.1e-9
# codes of the deck: start of each input edge and the code after it
SCHEDULE = ((20e-9, 8), (120e-9, 0), (220e-9, 3), (320e-9, 5))


def report(text):
    print(f"test_settle: {text}", flush=True)


def code_before(moment):
    code = 0
    for start, after in SCHEDULE:
        if moment >= start:
            code = after
    return code


def input_level(element, moment):
    """Input voltage of one element, with the deck's 100 ps linear edges."""
    level = 0.0
    previous = 0
    for start, after in SCHEDULE:
        target = VDD if element < after else 0.0
        if moment >= start + EDGE_S:
            level = target
        elif moment >= start:
            origin = VDD if element < previous else 0.0
            level = origin + (target - origin) * (moment - start) / EDGE_S
            break
        else:
            break
        previous = after
    return level


def output_current(moment, taus, scale):
    """Current of one output at a moment, each code change adding its share with its own time constant."""
    current = 0.0
    previous = 0
    for start, after in SCHEDULE:
        middle = start + EDGE_S / 2
        if moment > middle:
            tau = taus.get((previous, after), 5e-9)
            current += scale * (after - previous) * UNIT_A * (1 - math.exp(-(moment - middle) / tau))
        previous = after
    return current


def waves(taus=None, scale=1.0, outn_taus=None):
    """Waveforms of an ideal DAC into a single pole per step, taus keyed by (code before, code after).

    OUTN follows the taus of OUTP unless given its own.
    """
    taus = taus or {}
    outn_taus = taus if outn_taus is None else outn_taus
    times = [index * STEP_S for index in range(int(round(STOP_S / STEP_S)) + 1)]
    columns = {name: [] for name in settle.COLUMNS}
    for moment in times:
        columns["time"].append(moment)
        columns["v(vdd)"].append(VDD)
        for element in range(8):
            columns[f"v(d{element})"].append(input_level(element, moment))
        columns["outp_amps"].append(output_current(moment, taus, scale))
        columns["outn_amps"].append(8 * UNIT_A * scale - output_current(moment, outn_taus, scale))
    return columns


def write_waves(folder, columns):
    lines = [" ".join(settle.COLUMNS)]
    for index in range(len(columns["time"])):
        lines.append(" ".join(f"{columns[name][index]:.12e}" for name in settle.COLUMNS))
    (folder / settle.DATA_FILE).write_text("\n".join(lines) + "\n")


# Ideal single pole, by hand

def test_ideal_step_against_hand_value():
    result = settle.figures(waves())
    hand = 5e-9 * math.log(16e-6 / 80e-9) * 1e9
    report(f"ideal 5 ns pole: settle_ns {result['settle_ns']:.4f}, by hand {hand:.4f}")
    assert result["settle_0_8_ns"] == pytest.approx(hand, abs=0.2)
    assert result["settle_ns"] == pytest.approx(hand, abs=0.2)
    assert result["settle_3_5_ns"] == pytest.approx(5 * math.log(4e-6 / 80e-9), abs=0.2)


# Ideal single pole, by a second simulation of the deck's own load

STAND_IN = """* ideal stand-in for the block: each input high sinks one unit from OUTP, low from OUTN
.subckt dac8 VDD VSS IREF D0 D1 D2 D3 D4 D5 D6 D7 OUTP OUTN
Rref IREF VSS 355k
Rvcas VCAS VSS 1k
Bp OUTP VSS I = 2u * (v(D0) + v(D1) + v(D2) + v(D3) + v(D4) + v(D5) + v(D6) + v(D7)) / v(VDD)
Bn OUTN VSS I = 2u * (8 - (v(D0) + v(D1) + v(D2) + v(D3) + v(D4) + v(D5) + v(D6) + v(D7)) / v(VDD))
.ends
.param vdd=1.08
"""


def simulate_deck(folder, load_pf):
    deck = DECK.read_text().replace(".control", STAND_IN + ".control", 1)
    deck = deck.replace("Cloadp outp 0 1p", f"Cloadp outp 0 {load_pf}p").replace("Cloadn outn 0 1p", f"Cloadn outn 0 {load_pf}p")
    (folder / "run.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return settle.figures(settle.read_waves(folder / settle.DATA_FILE))


def test_deck_with_ideal_block_against_hand_value(tmp_path):
    loaded = tmp_path / "loaded"
    unloaded = tmp_path / "unloaded"
    loaded.mkdir()
    unloaded.mkdir()
    with_load = simulate_deck(loaded, 1)
    without_load = simulate_deck(unloaded, 0)
    hand = 5e-9 * math.log(200) * 1e9
    report(f"ngspice, ideal block: 1 pF gives {with_load['settle_ns']:.4f} ns against {hand:.4f} ns by hand, "
           f"0 pF gives {without_load['settle_ns']:.4f} ns")
    assert with_load["settle_0_8_ns"] == pytest.approx(hand, abs=0.2)
    assert with_load["settle_8_0_ns"] == pytest.approx(hand, abs=0.2)
    assert with_load["settle_ns"] == pytest.approx(hand, abs=0.2)
    assert without_load["settle_ns"] < 1.0


# Failing waveforms

def test_flat_waveform_fails():
    columns = waves(scale=0.0)
    with pytest.raises(settle.InputError, match="a step of 0.0000 uA"):
        settle.figures(columns)


def test_short_step_fails():
    with pytest.raises(settle.InputError, match="against an ideal 16.0000 uA"):
        settle.figures(waves(scale=0.85))
    report("a step 15 % short is refused; one 5 % short passes")
    settle.figures(waves(scale=0.95))


def test_swapped_outputs_fail():
    columns = waves()
    columns["outp_amps"], columns["outn_amps"] = columns["outn_amps"], columns["outp_amps"]
    with pytest.raises(settle.InputError, match="OUTP, code 0 to 8: a step of -16"):
        settle.figures(columns)


def test_waveform_that_never_settles_fails():
    # a pole of 40 ns is still moving by more than the band at the end of each 100 ns code
    with pytest.raises(settle.InputError, match="never stays within 80 nA"):
        settle.figures(waves(taus={(0, 8): 40e-9}))


# A listed miss: the bench judges the final value at the end of each 100 ns code, so a tail
# much slower than that window passes although the current would leave the band after it.

@pytest.mark.xfail(strict=True, reason="listed miss: a tail slower than the 100 ns window is not seen")
def test_tail_slower_than_the_window_is_refused():
    columns = waves()
    for index, moment in enumerate(columns["time"]):
        if moment > 20.1e-9:
            drift = 300e-9 * (1 - math.exp(-(moment - 20.1e-9) / 2e-6))
            columns["outp_amps"][index] += drift
            columns["outn_amps"][index] -= drift
    with pytest.raises(settle.InputError):
        settle.figures(columns)


# Worst step in both orders

@pytest.mark.parametrize("slow, fast", [((0, 8), (8, 0)), ((8, 0), (0, 8))])
def test_worse_step_is_reported(slow, fast):
    result = settle.figures(waves(taus={slow: 7e-9, fast: 4e-9}))
    slow_name = f"settle_{slow[0]}_{slow[1]}_ns"
    fast_name = f"settle_{fast[0]}_{fast[1]}_ns"
    report(f"slow {slow}: {result[slow_name]:.3f} ns, fast {fast}: {result[fast_name]:.3f} ns, "
           f"settle_ns {result['settle_ns']:.3f}")
    assert result[slow_name] == pytest.approx(7 * math.log(200), abs=0.2)
    assert result[fast_name] == pytest.approx(4 * math.log(200), abs=0.2)
    assert result["settle_ns"] == result[slow_name]


# Worse output in both orders

@pytest.mark.parametrize("outp_tau, outn_tau", [(7e-9, 4e-9), (4e-9, 7e-9)])
def test_worse_output_is_reported(outp_tau, outn_tau):
    result = settle.figures(waves(taus={(0, 8): outp_tau}, outn_taus={(0, 8): outn_tau}))

    # the slower 7 ns pole leaves the 80 nA band of a 16 uA step at 7 ns * ln(200) = 37.09 ns
    hand = 7 * math.log(200)
    report(f"OUTP {outp_tau * 1e9:.0f} ns, OUTN {outn_tau * 1e9:.0f} ns: settle_0_8_ns "
           f"{result['settle_0_8_ns']:.3f}, by hand {hand:.3f}")
    assert result["settle_0_8_ns"] == pytest.approx(hand, abs=0.2)
    assert result["settle_ns"] == pytest.approx(hand, abs=0.2)


# Band return between two samples

def test_band_return_is_interpolated():
    times = [k * 1e-9 for k in range(101)]
    values = [0.0 if k <= 20 else 16e-6 + max(0.0, 210e-9 - 50e-9 * (k - 21)) for k in range(101)]
    duration = settle.settle_time(times, values, 20e-9, 100e-9, 16e-6)

    # the error of 110 nA at 23 ns and 60 nA at 24 ns meets the 80 nA band at 23 + 30 / 50 = 23.6 ns
    hand = 23.6 - 20
    report(f"linear error through the band: {duration * 1e9:.4f} ns, by hand {hand:.4f} ns")
    assert duration * 1e9 == pytest.approx(hand, abs=0.01)


# Post script input

def test_main_prints_figures(tmp_path, capsys):
    write_waves(tmp_path, waves())
    assert settle.main({"SIGNOFF_DIR": str(tmp_path)}) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    report(f"main printed settle_ns = {printed['settle_ns']}")
    assert float(printed["settle_ns"]) == pytest.approx(5 * math.log(200), abs=0.2)


def test_main_prints_each_output(tmp_path, capsys):
    outp_taus = {(0, 8): 7e-9, (8, 0): 6e-9, (3, 5): 5e-9}
    outn_taus = {(0, 8): 4e-9, (8, 0): 3e-9, (3, 5): 2e-9}
    write_waves(tmp_path, waves(taus=outp_taus, outn_taus=outn_taus))
    assert settle.main({"SIGNOFF_DIR": str(tmp_path)}) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)

    # tau * ln(step / 80 nA): ln(200) for the 16 uA steps, ln(50) for the 4 uA step
    for output, taus in (("outp", outp_taus), ("outn", outn_taus)):
        for (before, after), tau in taus.items():
            name = f"{output}_settle_{before}_{after}_ns"
            hand = tau * 1e9 * math.log(abs(after - before) * UNIT_A / 80e-9)
            report(f"main printed {name} = {printed[name]}, by hand {hand:.3f}")
            assert float(printed[name]) == pytest.approx(hand, abs=0.2)


def rewrite(folder, edit):
    path = folder / settle.DATA_FILE
    path.write_text(edit(path.read_text()))


def drop_input_column(text):
    return "\n".join(" ".join(line.split()[:2] + line.split()[3:]) for line in text.splitlines()) + "\n"


@pytest.mark.parametrize("name, spoil, message", [
    ("missing file", lambda folder: (folder / settle.DATA_FILE).unlink(), "is missing"),
    ("garbled number", lambda folder: rewrite(folder, lambda text: text.replace("e-06", "e-0q6", 1)), "garbled number"),
    ("missing column", lambda folder: rewrite(folder, drop_input_column), "does not start with the header"),
    ("cut row", lambda folder: rewrite(folder, lambda text: text.rstrip().rsplit(" ", 1)[0] + "\n"), "columns, not 12"),
    ("non-finite value", lambda folder: rewrite(folder, lambda text: text.replace("1.600000000000e-05", "nan", 1)),
     "non-finite"),
    ("empty file", lambda folder: rewrite(folder, lambda text: ""), "does not start with the header"),
    ("cut before the last step", lambda folder: rewrite(folder, lambda text: "\n".join(text.splitlines()[:6000]) + "\n"),
     "steps from code 3 to 5, not one"),
])
def test_main_refuses_bad_input(tmp_path, capsys, name, spoil, message):
    write_waves(tmp_path, waves())
    spoil(tmp_path)
    code = settle.main({"SIGNOFF_DIR": str(tmp_path)})
    error = capsys.readouterr().err
    report(f"{name}: exit {code}, {error.strip()}")
    assert code != 0
    assert message in error
