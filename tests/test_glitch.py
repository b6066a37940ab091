# Switching charge bench tests

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "glitch.sp"
DELAY_NS = 2.0
STEP_UA = 4.0

# An ideal block whose element 1 steers 2 uA a fixed 2 ns after its input, so that each edge
# moves a charge of the differential step times the delay and a whole pulse moves none.
STAND_IN = f"""* ideal stand-in for the block, element 1 delayed by a matched line
.subckt probe_node VSS
Rcom COM VSS 1k
.ends
.subckt dac8 VDD VSS IREF D0 D1 D2 D3 D4 D5 D6 D7 OUTP OUTN
Rref IREF VSS 355k
Rvcas VCAS VSS 1k
XCS1 VSS probe_node
Tdelay D0 VSS LATE VSS Z0=50 TD={DELAY_NS}n
Rterm LATE VSS 50
Bp OUTP VSS I = 2u * v(LATE) / v(VDD)
Bn OUTN VSS I = 2u * (8 - v(LATE) / v(VDD))
.ends
.param vdd=1.08
"""


def report(text):
    print(f"test_glitch: {text}", flush=True)


def run_deck(folder):
    deck = DECK.read_text().replace(".control", STAND_IN + ".control", 1)
    (folder / "run.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    printed = dict(re.findall(r"^(\w+_p\d) = (\S+)$", run.stdout, re.M))
    assert printed, run.stdout[-2000:]
    return {name: float(value) for name, value in printed.items()}


def test_delayed_ideal_block_against_hand_values(tmp_path):
    printed = run_deck(tmp_path)
    hand_fc = STEP_UA * DELAY_NS
    for tag in ("p6", "p4", "p8"):
        report(f"{tag}: step {printed[f'step_ua_{tag}']:.4f} uA, rise {printed[f'rise_fc_{tag}']:.4f} fC, "
               f"fall {printed[f'fall_fc_{tag}']:.4f} fC, pulse {printed[f'pulse_fc_{tag}']:.4f} fC, "
               f"by hand -{hand_fc:.1f}, +{hand_fc:.1f} and 0 fC")
        assert printed[f"step_ua_{tag}"] == pytest.approx(STEP_UA, rel=1e-3)
        assert printed[f"rise_fc_{tag}"] == pytest.approx(-hand_fc, abs=0.05)
        assert printed[f"fall_fc_{tag}"] == pytest.approx(hand_fc, abs=0.05)
        assert abs(printed[f"pulse_fc_{tag}"]) < 0.05
