# Relaxation oscillator mismatch budget by device group

import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCHEMATIC = ROOT / "cells" / "relax_osc.spice"
OUT = ROOT / "build" / "relax_study"

# The kit's threshold, resistor and capacitor mismatch terms divide by sqrt(mult), and mult scales nothing else
# in these models, so a huge mult removes one instance's mismatch and leaves its operating point alone.
NO_MISMATCH = "mult=1e12"

GROUPS = {
    "mirror copies": r"X(N0|NR|NS)[AB]",
    "comparators": r"X(N[12][AB]|NT[0AB]|PL[AB]|NB[AB]|PB[012]|NL)",
    "resistor": r"XR\d",
    "latch and switches": r"X(NC[AB]|PR[AB]|PD[AB]|[PN]QB?\d|[PN]G[AB]\d|[PN]H[AB]|[PN]O\d)",
    "capacitors": r"X(C[AB]|K[ABR])",
}


def variant(keep):
    """The schematic with mismatch left on only in the groups named in keep."""
    lines = []
    for line in SCHEMATIC.read_text().splitlines():
        name = line.split()[0] if line.strip() else ""
        if name.startswith("X") and not any(re.fullmatch(GROUPS[group], name) for group in keep):
            line += " " + NO_MISMATCH
        lines.append(line)
    return "\n".join(lines) + "\n"


def main(samples=40, jobs=2):
    OUT.mkdir(parents=True, exist_ok=True)
    cases = [("all", list(GROUPS))] + [(group, [group]) for group in GROUPS]
    for label, keep in cases:
        slug = label.replace(" ", "_")
        path = OUT / f"relax_osc_{slug}.spice"
        path.write_text(variant(keep))
        print(f"mismatch_parts: {label}, {samples} samples at tt", flush=True)
        run = subprocess.run(["signoff", "sim", "benches/relax_design.toml", "relax", "--schematic", "--corner", "tt",
                              "--samples", str(samples), "-j", str(jobs), "-D", f"schematic={path.relative_to(ROOT)}",
                              "--out", str((OUT / slug).relative_to(ROOT))], cwd=ROOT, capture_output=True, text=True)
        if run.returncode:
            sys.exit(f"mismatch_parts: the run for {label} failed\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        print(f"{slug}_sigma_pct = {100 * spread(OUT / slug, samples):.3f}", flush=True)


def spread(folder, samples):
    """sigma/mean of the frequency over the sample runs, with the n - 1 estimate of sigma."""
    values = []
    for index in range(1, samples + 1):
        log = folder / "spec" / "relax" / f"tt_sample_{index}" / "post.log"
        found = re.search(r"^freq_mhz = ([-+\d.eE]+)$", log.read_text(), re.M) if log.is_file() else None
        if not found:
            sys.exit(f"mismatch_parts: {log} holds no frequency")
        values.append(float(found.group(1)))
    return statistics.stdev(values) / statistics.fmean(values)


if __name__ == "__main__":
    main(*(int(value) for value in sys.argv[1:]))
