# Ring oscillator mismatch budget script

import importlib.util
import re
import statistics
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("mismatch_parts", ROOT / "benches" / "ring_study" / "mismatch_parts.py")
mismatch_parts = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(mismatch_parts)


def write_logs(folder, values):
    for index, value in enumerate(values, start=1):
        run = folder / "spec" / "ring" / f"tt_sample_{index}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"ring: reading ring_waves.txt\nfreq_mhz = {value}\nduty_pct = 50.1\n")


def test_spread_against_hand_value(tmp_path):
    print("ring study: sigma/mean of 8.0, 8.2 and 8.4 MHz")
    write_logs(tmp_path, [8.0, 8.2, 8.4])
    # sample sigma 0.2 MHz over a mean of 8.2 MHz
    assert mismatch_parts.spread(tmp_path, 3) == pytest.approx(0.2 / 8.2, rel=1e-9)


def test_spread_uses_every_sample_in_either_order(tmp_path):
    write_logs(tmp_path / "up", [7.9, 8.1, 8.6])
    write_logs(tmp_path / "down", [8.6, 8.1, 7.9])
    expected = statistics.stdev([7.9, 8.1, 8.6]) / statistics.fmean([7.9, 8.1, 8.6])
    assert mismatch_parts.spread(tmp_path / "up", 3) == pytest.approx(expected, rel=1e-9)
    assert mismatch_parts.spread(tmp_path / "down", 3) == pytest.approx(expected, rel=1e-9)


def test_spread_refuses_a_missing_sample(tmp_path):
    write_logs(tmp_path, [8.0, 8.2])
    with pytest.raises(SystemExit, match="holds no frequency"):
        mismatch_parts.spread(tmp_path, 3)


def test_spread_refuses_a_garbled_frequency(tmp_path):
    write_logs(tmp_path, [8.0, 8.2])
    log = tmp_path / "spec" / "ring" / "tt_sample_2" / "post.log"
    log.write_text(log.read_text().replace("freq_mhz = 8.2", "freq_mhz = 8.2x"))
    with pytest.raises(SystemExit, match="tt_sample_2"):
        mismatch_parts.spread(tmp_path, 2)


def test_variant_keeps_mismatch_only_in_the_named_group():
    print("ring study: the starvers alone keep their mismatch")
    lines = mismatch_parts.variant(["starvers"]).splitlines()
    devices = [line for line in lines if line.startswith("X")]
    kept = [line for line in devices if not line.endswith(mismatch_parts.NO_MISMATCH)]
    assert sorted(line.split()[0] for line in kept) == ["XNS1", "XNS2", "XNS3", "XPS1", "XPS2", "XPS3"]
    assert len(devices) == len(mismatch_parts.SCHEMATIC.read_text().split("\nX")) - 1


def test_every_device_falls_in_one_group():
    names = [line.split()[0] for line in mismatch_parts.SCHEMATIC.read_text().splitlines() if line.startswith("X")]
    for name in names:
        groups = [group for group, pattern in mismatch_parts.GROUPS.items()
                  if re.fullmatch(pattern, name)]
        assert len(groups) == 1, f"{name} falls in {groups}"


def test_variant_of_every_group_keeps_every_device():
    print("ring study: mismatch on in every group at once")
    lines = mismatch_parts.variant(list(mismatch_parts.GROUPS)).splitlines()
    assert not [line for line in lines if line.endswith(mismatch_parts.NO_MISMATCH)]
