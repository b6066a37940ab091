# Mismatch budget of an oscillator by device group

import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# The kit's threshold, resistor and capacitor mismatch terms divide by sqrt(mult), and mult scales nothing else
# in these models, so a huge mult removes one instance's mismatch and leaves its operating point alone.
NO_MISMATCH = "mult=1e12"


def variant(schematic, groups, keep):
    """The schematic with mismatch left on only in the groups named in keep."""
    lines = []
    for line in schematic.read_text().splitlines():
        name = line.split()[0] if line.strip() else ""
        if name.startswith("X") and not any(re.fullmatch(groups[group], name) for group in keep):
            line += " " + NO_MISMATCH
        lines.append(line)
    return "\n".join(lines) + "\n"


def spread(folder, bench, samples):
    """sigma/mean of the frequency over the sample runs, with the n - 1 estimate of sigma."""
    values = []
    for index in range(1, samples + 1):
        log = folder / "spec" / bench / f"tt_sample_{index}" / "post.log"
        found = re.search(r"^freq_mhz = ([-+\d.eE]+)$", log.read_text(), re.M) if log.is_file() else None
        if not found:
            sys.exit(f"mismatch_parts: {log} holds no frequency")
        values.append(float(found.group(1)))
    return statistics.stdev(values) / statistics.fmean(values)


def run_groups(schematic, groups, design, bench, out, samples, jobs):
    """Run the bench on samples at tt with mismatch on in every group, then in each group alone."""
    out.mkdir(parents=True, exist_ok=True)
    cases = [("all", list(groups))] + [(group, [group]) for group in groups]
    for label, keep in cases:
        slug = label.replace(" ", "_")
        path = out / f"{schematic.stem}_{slug}.spice"
        path.write_text(variant(schematic, groups, keep))
        print(f"mismatch_parts: {label}, {samples} samples at tt", flush=True)
        run = subprocess.run(["signoff", "sim", design, bench, "--schematic", "--corner", "tt",
                              "--samples", str(samples), "-j", str(jobs), "-D", f"schematic={path.relative_to(ROOT)}",
                              "--out", str((out / slug).relative_to(ROOT))], cwd=ROOT, capture_output=True, text=True)
        if run.returncode:
            sys.exit(f"mismatch_parts: the run for {label} failed\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        print(f"{slug}_sigma_pct = {100 * spread(out / slug, bench, samples):.3f}", flush=True)
