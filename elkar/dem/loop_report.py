# Loop study table and spectra

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

from elkar.dem import loop

FIGURE = re.compile(r"^\s*((?:sndr|sfdr)_[a-z_]+_db)\s*=\s*(\S+)\s*$")
SAMPLE_FOLDER = re.compile(r"^tt_sample_(\d+)$")
DECIMATION = 16
TITLES = {"ideal": "ideal DAC", "none": "no DEM", "der": "DER", "cla": "CLA", "ila_rot": "ILA, rotation",
          "ila_add": "ILA, addition", "dwa": "DWA"}


class ReportError(Exception):
    pass


def report(text):
    print(f"loop_report: {text}", file=sys.stderr, flush=True)


def read_sample(path):
    """SNDR and SFDR of every scheme as one sample's command log printed them."""
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"{path}: {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}: {name} is not finite: {text}")
        figures[name] = value
    wanted = [f"{kind}_{scheme}_db" for scheme in loop.SCHEMES for kind in ("sndr", "sfdr")]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise ReportError(f"{path} lacks {', '.join(missing)}")
    return figures


def read_run(folder):
    """Figures of each sample folder of the loop bench, by sample number."""
    folder = Path(folder)
    samples = {}
    for entry in sorted(folder.iterdir()) if folder.is_dir() else []:
        match = SAMPLE_FOLDER.match(entry.name)
        if match:
            samples[int(match.group(1))] = read_sample(entry / "command.log")
    if not samples:
        raise ReportError(f"{folder} holds no sample folder of the loop bench")
    return samples


def spread(values):
    """Worst, median and best, the worst being the lowest."""
    values = list(values)
    return min(values), statistics.median(values), max(values)


def table(samples):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Scheme", "     - SNDR worst", "     - SNDR median", "     - SNDR best",
             "     - SFDR worst", "     - SFDR median", "     - SFDR best"]
    for scheme in loop.SCHEMES:
        lines.append(f"   * - {TITLES[scheme]}")
        for kind in ("sndr", "sfdr"):
            for value in spread(figures[f"{kind}_{scheme}_db"] for figures in samples.values()):
                lines.append(f"     - {value:.1f}")
    return "\n".join(lines) + "\n"


def plot(currents, path, caption):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    weights = loop.weights_of(loop.check_currents(currents))
    figure, axes = plt.subplots(len(loop.SCHEMES), 1, figsize=(6.0, 8.4), sharex=True)
    for axis, scheme in zip(axes, loop.SCHEMES):
        report(f"spectrum of {scheme}")
        levels, _ = loop.simulate(weights, scheme)
        power = loop.power_spectrum(levels)
        frequencies = np.arange(len(power)) * loop.CLOCK_HZ / len(levels)
        tone = loop.TONE_LEVELS ** 2 / 2

        # draw up to twice the band bin by bin and the shaped noise above it as the peak of each group of bins
        edge = 2 * len(levels) // (2 * loop.OSR)
        groups = (len(power) - edge) // DECIMATION
        tail = power[edge:edge + groups * DECIMATION].reshape(groups, DECIMATION)
        shown = np.concatenate([power[1:edge], tail.max(axis=1)])
        where = np.concatenate([frequencies[1:edge], frequencies[edge:edge + groups * DECIMATION:DECIMATION]])
        axis.semilogx(where / 1e3, 10 * np.log10(shown / tone + 1e-30), linewidth=0.6)
        axis.axvline(loop.CLOCK_HZ / (2 * loop.OSR) / 1e3, color="grey", linestyle="--", linewidth=0.8)
        axis.set_ylim(-160, 10)
        axis.set_ylabel("dBc")
        axis.text(0.01, 0.85, TITLES[scheme], transform=axis.transAxes, fontsize=8)
        axis.grid(True, linewidth=0.3)
    axes[-1].set_xlim(1, loop.CLOCK_HZ / 2 / 1e3)
    axes[-1].set_xlabel("frequency (kHz); the dashed line is the band edge, 64 kHz")
    figure.suptitle(caption, fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=72)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table and spectra of the loop study from one sign-off run")
    parser.add_argument("run", type=Path, help="the loop bench's folder, e.g. build/signoff/dac/spec/loop")
    parser.add_argument("--sample", type=int, default=1, help="the sample whose spectra are drawn")
    parser.add_argument("--plot", type=Path, help="PNG of the spectra")
    parser.add_argument("--caption", default="")
    arguments = parser.parse_args(argv)
    try:
        samples = read_run(arguments.run)
        report(f"{len(samples)} samples read")
        print(table(samples), end="")
        if arguments.plot:
            currents = loop.read_currents(arguments.run / f"tt_sample_{arguments.sample}" / "element_currents.txt")
            plot(currents, arguments.plot, arguments.caption)
            report(f"wrote {arguments.plot}")
    except (ReportError, loop.LoopError) as error:
        print(f"loop_report: error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
