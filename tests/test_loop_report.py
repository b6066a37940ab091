# Loop study report tests

import pytest

from elkar.dem import loop, loop_report


def log_text(sndr, sfdr, skip=None, replace=None):
    lines = ["loop: static operating points of the extracted block"]
    for scheme in loop.SCHEMES:
        for kind, value in (("sndr", sndr), ("sfdr", sfdr)):
            name = f"{kind}_{scheme}_db"
            if name == skip:
                continue
            lines.append(f"{name} = {(replace or {}).get(name, value)}")
    lines.append("h2_dwa_dbc = -110.0")
    return "\n".join(lines) + "\n"


def write_run(folder, values):
    for number, (sndr, sfdr) in enumerate(values, start=1):
        sample = folder / f"tt_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "command.log").write_text(log_text(sndr, sfdr))
    return folder


@pytest.mark.parametrize("values", [[90.0, 80.0, 81.0], [80.0, 90.0, 81.0], [81.0, 90.0, 80.0]])
def test_spread_takes_the_lowest_as_worst(values):
    print(f"loop_report test: spread of {values}")
    assert loop_report.spread(values) == (80.0, 81.0, 90.0)


def test_table_over_samples(tmp_path):
    samples = loop_report.read_run(write_run(tmp_path, [(95.0, 101.0), (99.0, 103.0), (96.0, 100.0)]))
    text = loop_report.table(samples)
    rows = text.split("   * - ")
    dwa = [row for row in rows if row.startswith("DWA")][0].split("\n     - ")[1:]
    assert [float(value) for value in dwa] == [95.0, 96.0, 99.0, 100.0, 101.0, 103.0]


def test_missing_log_fails(tmp_path):
    (tmp_path / "tt_sample_1").mkdir()
    with pytest.raises(loop_report.ReportError, match="is missing"):
        loop_report.read_run(tmp_path)


def test_empty_run_fails(tmp_path):
    with pytest.raises(loop_report.ReportError, match="no sample folder"):
        loop_report.read_run(tmp_path)


@pytest.mark.parametrize("garble", ["abc", "nan", "inf"])
def test_garbled_figure_fails(tmp_path, garble):
    path = tmp_path / "command.log"
    path.write_text(log_text(96.0, 101.0, replace={"sndr_cla_db": garble}))
    with pytest.raises(loop_report.ReportError, match="sndr_cla_db"):
        loop_report.read_sample(path)


def test_missing_figure_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(log_text(96.0, 101.0, skip="sfdr_dwa_db"))
    with pytest.raises(loop_report.ReportError, match="lacks sfdr_dwa_db"):
        loop_report.read_sample(path)


def test_plot_writes_a_png(tmp_path):
    path = tmp_path / "spectra.png"
    loop_report.plot([2e-6] * 8, path, "equal elements")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
